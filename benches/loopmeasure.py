"""Figures of a closed-loop run: lock, settling, reference spur and supply power."""

from collections.abc import Mapping

import numpy

import measure

LOCK_CYCLES = 20
COLUMNS = ("time", "v(ref_clk)", "v(fb_clk)", "v(clk_i)", "i(vdd)", "v(vctrl)")


def analyse(columns, f_ref, n, vdd, step_time, window):
    """Measure a closed-loop record taken with a reference phase step at step_time.

    columns holds six arrays in the order of COLUMNS, either as a sequence or as the dict that
    sim.read_wrdata returns (whose keys keep the order they were asked in). clk_i runs at half the
    oscillator frequency. Spur and power are taken over the last LOCK_CYCLES reference cycles, the
    same stretch that lock is judged on.
    """
    if isinstance(columns, Mapping):
        columns = list(columns.values())
    if len(columns) != len(COLUMNS):
        raise ValueError(f"{len(columns)} columns, expected {len(COLUMNS)}: {', '.join(COLUMNS)}")
    time, ref, fb, clk_i, supply, vctrl = columns
    level = vdd / 2

    ref_edges = measure.crossings(time, ref, level, "rise")
    fb_edges = measure.crossings(time, fb, level, "rise")
    edge_times, errors = measure.phase_errors(ref_edges, fb_edges)
    if edge_times.size < LOCK_CYCLES:
        raise ValueError(f"{edge_times.size} reference cycles with feedback, need {LOCK_CYCLES}")
    slips = measure.cycle_slips(ref_edges, fb_edges, after=edge_times[-LOCK_CYCLES])
    lock = measure.locked(errors, LOCK_CYCLES, window, slips=slips)

    settle = measure.settle_time(edge_times, errors, window, start=step_time)
    after_step = edge_times >= step_time
    if not numpy.any(after_step):
        raise ValueError("no reference edge after the step")
    worst = numpy.argmax(numpy.abs(errors[after_step]))

    stop = time[-1]
    start = stop - LOCK_CYCLES / f_ref
    spur = measure.spur_dbc(time, clk_i, f_ref, n * f_ref / 2, start=start)
    power = measure.power_mw(time, supply, vdd, start, stop)

    return {
        "locked": lock,
        "settle_us": (settle - step_time) * 1e6,
        "spur_dbc": float(spur),
        "power_mw": float(power),
        "peak_error_ns": float(errors[after_step][worst]) * 1e9,
        "slips": slips,
        "vctrl_v": float(numpy.asarray(vctrl, dtype=float)[-1]),
        "edge_times": edge_times,
        "errors": errors,
    }


def disturbance(edge_times, errors, time, vctrl, at, f_ref, cycles=5):
    """Peak phase error and control-voltage move after a disturbance at `at`.

    The control voltage before is its mean over `cycles` reference cycles ending at `at`. The move
    is the last value less that, and the peak the largest deviation after `at`, both with sign.
    """
    edge_times, errors = measure._trace(edge_times, errors, "errors")
    time, vctrl = measure._trace(time, vctrl, "vctrl")
    before = (time >= at - cycles / f_ref) & (time < at)
    after = time >= at
    if time[0] > at - cycles / f_ref or not numpy.any(before) or not numpy.any(after):
        raise ValueError("the record does not cover the cycles around the disturbance")
    late = edge_times >= at
    if not numpy.any(late):
        raise ValueError("no reference edge after the disturbance")
    level = float(numpy.mean(vctrl[before]))
    deviation = vctrl[after] - level
    worst_error = errors[late][numpy.argmax(numpy.abs(errors[late]))]
    return {
        "peak_error_ns": float(worst_error) * 1e9,
        "vctrl_move_mv": float(vctrl[-1] - level) * 1e3,
        "vctrl_peak_mv": float(deviation[numpy.argmax(numpy.abs(deviation))]) * 1e3,
    }
