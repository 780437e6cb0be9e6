"""Figures of the loop bench's two runs: feedback count, divide ratio, correction sign, model gap."""

import numpy

import blockmeasure
import measure


_finite = blockmeasure._array


def _increasing(values, name):
    values = _finite(values, name)
    if numpy.any(numpy.diff(values) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return values


# oscillator points

def clock_frequency(time, volts, level, skip, cycles):
    """Mean frequency over `cycles` whole periods after the first `skip` rising edges."""
    if skip < 0 or cycles < 1 or int(skip) != skip or int(cycles) != cycles:
        raise ValueError(f"skip and cycles must be counts, not {skip!r} and {cycles!r}")
    edges = measure.crossings(time, volts, level, "rise")
    if edges.size < skip + cycles + 1:
        raise ValueError(f"{edges.size} rising edges, need {skip + cycles + 1}")
    return cycles / (edges[skip + cycles] - edges[skip])


def lock_point(vctrl_v, frequency_hz, target_hz, tolerance=2e-3):
    """vctrl at which a band reaches target_hz, from a quadratic through the three points nearest it.

    The points must rise with vctrl, bracket the target and lie within `tolerance` (relative) of
    one quadratic through them all, which catches a garbled point. The band's own curve is not
    quite quadratic over 0.4 V (4e-4 at ss_hot), so the lock point comes from the local one.
    """
    vctrl = _finite(vctrl_v, "vctrl_v")
    frequency = _finite(frequency_hz, "frequency_hz")
    if vctrl.size != frequency.size:
        raise ValueError(f"{vctrl.size} vctrl points against {frequency.size} frequencies")
    if vctrl.size < 3:
        raise ValueError(f"{vctrl.size} points, need 3 for a quadratic")
    order = numpy.argsort(vctrl)
    vctrl, frequency = vctrl[order], frequency[order]
    if numpy.any(numpy.diff(vctrl) <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError("the frequency must rise with vctrl at distinct points")
    if not frequency[0] <= target_hz <= frequency[-1]:
        raise ValueError(f"{target_hz:.6g} Hz lies outside the measured {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    centre = vctrl.mean()
    overall = numpy.polynomial.Polynomial.fit(vctrl - centre, frequency, 2)
    miss = numpy.max(numpy.abs(overall(vctrl - centre) / frequency - 1))
    if miss > tolerance:
        raise ValueError(f"a quadratic misses the points by {miss:.2g}, over {tolerance:g}")

    # the bracketing pair and the nearer of its outer neighbours
    upper = max(int(numpy.searchsorted(frequency, target_hz)), 1)
    pair = [upper - 1, upper]
    outer = [index for index in (upper - 2, upper + 1) if 0 <= index < vctrl.size]
    third = min(outer, key=lambda index: abs(frequency[index] - target_hz))
    chosen = sorted(pair + [third])
    curve = numpy.polynomial.Polynomial.fit(vctrl[chosen] - centre, frequency[chosen], 2)

    # bisection between the bracketing points
    low, high = vctrl[pair[0]] - centre, vctrl[pair[1]] - centre
    if (curve(low) - target_hz) * (curve(high) - target_hz) > 0:
        raise ValueError("the quadratic does not cross the target between its bracketing points")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (curve(middle) - target_hz) * (curve(low) - target_hz) > 0:
            low = middle
        else:
            high = middle
    return float(0.5 * (low + high) + centre)


# transistor run

def edges_per_cycle(ref_edges, fb_edges, start, cycles):
    """Feedback edges in each of `cycles` reference periods from the first reference edge after start.

    A period is centred on its reference edge and reaches halfway to each neighbour, as
    measure.cycle_slips counts them, so a feedback edge near its reference edge in lock sits in
    the middle of its own period. The record must hold one reference edge beyond the last period.
    """
    ref_edges = _increasing(ref_edges, "ref_edges")
    fb_edges = numpy.asarray(fb_edges, dtype=float)
    if fb_edges.size:
        fb_edges = _increasing(fb_edges, "fb_edges")
    if cycles < 1 or int(cycles) != cycles:
        raise ValueError(f"cycles must be a positive count, not {cycles!r}")
    first = int(numpy.searchsorted(ref_edges, start, side="right"))
    if first == 0:
        raise ValueError("no reference edge before start bounds the first period")
    if first + cycles >= ref_edges.size:
        raise ValueError(f"{ref_edges.size - first - 1} whole reference periods after start, need {cycles}")
    centres = ref_edges[first - 1:first + cycles + 1]
    bounds = 0.5 * (centres[:-1] + centres[1:])
    return numpy.diff(numpy.searchsorted(fb_edges, bounds)).astype(int)


def divide_ratios(fb_edges, clock_edges):
    """Oscillator clock edges between each pair of consecutive feedback edges.

    Every interval must lie inside the clock record, so a ratio is never cut short by its end.
    """
    fb_edges = _increasing(fb_edges, "fb_edges")
    clock_edges = _increasing(clock_edges, "clock_edges")
    if fb_edges.size < 2:
        raise ValueError("need two feedback edges for a ratio")
    if fb_edges[0] < clock_edges[0] or fb_edges[-1] > clock_edges[-1]:
        raise ValueError("the feedback edges reach outside the clock record")
    return numpy.diff(numpy.searchsorted(clock_edges, fb_edges)).astype(int)


def samples_before(time, values, edges, guard):
    """The trace `guard` before each edge, so a sample sees the previous cycle and not this one's pulse."""
    time = _increasing(time, "time")
    values = _finite(values, "values")
    if values.size != time.size:
        raise ValueError(f"time has {time.size} points and values has {values.size}")
    edges = _finite(edges, "edges")
    if not guard > 0:
        raise ValueError("guard must be positive")
    moments = edges - guard
    if moments.min() < time[0] or moments.max() > time[-1]:
        raise ValueError("a sample moment lies outside the record")
    return numpy.interp(moments, time, values)


def correction_sign(vctrl_samples, offset_s):
    """+1 when vctrl moved the way that removes a feedback offset of offset_s, -1 the wrong way, 0 for none.

    A positive offset (feedback lagging) gives up pulses, which must raise vctrl and so the
    frequency. The move is the last sample less the first.
    """
    samples = _finite(vctrl_samples, "vctrl_samples")
    if samples.size < 2:
        raise ValueError("need two vctrl samples")
    if not numpy.isfinite(offset_s) or offset_s == 0:
        raise ValueError("the offset must be a non-zero number")
    move = samples[-1] - samples[0]
    return int(numpy.sign(move) * numpy.sign(offset_s))


# settling run against the model

def cycle_errors(ref_edges, fb_edges, expected):
    """Phase error at every reference edge, which must number exactly `expected`, each one kept."""
    ref_edges = _increasing(ref_edges, "ref_edges")
    if ref_edges.size != expected:
        raise ValueError(f"{ref_edges.size} reference edges, expected {expected}")
    kept, errors = measure.phase_errors(ref_edges, fb_edges)
    if kept.size != expected:
        raise ValueError(f"{expected - kept.size} reference edges have no feedback edge near them")
    return errors


def trajectory_gap(measured_s, model_s, step_index, step_s):
    """Largest gap between two phase-error trajectories from step_index on, as a percentage of the step.

    Both are indexed by reference edge from the same start. Returns the percentage and the index
    of the cycle where it falls.
    """
    measured = _finite(measured_s, "measured_s")
    model = _finite(model_s, "model_s")
    if measured.size != model.size:
        raise ValueError(f"{measured.size} measured cycles against {model.size} from the model")
    if int(step_index) != step_index or not 0 <= step_index < measured.size:
        raise ValueError(f"step index {step_index!r} is outside the {measured.size} cycles")
    if not numpy.isfinite(step_s) or step_s == 0:
        raise ValueError("the step must be a non-zero number")
    gaps = numpy.abs(measured[step_index:] - model[step_index:])
    worst = int(numpy.argmax(gaps))
    return float(100 * gaps[worst] / abs(step_s)), step_index + worst


# the locked figure

def two_run_lock(settling_locked, counts, ratios, n, cycles, sign):
    """1 when the settling run locked and the transistor run held one feedback edge a cycle, N
    oscillator cycles per feedback cycle over at least `cycles` feedback cycles, and a correction
    of the right sign; else 0."""
    if settling_locked not in (0, 1):
        raise ValueError(f"the settling run's lock must be 0 or 1, not {settling_locked!r}")
    if sign not in (-1, 0, 1):
        raise ValueError(f"the correction sign must be -1, 0 or 1, not {sign!r}")
    if int(n) != n or n < 1 or int(cycles) != cycles or cycles < 1:
        raise ValueError(f"N and cycles must be positive counts, not {n!r} and {cycles!r}")
    counts = _finite(counts, "counts")
    ratios = _finite(ratios, "ratios")
    if counts.size < cycles:
        raise ValueError(f"{counts.size} counted cycles, need {cycles}")
    held = numpy.all(counts == 1) and ratios.size >= cycles and numpy.all(ratios == n)
    return int(bool(settling_locked == 1 and held and sign == 1))
