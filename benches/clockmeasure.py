"""Phase, duty and edge measurements on sampled clock waveforms."""

import numpy

import measure


class OutOfOrder(ValueError):
    """The outputs never settle into quadrature order."""


def _checked(time, signal):
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape:
        raise ValueError(f"time and signal must be 1-D of equal length, got {time.shape} and {signal.shape}")
    if time.size < 3:
        raise ValueError("fewer than 3 samples")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal))):
        raise ValueError("waveform holds NaN or infinity")
    if numpy.any(numpy.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, signal


def crossings(time, signal, level, edge):
    """Interpolated times where the signal crosses level, rising or falling."""
    time, signal = _checked(time, signal)
    return measure.crossings(time, signal, level, edge)


def _enough(times, cycles, what):
    if len(times) < cycles + 1:
        raise ValueError(f"{what}: {len(times)} edges, need {cycles + 1} for {cycles} cycles")
    lengths = numpy.diff(times)
    middle = numpy.median(lengths)
    if numpy.any(numpy.abs(lengths - middle) > 0.1 * middle):
        raise ValueError(f"{what}: cycle lengths vary from {lengths.min():.4g} to {lengths.max():.4g} s, a glitch or a stop")


def period(time, signal, level, cycles=10):
    """Mean period from the rising crossings."""
    rising = crossings(time, signal, level, "rise")
    _enough(rising, cycles, "period")
    return (rising[-1] - rising[0]) / (len(rising) - 1)


def duty_cycle_pct(time, signal, level, cycles=10):
    """Mean high time over whole cycles, in % of the period."""
    rising = crossings(time, signal, level, "rise")
    falling = crossings(time, signal, level, "fall")
    _enough(rising, cycles, "duty cycle")
    falling = falling[falling > rising[0]]
    high = []
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < stop)]
        if len(inside) != 1:
            raise ValueError(f"{len(inside)} falling edges in the cycle starting at {start:.4g} s")
        high.append((inside[0] - start) / (stop - start))
    return 100.0 * float(numpy.mean(high))


def spacing_deg(time, first, second, level, edge="rise", cycles=10):
    """Mean delay from each edge of first to the next same edge of second, in degrees of first's period.

    90 means second lags first by a quarter cycle, 270 that it leads by one.
    """
    start = crossings(time, first, level, edge)
    stop = crossings(time, second, level, edge)
    _enough(start, cycles, "spacing")
    cycle = (start[-1] - start[0]) / (len(start) - 1)
    phases = []
    for moment in start[:-1]:
        later = stop[stop > moment]
        if len(later) == 0:
            raise ValueError(f"second clock has no edge after {moment:.4g} s")
        phases.append(360.0 * (later[0] - moment) / cycle)
    return float(numpy.mean(phases))


def edge_times(time, signal, low, high, cycles=10):
    """Mean rise and fall times between the levels low and high."""
    if not low < high:
        raise ValueError("low level must be below the high level")
    result = []
    for edge, begin, end in (("rise", low, high), ("fall", high, low)):
        first = crossings(time, signal, begin, edge)
        last = crossings(time, signal, end, edge)
        _enough(first, cycles, f"{edge} time")
        _enough(last, cycles, f"{edge} time")
        spans = []
        for moment in first:
            later = last[last > moment]
            if len(later):
                spans.append(later[0] - moment)
        result.append(float(numpy.mean(spans)))
    return tuple(result)


def worst_deviation(values, target):
    """Largest absolute distance of any value from target."""
    values = numpy.asarray(values, dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise ValueError("no values, or a value that is not finite")
    return float(numpy.max(numpy.abs(values - target)))


def _times(edges, name):
    if edges is None:
        raise ValueError(f"{name} is missing")
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1 or not numpy.all(numpy.isfinite(edges)):
        raise ValueError(f"{name} must be one-dimensional and finite")
    if numpy.any(numpy.diff(edges) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return edges


def clock_edges_per_cycle(clock_edges, output_edges):
    """Clock edges inside each output cycle, from one output edge up to the next."""
    clock_edges = _times(clock_edges, "clock edges")
    output_edges = _times(output_edges, "output edges")
    if len(output_edges) < 2:
        raise ValueError("fewer than two output edges")
    counts = numpy.searchsorted(clock_edges, output_edges[1:]) - numpy.searchsorted(clock_edges, output_edges[:-1])
    return counts.astype(int)


def delay(cause, effect):
    """Mean time from each effect edge back to the latest cause edge before it."""
    cause = _times(cause, "cause edges")
    effect = _times(effect, "effect edges")
    if len(effect) == 0:
        raise ValueError("no effect edges")
    index = numpy.searchsorted(cause, effect) - 1
    if numpy.any(index < 0):
        raise ValueError("an effect edge comes before every cause edge")
    return float(numpy.mean(effect - cause[index]))


def startup_cycles(clock_edges, release, phases, period, tolerance_deg):
    """Clock edges from release up to the first cycle of the first phase after which every cycle is in order.

    phases holds the rising edges of I, Q, IB and QB. A cycle is in order when each later phase rises
    at 90, 180 and 270 degrees of period after the I edge, and the next I edge at 360, each within
    tolerance_deg.
    """
    clock_edges = _times(clock_edges, "clock edges")
    phases = [_times(edges, f"phase {index}") for index, edges in enumerate(phases)]
    if len(phases) != 4:
        raise ValueError(f"{len(phases)} phases, need 4")
    if not (period > 0 and tolerance_deg > 0):
        raise ValueError("period and tolerance must be positive")

    def in_order(start):
        for index, edges in enumerate(phases[1:] + [phases[0]], start=1):
            later = edges[edges > start]
            if len(later) == 0 or abs(360.0 * (later[0] - start) / period - 90.0 * index) > tolerance_deg:
                return False
        return True

    # the last I edge has no next one to close its cycle
    starts = phases[0][phases[0] > release][:-1]
    good = numpy.array([in_order(start) for start in starts], dtype=bool)
    if len(good) < 2 or not good[-1]:
        raise OutOfOrder("the outputs are never in quadrature order after release")
    bad = numpy.nonzero(~good)[0]
    first = starts[bad[-1] + 1] if len(bad) else starts[0]
    return int(numpy.count_nonzero((clock_edges > release) & (clock_edges <= first)))


def edges_between(edges, start, stop):
    """Edges after start up to and including stop."""
    edges = _times(edges, "edges")
    if not stop > start:
        raise ValueError("stop must come after start")
    return int(numpy.count_nonzero((edges > start) & (edges <= stop)))
