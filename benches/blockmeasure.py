"""Block measurements for the model bench: pump charge, delays, window thresholds, poles."""

import math
import re

import numpy

import measure


def _array(values, name):
    if values is None:
        raise ValueError(f"{name} is missing")
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional array")
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError(f"{name} holds NaN or infinity")
    return values


def _pair(time, values, name):
    time = _array(time, "time")
    values = _array(values, name)
    if values.size != time.size:
        raise ValueError(f"time has {time.size} points and {name} has {values.size}")
    if numpy.any(numpy.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, values


# netlist ports

def subckt_ports(text):
    """Port names of every subckt in a SPICE text, lower case, keyed by cell name.

    xschem's top-level form (**.subckt) counts as well, and parameters (name=value) are dropped. A
    netlist may carry a kit cell once for every leaf that uses it, so repeats with the same ports
    are accepted.
    """
    if not isinstance(text, str):
        raise ValueError("netlist text is missing")
    joined = re.sub(r"\n\s*\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].lower() not in (".subckt", "**.subckt"):
            continue
        if len(words) < 2:
            raise ValueError(f"subckt line without a name: {line!r}")
        name = words[1].lower()
        found = [word.lower() for word in words[2:] if "=" not in word]
        if ports.setdefault(name, found) != found:
            raise ValueError(f"subckt {name} is defined twice with different ports")
    return ports


def instance(name, cell, nets, ports, parameters=""):
    """An X line for cell with its nets given by port name, in the order the netlist declares them.

    Every port must be given and every given port must exist, so a changed port list fails here
    instead of wiring a net to the wrong pin.
    """
    cell = cell.lower()
    if cell not in ports:
        raise ValueError(f"cell {cell} is not in the netlists")
    wanted = {port.lower(): net for port, net in nets.items()}
    declared = ports[cell]
    missing = [port for port in declared if port not in wanted]
    unknown = [port for port in wanted if port not in declared]
    if missing or unknown:
        raise ValueError(f"{cell} declares ({' '.join(declared)}); not wired: {missing}, not a port: {unknown}")
    line = f"x{name} " + " ".join(wanted[port] for port in declared) + f" {cell}"
    return f"{line} {parameters}".rstrip()


# pump charge per reference cycle

def cycle_charges(time, ref, fb, current, level, guard):
    """Phase error and charge of every whole reference cycle.

    The error is the nearest feedback rising edge minus the reference rising edge (positive when
    feedback lags). The charge is the current integrated from `guard` before one reference edge to
    `guard` before the next, so a pulse around the first edge falls wholly inside its own cycle.
    Returns the reference edge times, the errors and the charges.
    """
    time, current = _pair(time, current, "current")
    if not guard > 0:
        raise ValueError("guard must be positive")
    ref_edges = measure.crossings(time, ref, level, "rise")
    fb_edges = measure.crossings(time, fb, level, "rise")
    if ref_edges.size < 2 or fb_edges.size < 1:
        raise ValueError(f"{ref_edges.size} reference and {fb_edges.size} feedback edges, need two and one")
    if numpy.any(numpy.diff(ref_edges) <= 2 * guard):
        raise ValueError("reference period is not longer than twice the guard")

    starts, errors = measure.phase_errors(ref_edges[:-1], fb_edges)
    charges, kept = [], []
    for start in starts:
        stop = ref_edges[numpy.searchsorted(ref_edges, start) + 1]
        if start - guard < time[0]:
            continue
        inside = (time > start - guard) & (time < stop - guard)
        points = numpy.concatenate(([start - guard], time[inside], [stop - guard]))
        values = numpy.interp(points, time, current)
        charges.append(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(points)))
        kept.append(start)
    if not kept:
        raise ValueError("no whole reference cycle after the guard")
    index = numpy.searchsorted(starts, kept)
    return numpy.array(kept), errors[index], numpy.array(charges)


def first_edges(edge_times, moments):
    """Index of the first edge at or after each moment, one distinct edge for each."""
    edge_times = _array(edge_times, "edge_times")
    moments = _array(moments, "moments")
    picked = numpy.searchsorted(edge_times, moments, side="left")
    if numpy.any(picked >= edge_times.size):
        raise ValueError(f"no edge after {moments[picked >= edge_times.size][0]:.4g} s")
    if numpy.any(numpy.diff(picked) <= 0):
        raise ValueError("two moments share one edge, or the moments are not increasing")
    return picked


# edges, pulses and delays

def high_intervals(time, volts, level):
    """(start, stop) of every whole stretch above level."""
    rises = measure.crossings(time, volts, level, "rise")
    falls = measure.crossings(time, volts, level, "fall")
    if rises.size == 0:
        return numpy.zeros((0, 2))
    falls = falls[falls > rises[0]]
    count = min(rises.size, falls.size)
    rises, falls = rises[:count], falls[:count]
    if numpy.any(falls <= rises) or numpy.any(rises[1:] <= falls[:-1]):
        raise ValueError("rising and falling crossings do not alternate")
    return numpy.stack([rises, falls], axis=1)


def overlaps(time, first, second, level):
    """Widths of the stretches where both signals are above level (the PFD's reset pulses)."""
    one = high_intervals(time, first, level)
    two = high_intervals(time, second, level)
    widths = []
    for start, stop in one:
        begin = numpy.maximum(start, two[:, 0])
        end = numpy.minimum(stop, two[:, 1])
        widths += list((end - begin)[end > begin])
    return numpy.array(widths)


def delays(time, cause, effect, level, cause_edge="rise", effect_edge="rise"):
    """For each effect edge, the time since the latest cause edge before it.

    Effect edges before the first cause edge are dropped.
    """
    causes = measure.crossings(time, cause, level, cause_edge)
    effects = measure.crossings(time, effect, level, effect_edge)
    if causes.size == 0:
        raise ValueError("no cause edge")
    effects = effects[effects > causes[0]]
    if effects.size == 0:
        raise ValueError("no effect edge after the first cause edge")
    latest = causes[numpy.searchsorted(causes, effects) - 1]
    return effects - latest


def sample(time, volts, moments):
    """Values of a trace at the given moments, by linear interpolation inside the record."""
    time, volts = _pair(time, volts, "volts")
    moments = _array(moments, "moments")
    if moments.min() < time[0] or moments.max() > time[-1]:
        raise ValueError("a sample moment is outside the record")
    return numpy.interp(moments, time, volts)


def boundary(magnitudes, flags):
    """Midpoint between the two flag states over the error magnitude, and the gap around it.

    The flag at the smallest magnitude holds up to some magnitude and the other state holds beyond
    it. An overlap of the two states, or a single state, fails.
    """
    magnitudes = _array(magnitudes, "magnitudes")
    flags = _array(flags, "flags")
    if flags.size != magnitudes.size:
        raise ValueError("magnitudes and flags differ in length")
    if not numpy.all((flags == 0) | (flags == 1)):
        raise ValueError("flags must be 0 or 1")
    near = flags[numpy.argmin(magnitudes)]
    inner = magnitudes[flags == near]
    outer = magnitudes[flags != near]
    if outer.size == 0:
        raise ValueError("the flag never changes")
    if inner.max() >= outer.min():
        raise ValueError(f"the flag states overlap between {outer.min():.4g} and {inner.max():.4g}")
    return 0.5 * (inner.max() + outer.min()), outer.min() - inner.max()


# comparator trips

def trip_levels(time, vin, out, level):
    """Input value at each rising and at each falling crossing of the output."""
    time, vin = _pair(time, vin, "vin")
    return {edge: numpy.interp(measure.crossings(time, out, level, edge), time, vin) for edge in ("rise", "fall")}


# small-signal

def pole_frequency(frequency, magnitude):
    """-3 dB frequency of a low-pass response, relative to its first (lowest-frequency) point.

    Interpolated in log frequency and dB between the points either side.
    """
    frequency = _array(frequency, "frequency")
    magnitude = _array(magnitude, "magnitude")
    if frequency.size != magnitude.size or frequency.size < 3:
        raise ValueError("need three or more points of equal length")
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if numpy.any(magnitude <= 0):
        raise ValueError("magnitudes must be positive")
    level = 20 * numpy.log10(magnitude / magnitude[0])
    below = numpy.nonzero(level <= -3.0103)[0]
    if below.size == 0:
        raise ValueError(f"the response falls only {-level.min():.2f} dB by {frequency[-1]:.4g} Hz")
    index = below[0]
    if index == 0:
        raise ValueError("the response starts below -3 dB")
    span = (numpy.log(frequency[index - 1]), numpy.log(frequency[index]))
    share = (-3.0103 - level[index - 1]) / (level[index] - level[index - 1])
    return float(math.exp(span[0] + share * (span[1] - span[0])))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = _array(values, "values")
    return float(values[numpy.argmax(numpy.abs(values))])
