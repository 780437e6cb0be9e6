"""Known-answer tests of the quadrature benches' measurements and of the quad bench's band and vctrl search."""

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import osc  # noqa: E402
import quad  # noqa: E402
import quadpath  # noqa: E402

VDD = 1.8
CLOCK = 1e-9
OUTPUT = 2 * CLOCK


def square(time, period, delay, duty=0.5, edge=60e-12):
    """Clock with linear edges, crossing mid-rail at delay and high for duty of the period."""
    starts = numpy.arange(delay - period, time[-1] + period, period)
    corners = numpy.column_stack([starts - edge / 2, starts + edge / 2,
                                  starts + duty * period - edge / 2, starts + duty * period + edge / 2]).ravel()
    return numpy.interp(time, corners, numpy.tile([0.0, VDD, VDD, 0.0], len(starts)))


def outputs(time, delay=0.3e-9, iq_deg=90.0, ibqb_deg=90.0, duty=(0.5, 0.5, 0.5, 0.5), divide=2):
    period = divide * CLOCK
    run = {"time": time, "ck": square(time, CLOCK, 0.1e-9)}
    offsets = {"clk_i": 0.0, "clk_q": iq_deg, "clk_ib": 180.0, "clk_qb": 180.0 + ibqb_deg}
    for (name, offset), share in zip(offsets.items(), duty):
        run[name] = square(time, period, 0.1e-9 + delay + period * offset / 360, share)
    return run


@pytest.fixture
def time():
    return numpy.arange(0, 14e-9, 1e-12)


def test_output_figures_of_ideal_quadrature(time):
    figures = quadpath.output_figures(outputs(time), VDD, 4)
    assert figures["iq_error_deg"] == pytest.approx(0, abs=0.01)
    assert figures["duty_error_pct"] == pytest.approx(0, abs=0.01)
    assert figures["output_mhz"] == pytest.approx(500, rel=1e-4)
    # 60 ps linear edges read 36 ps from 20 to 80%
    assert figures["pin_rise_ps"] == pytest.approx(36, rel=0.02)


@pytest.mark.parametrize("iq, ibqb", [(91.0, 88.5), (88.5, 91.0)])
def test_output_figures_take_the_worse_pair(time, iq, ibqb):
    figures = quadpath.output_figures(outputs(time, iq_deg=iq, ibqb_deg=ibqb), VDD, 4)
    assert figures["iq_error_deg"] == pytest.approx(1.5, abs=0.01)
    assert figures["iq_rise_deg"] == pytest.approx(iq, abs=0.01)
    assert figures["ibqb_rise_deg"] == pytest.approx(ibqb, abs=0.01)


@pytest.mark.parametrize("duty", [(0.5, 0.49, 0.5, 0.515), (0.515, 0.5, 0.49, 0.5)])
def test_output_figures_take_the_worst_duty(time, duty):
    figures = quadpath.output_figures(outputs(time, duty=duty), VDD, 4)
    assert figures["duty_error_pct"] == pytest.approx(1.5, abs=0.01)


def test_output_figures_see_a_spacing_sign(time):
    # Q leading I by a quarter reads 270 degrees, far from 90
    figures = quadpath.output_figures(outputs(time, iq_deg=-90.0), VDD, 4)
    assert figures["iq_error_deg"] == pytest.approx(180, abs=0.05)


@pytest.mark.parametrize("divide", [1, 3])
def test_outputs_that_do_not_halve_the_clock_fail(time, divide):
    with pytest.raises(quadpath.DivisionError):
        quadpath.output_figures(outputs(time, divide=divide), VDD, 4)


def test_a_missing_or_flat_pin_fails(time):
    run = outputs(time)
    run["clk_q"] = numpy.zeros_like(time)
    with pytest.raises(ValueError):
        quadpath.output_figures(run, VDD, 4)
    run = outputs(time)
    del run["clk_qb"]
    with pytest.raises(KeyError):
        quadpath.output_figures(run, VDD, 4)


def test_whole_cycles_holds_every_phase(time):
    run = quadpath.whole_cycles(outputs(time), 2e-9, 3, VDD)
    assert quadpath.output_figures(run, VDD, 3)["iq_error_deg"] == pytest.approx(0, abs=0.01)
    with pytest.raises(ValueError):
        quadpath.whole_cycles(outputs(time), 8e-9, 3, VDD)


