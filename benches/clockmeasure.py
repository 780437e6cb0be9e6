"""Phase, duty and edge measurements on sampled clock waveforms."""

import numpy

import measure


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
