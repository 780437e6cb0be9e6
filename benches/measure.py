"""Clock and loop measurements on ngspice wrdata columns."""

import numpy

FLAT_TOP = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)
SAMPLES_PER_OUTPUT_CYCLE = 64
MIN_SPUR_CYCLES = 8


def _trace(time, values, name="values"):
    if time is None or values is None:
        raise ValueError(f"time or {name} is missing")
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or values.ndim != 1:
        raise ValueError(f"time and {name} must be one-dimensional")
    if time.size != values.size:
        raise ValueError(f"time has {time.size} points and {name} has {values.size}")
    if time.size < 2:
        raise ValueError("fewer than two points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
        raise ValueError(f"time or {name} holds NaN or infinity")
    if numpy.any(numpy.diff(time) < 0):
        raise ValueError("time runs backwards")
    return time, values


def _edges(times, name):
    if times is None:
        raise ValueError(f"{name} is missing")
    times = numpy.asarray(times, dtype=float)
    if times.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not numpy.all(numpy.isfinite(times)):
        raise ValueError(f"{name} holds NaN or infinity")
    if numpy.any(numpy.diff(times) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return times


def crossings(time, volts, level, edge):
    """Times where volts crosses level on the given edge ('rise' or 'fall'), by linear interpolation."""
    time, volts = _trace(time, volts, "volts")
    if not numpy.isfinite(level):
        raise ValueError("level must be finite")
    before, after = volts[:-1], volts[1:]
    if edge == "rise":
        found = numpy.nonzero((before < level) & (after >= level))[0]
    elif edge == "fall":
        found = numpy.nonzero((before > level) & (after <= level))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = (level - volts[found]) / (volts[found + 1] - volts[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def frequency(time, volts, level, skip=2):
    """Mean frequency over the rising crossings left after the first `skip`."""
    edges = crossings(time, volts, level, "rise")[skip:]
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising crossings after skipping {skip}, need two")
    return (edges.size - 1) / (edges[-1] - edges[0])


def _reference_period(ref_times):
    if ref_times.size < 2:
        raise ValueError("need at least two reference edges")
    return float(numpy.median(numpy.diff(ref_times)))


def phase_errors(ref_times, fb_times):
    """Per reference edge, nearest feedback edge minus reference edge (positive when feedback lags).

    Only reference edges within half a period of the feedback record are kept. Returns the kept
    reference edge times and their errors.
    """
    ref_times = _edges(ref_times, "ref_times")
    fb_times = _edges(fb_times, "fb_times")
    if fb_times.size == 0:
        raise ValueError("no feedback edges")
    half = 0.5 * _reference_period(ref_times)
    kept = ref_times[(ref_times >= fb_times[0] - half) & (ref_times <= fb_times[-1] + half)]
    if kept.size == 0:
        raise ValueError("reference and feedback records do not overlap")

    if fb_times.size == 1:
        return kept, fb_times[0] - kept
    later = numpy.clip(numpy.searchsorted(fb_times, kept), 1, fb_times.size - 1)
    after, before = fb_times[later], fb_times[later - 1]
    nearest = numpy.where(numpy.abs(after - kept) < numpy.abs(kept - before), after, before)
    return kept, nearest - kept


def cycle_slips(ref_times, fb_times, after=None):
    """Reference periods holding zero or two or more feedback edges.

    Each period is centred on a reference edge and reaches halfway to its neighbours, so an edge
    that coincides with the reference in lock sits in the middle of its own period. Only interior
    reference edges at or after `after` are counted.
    """
    ref_times = _edges(ref_times, "ref_times")
    fb_times = _edges(fb_times, "fb_times")
    if ref_times.size < 3:
        raise ValueError("need at least three reference edges")
    bounds = 0.5 * (ref_times[:-1] + ref_times[1:])
    centres = ref_times[1:-1]
    counts = numpy.diff(numpy.searchsorted(fb_times, bounds))
    if after is not None:
        counts = counts[centres >= after]
    return int(numpy.count_nonzero(counts != 1))


def locked(errors, cycles=20, window=100e-12, *, slips):
    """1 when every error over the last `cycles` is inside +-window and no cycle slipped, else 0."""
    if errors is None:
        raise ValueError("errors are missing")
    errors = numpy.asarray(errors, dtype=float)
    if errors.ndim != 1 or not numpy.all(numpy.isfinite(errors)):
        raise ValueError("errors must be a finite one-dimensional array")
    if cycles < 1 or errors.size < cycles:
        raise ValueError(f"{errors.size} cycles of phase error, need {cycles}")
    if slips is None or slips < 0 or int(slips) != slips:
        raise ValueError(f"slips must be a count, not {slips!r}")
    inside = numpy.all(numpy.abs(errors[-cycles:]) < window)
    return int(bool(inside) and slips == 0)


def settle_time(times, errors, window=100e-12, start=None):
    """First edge time (at or after start) from which every error stays inside +-window.

    Returns infinity when the last error is still outside the window.
    """
    times, errors = _trace(times, errors, "errors")
    if start is not None:
        keep = times >= start
        times, errors = times[keep], errors[keep]
        if times.size == 0:
            raise ValueError("no cycles after start")
    outside = numpy.nonzero(numpy.abs(errors) >= window)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        return float("inf")
    return float(times[outside[-1] + 1])


def _window(kind, size):
    phase = 2 * numpy.pi * numpy.arange(size) / size
    if kind == "hann":
        return 0.5 - 0.5 * numpy.cos(phase)
    if kind == "flattop":
        return sum((-1) ** k * a * numpy.cos(k * phase) for k, a in enumerate(FLAT_TOP))
    raise ValueError(f"window must be 'hann' or 'flattop', not {kind!r}")


def _cell_averages(time, volts, bounds):
    # Average the piecewise-linear trace over each sample cell instead of point-sampling it. A
    # square wave's harmonics would otherwise alias onto the sideband bins.
    steps = numpy.diff(time)
    area = numpy.concatenate(([0.0], numpy.cumsum(0.5 * (volts[:-1] + volts[1:]) * steps)))
    index = numpy.clip(numpy.searchsorted(time, bounds, side="right") - 1, 0, time.size - 2)
    offset = bounds - time[index]
    width = numpy.where(steps[index] > 0, steps[index], 1.0)
    slope = numpy.where(steps[index] > 0, (volts[index + 1] - volts[index]) / width, 0.0)
    integral = area[index] + volts[index] * offset + 0.5 * slope * offset ** 2
    return numpy.diff(integral) / numpy.diff(bounds)


def spur_dbc(time, volts, f_ref, f_out, window="hann", start=None):
    """Larger of the f_out - f_ref and f_out + f_ref sidebands relative to the carrier, in dBc.

    The FFT covers the last even number of whole reference cycles after `start`.
    """
    time, volts = _trace(time, volts, "volts")
    if not (f_ref > 0 and f_out > f_ref):
        raise ValueError("need 0 < f_ref < f_out")
    begin = time[0] if start is None else max(start, time[0])
    cycles = int(numpy.floor((time[-1] - begin) * f_ref + 1e-9))
    cycles -= cycles % 2
    if cycles < MIN_SPUR_CYCLES:
        raise ValueError(f"{cycles} whole reference cycles in the window, need {MIN_SPUR_CYCLES}")

    per_cycle = int(numpy.ceil(SAMPLES_PER_OUTPUT_CYCLE * f_out / f_ref))
    size = cycles * per_cycle
    duration = cycles / f_ref
    bounds = time[-1] - duration + numpy.arange(size + 1) * (duration / size)
    samples = _cell_averages(time, volts, bounds)
    samples = (samples - samples.mean()) * _window(window, size)
    spectrum = numpy.abs(numpy.fft.rfft(samples))

    def peak(frequency):
        centre = int(round(frequency * duration))
        return spectrum[max(centre - 1, 0):centre + 2].max()

    carrier = peak(f_out)
    if carrier <= 0:
        raise ValueError("no carrier at f_out")
    sideband = max(peak(f_out - f_ref), peak(f_out + f_ref))
    return 20 * numpy.log10(max(sideband, 1e-300) / carrier)


def power_mw(time, current, vdd, start, stop):
    """Mean supply power over [start, stop] in mW, from the source current of the supply.

    ngspice gives a source's current as flowing into its positive node, so a supply that delivers
    power reads negative and we negate it here.
    """
    time, current = _trace(time, current, "current")
    if not numpy.isfinite(vdd) or vdd <= 0:
        raise ValueError("vdd must be positive")
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start} to {stop} is not inside the record {time[0]} to {time[-1]}")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(points, time, current)
    charge = numpy.sum(0.5 * (values[:-1] + values[1:]) * numpy.diff(points))
    return -vdd * charge / (stop - start) * 1e3