def test_mean_current_turns_ngspice_sign():
    time = numpy.linspace(0, 4e-9, 401)
    current = -2e-3 - 1e-3 * numpy.sin(2 * math.pi * time / 1e-9)
    assert quadpath.mean_current(time, current, 0, 4e-9) == pytest.approx(2e-3, rel=1e-4)
    with pytest.raises(ValueError):
        quadpath.mean_current(time, current, 5e-9, 6e-9)


def test_switching_cap_from_the_charge_per_edge(time):
    # 40 fF charged to VDD at each rising edge, as a triangle of current
    clock = square(time, CLOCK, 0.1e-9)
    rises = numpy.arange(0.1e-9, time[-1], CLOCK)
    current = numpy.zeros_like(time)
    for moment in rises:
        current += numpy.clip(1 - numpy.abs(time - moment) / 50e-12, 0, None) * 40e-15 * VDD / 50e-12
    assert quadpath.switching_cap(time, clock, current, VDD / 2, VDD) == pytest.approx(40e-15, rel=0.01)
    assert quadpath.switching_cap(time, clock, 2 * current, VDD / 2, VDD) == pytest.approx(80e-15, rel=0.01)


# the quad bench's search, on an ideal oscillator f = scale (w0 + band)^slope exp(gain (vctrl - vmid))

class Oscillator:
    def __init__(self, scale, slope=0.6, gain=0.15, curvature=0.0):
        self.scale, self.slope, self.gain, self.curvature = scale, slope, gain, curvature
        self.calls = []

    def __call__(self, band, vctrl, guess, margin):
        self.calls.append((band, vctrl))
        offset = vctrl - quad.VMID
        return (self.scale * ((osc.OFFSET_WEIGHT + band) / osc.OFFSET_WEIGHT) ** self.slope
                * math.exp(self.gain * offset + self.curvature * offset ** 2))

    def at(self, band, vctrl):
        return self(band, vctrl, 0, 0)


@pytest.mark.parametrize("scale, first", [(540e6, 18), (445e6, 25), (640e6, 12), (540e6, 0), (540e6, 31)])
def test_search_reaches_the_target_within_its_runs(scale, first):
    oscillator = Oscillator(scale, curvature=0.05)
    band, vctrl, _ = quad.search(oscillator, first)
    runs = len(oscillator.calls)
    assert runs <= quad.BAND_RUNS + quad.VCTRL_RUNS
    assert oscillator.at(band, vctrl) == pytest.approx(1e9, rel=quad.TOLERANCE / 2)
    # the band is the one nearest 1 GHz at vmid
    nearest = min(range(32), key=lambda code: abs(math.log(oscillator.at(code, quad.VMID) / 1e9)))
    assert abs(band - nearest) <= 1


def test_search_with_an_unexpected_slope_still_lands():
    oscillator = Oscillator(540e6, slope=0.5, gain=0.12, curvature=0.08)
    band, vctrl, _ = quad.search(oscillator, 18)
    assert oscillator.at(band, vctrl) == pytest.approx(1e9, rel=quad.TOLERANCE / 2)


def test_nearest_band_direction():
    assert quad.nearest_band(18, 1.05e9, 1e9) < 18
    assert quad.nearest_band(18, 0.95e9, 1e9) > 18
    assert quad.nearest_band(18, 1e9, 1e9) == 18
    assert quad.nearest_band(0, 2e9, 1e9) == 0 and quad.nearest_band(31, 0.5e9, 1e9) == 31


def test_next_vctrl_secant_and_limits():
    # exactly exponential: one secant step lands on the target
    f = lambda v: 9.5e8 * math.exp(0.2 * (v - 0.9))
    v = quad.next_vctrl([(0.9, f(0.9)), (1.0, f(1.0))], 1e9)
    assert f(v) == pytest.approx(1e9, rel=1e-9)
    assert quad.next_vctrl([(0.9, 5e8)], 1e9) == quad.VCTRL_RANGE[1]
    assert quad.next_vctrl([(0.9, 2e9)], 1e9) == quad.VCTRL_RANGE[0]
    with pytest.raises(ValueError):
        quad.next_vctrl([(0.9, 1.0e9), (1.0, 0.9e9)], 1e9)
