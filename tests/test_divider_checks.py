"""Stimulus and counting of the divider's block check."""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import blocks_divpfd  # noqa: E402
import measure  # noqa: E402


def rises(points):
    times, levels = numpy.array(points).T
    return measure.crossings(times, levels, 0.5, "rise")


@pytest.mark.parametrize("level", [0, 1])
def test_held_clock_stops_for_the_hold_and_counts_every_cycle(level):
    points, stop = blocks_divpfd.held_clock_pwl(1e9, 5, 7, 10e-6, level)
    edges = rises(points)
    assert edges.size == 5 + 7 + level
    gaps = numpy.diff(edges)
    longest = numpy.argmax(gaps)
    assert gaps.max() == pytest.approx(10e-6 + (0 if level else 1e-9), rel=1e-3)
    assert numpy.allclose(numpy.delete(gaps, longest), 1e-9, rtol=1e-6)
    assert stop > edges[-1]


def test_held_clock_stays_at_its_level_while_stopped():
    for level in (0, 1):
        points, _ = blocks_divpfd.held_clock_pwl(1e9, 4, 4, 10e-6, level)
        times, levels = numpy.array(points).T
        middle = numpy.interp(4e-9 + 5e-6, times, levels)
        assert middle == level


def test_count_division_reads_the_ratio_and_refuses_a_short_record():
    period, ratio = 1e-9, 20
    time = numpy.arange(0, 200 * period, period / 20)
    clock = (numpy.mod(time, period) < period / 2).astype(float)
    feedback = (numpy.mod(time, ratio * period) < ratio * period / 2).astype(float)
    counts, _, _ = blocks_divpfd.count_division({"time": time, "v(ckd)": clock, "v(fb_clk)": feedback}, 1.0)
    assert numpy.all(counts == ratio)
    with pytest.raises(ValueError):
        blocks_divpfd.count_division({"time": time[:400], "v(ckd)": clock[:400], "v(fb_clk)": feedback[:400]}, 1.0)


def test_drawn_current_averages_over_the_window_with_the_supply_sign():
    time = numpy.concatenate([numpy.linspace(0, 1e-6, 11), numpy.linspace(1.5e-6, 4e-6, 3)])
    current = numpy.where(time < 2e-6, -3e-9, -7e-9)
    data = {"time": time, "i(vdiv)": current}
    assert blocks_divpfd.drawn_current(data, "i(vdiv)", 0, 1e-6) == pytest.approx(3e-9)
    assert blocks_divpfd.drawn_current(data, "i(vdiv)", 2.5e-6, 4e-6) == pytest.approx(7e-9)
    # uneven steps: a ramp from 0 to -8 nA over 4 us has a mean of 4 nA
    ramp = {"time": time, "i(vdiv)": -2e-3 * time}
    assert blocks_divpfd.drawn_current(ramp, "i(vdiv)", 0, 4e-6) == pytest.approx(4e-9)


def test_drawn_current_refuses_an_empty_window():
    data = {"time": numpy.linspace(0, 1e-6, 11), "i(vdiv)": numpy.full(11, -1e-9)}
    with pytest.raises(ValueError):
        blocks_divpfd.drawn_current(data, "i(vdiv)", 2e-6, 3e-6)
    with pytest.raises(KeyError):
        blocks_divpfd.drawn_current(data, "i(vdd)", 0, 1e-6)


def pd_waves(counts, parked=0.0, entry=100e-9, exit_at=300e-9, before=60):
    """ckd at 1 GHz that stops low (or at parked) from entry to exit_at, and fb_clk rising after each count."""
    period, step = 1e-9, 10e-12
    time = numpy.arange(0, exit_at + (sum(counts) + 5) * period, step)
    edges = list(numpy.arange(before) * period + 0.2e-9)
    start = exit_at + 0.5e-9
    edges += list(start + numpy.arange(sum(counts) + 3) * period)
    ckd = numpy.zeros_like(time)
    for edge in edges:
        ckd[(time >= edge) & (time < edge + period / 2)] = 1.8
    ckd[(time > entry) & (time < exit_at)] = parked
    fb_edges = [start + 0.3e-9 + period * total for total in numpy.cumsum([0, *counts])]
    fb = numpy.zeros_like(time)
    for edge in fb_edges:
        fb[(time >= edge) & (time < edge + 5e-9)] = 1.8
    return time, ckd, fb, entry, exit_at


def test_pd_stop_counts_every_period_after_the_release():
    time, ckd, fb, entry, exit_at = pd_waves([20, 20, 20])
    figures = blocks_divpfd.pd_stop_figures(time, ckd, fb, 1.8, entry, exit_at, 20)
    assert figures["periods_after_exit"] == 3
    assert figures["wrong_counts_after_exit"] == 0
    assert figures["ckd_parked_max_v"] == 0
    assert figures["ckd_edges_while_stopped"] == 0
    assert figures["first_ckd_after_exit_ns"] == pytest.approx(0.5, abs=0.02)
    assert figures["ckd_at_end_mhz"] == pytest.approx(1000, rel=1e-3)


@pytest.mark.parametrize("counts, wrong", [([19, 20, 20], 1), ([20, 21, 20], 1), ([10, 20, 40], 2)])
def test_pd_stop_finds_a_short_or_long_period(counts, wrong):
    time, ckd, fb, entry, exit_at = pd_waves(counts)
    assert blocks_divpfd.pd_stop_figures(time, ckd, fb, 1.8, entry, exit_at, 20)["wrong_counts_after_exit"] == wrong


def test_pd_stop_reads_ckd_parked_high():
    time, ckd, fb, entry, exit_at = pd_waves([20, 20], parked=1.8)
    figures = blocks_divpfd.pd_stop_figures(time, ckd, fb, 1.8, entry, exit_at, 20)
    assert figures["ckd_parked_max_v"] == pytest.approx(1.8)


def test_pd_stop_refuses_a_ring_that_never_started():
    time, ckd, fb, entry, exit_at = pd_waves([20, 20], before=10)
    with pytest.raises(ValueError, match="did not start"):
        blocks_divpfd.pd_stop_figures(time, ckd, fb, 1.8, entry, exit_at, 20)


def test_pd_stop_refuses_no_fb_clk_after_the_release():
    time, ckd, fb, entry, exit_at = pd_waves([20, 20])
    fb[time > exit_at] = 0
    with pytest.raises(ValueError, match="after pd falls"):
        blocks_divpfd.pd_stop_figures(time, ckd, fb, 1.8, entry, exit_at, 20)
