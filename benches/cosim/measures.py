"""Figures taken from the closed-loop runs around the logic."""

import math


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return value


def interval_us(start_ps, end_ps):
    """Time from one harness event to a later one, in microseconds."""
    _number(start_ps, "start")
    _number(end_ps, "end")
    if end_ps < start_ps:
        raise ValueError(f"event at {end_ps} ps comes before its start at {start_ps} ps")
    return (end_ps - start_ps) * 1e-6


def worst(values):
    """Largest value and its index; None counts as worse than any number (a run that never ended)."""
    if not values:
        raise ValueError("no values to pick the worst from")
    for index, value in enumerate(values):
        if value is None:
            return None, index
        _number(value, f"value {index}")
    index = max(range(len(values)), key=lambda position: values[position])
    return values[index], index


def toward(values, centre, direction):
    """Index of the value furthest from centre on the side that direction (+1 or -1) names."""
    if direction not in (1, -1):
        raise ValueError(f"direction must be +1 or -1, got {direction!r}")
    if not values:
        raise ValueError("no values to choose from")
    for index, value in enumerate(values):
        _number(value, f"value {index}")
    return max(range(len(values)), key=lambda position: direction * (values[position] - centre))


def signed_peak(values, offset=0.0):
    """The entry of values - offset with the largest magnitude, with its sign."""
    if not values:
        raise ValueError("no values")
    peak = 0.0
    for index, value in enumerate(values):
        deviation = _number(value, f"value {index}") - offset
        if abs(deviation) > abs(peak):
            peak = deviation
    return peak


def rises(samples):
    """Number of False to True steps in a sequence of flags, counting a True start as one."""
    count = 0
    previous = False
    for sample in samples:
        if not isinstance(sample, bool):
            raise ValueError(f"flag samples must be True or False, got {sample!r}")
        count += sample and not previous
        previous = sample
    return count


class Extremes:
    """Lowest and highest of a stream of numbers."""

    def __init__(self):
        self.low = math.inf
        self.high = -math.inf
        self.count = 0

    def add(self, value):
        _number(value, "value")
        if value < self.low:
            self.low = value
        if value > self.high:
            self.high = value
        self.count += 1

    def result(self):
        if not self.count:
            raise ValueError("no values were seen")
        return self.low, self.high


def gray_steps(samples, bits=2):
    """Steps forward of a sampled Gray count between successive samples, modulo its length."""
    if not isinstance(bits, int) or bits < 1:
        raise ValueError(f"a Gray count needs a whole number of bits, got {bits!r}")
    if len(samples) < 2:
        raise ValueError("at least two samples are needed")
    size = 1 << bits
    counts = []
    for index, sample in enumerate(samples):
        if isinstance(sample, bool) or not isinstance(sample, int) or not 0 <= sample < size:
            raise ValueError(f"sample {index} is not a {bits}-bit code: {sample!r}")
        value, shift = sample, sample >> 1
        while shift:
            value ^= shift
            shift >>= 1
        counts.append(value)
    return [(later - earlier) % size for earlier, later in zip(counts, counts[1:])]


def longest_stand(samples):
    """Most successive samples with one value."""
    if not samples:
        raise ValueError("no samples")
    longest = run = 1
    for earlier, later in zip(samples, samples[1:]):
        run = run + 1 if later == earlier else 1
        longest = max(longest, run)
    return longest
