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
