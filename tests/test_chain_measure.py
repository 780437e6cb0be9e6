"""Known-answer tests of the current chain's measurements and the osc bench's fixed-code figures."""

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import blocks_chain  # noqa: E402
import osc  # noqa: E402


# settling
def first_order(time, start, tau, final):
    return numpy.where(time < start, 0.0, final * (1 - numpy.exp(-(time - start) / tau)))


@pytest.mark.parametrize("tau", [0.1e-6, 0.4e-6])
def test_settle_time_of_a_first_order_rise(tau):
    time = numpy.linspace(0, 10e-6, 20001)
    values = first_order(time, 1e-6, tau, 35e-6)
    assert blocks_chain.settle_time(time, values, 1e-6) == pytest.approx(tau * math.log(100), rel=0.01)


def test_settle_time_counts_from_the_given_start_and_sees_a_late_glitch():
    time = numpy.linspace(0, 10e-6, 20001)
    values = first_order(time, 1e-6, 0.2e-6, 35e-6)
    assert blocks_chain.settle_time(time, values, 0.0) == pytest.approx(1e-6 + 0.2e-6 * math.log(100), rel=0.01)
    glitched = values.copy()
    glitched[(time > 5e-6) & (time < 5.1e-6)] *= 1.05
    assert blocks_chain.settle_time(time, glitched, 1e-6) == pytest.approx(4.1e-6, rel=0.01)


def test_settle_time_of_a_falling_negative_current():
    time = numpy.linspace(0, 10e-6, 20001)
    values = -first_order(time, 0.0, 0.5e-6, 2e-3)
    assert blocks_chain.settle_time(time, values, 0.0) == pytest.approx(0.5e-6 * math.log(100), rel=0.01)


def test_settle_time_refuses_a_run_still_moving_or_garbled():
    time = numpy.linspace(0, 10e-6, 2001)
    with pytest.raises(ValueError):
        blocks_chain.settle_time(time, first_order(time, 0.0, 5e-6, 1.0), 0.0)
    with pytest.raises(ValueError):
        blocks_chain.settle_time(time, numpy.zeros_like(time), 0.0)
    garbled = first_order(time, 0.0, 0.1e-6, 1.0)
    garbled[10] = numpy.nan
    with pytest.raises(ValueError):
        blocks_chain.settle_time(time, garbled, 0.0)
    with pytest.raises(ValueError):
        blocks_chain.settle_time(time, None, 0.0)
    with pytest.raises(ValueError):
        blocks_chain.settle_time(time[::-1], first_order(time, 0.0, 0.1e-6, 1.0), 0.0)


# corner frequency
def one_pole(frequency, pole, gain=0.4e-3):
    return gain / numpy.sqrt(1 + (frequency / pole) ** 2)


@pytest.mark.parametrize("pole", [37e6, 80e6, 250e6])
def test_corner_frequency_of_one_pole(pole):
    frequency = numpy.logspace(5, 9.5, 91)
    assert blocks_chain.corner_frequency(frequency, one_pole(frequency, pole)) == pytest.approx(pole, rel=0.02)


def test_corner_frequency_takes_the_lower_of_two_poles_in_either_order():
    frequency = numpy.logspace(5, 9.5, 91)
    for first, second in ((60e6, 600e6), (600e6, 60e6)):
        response = one_pole(frequency, first) * one_pole(frequency, second, 1.0)
        assert blocks_chain.corner_frequency(frequency, response) == pytest.approx(59e6, rel=0.03)


def test_corner_frequency_fails_without_a_crossing_or_with_bad_input():
    frequency = numpy.logspace(5, 7, 21)
    with pytest.raises(ValueError):
        blocks_chain.corner_frequency(frequency, one_pole(frequency, 1e9))
    with pytest.raises(ValueError):
        blocks_chain.corner_frequency(frequency, None)
    garbled = one_pole(frequency, 1e6)
    garbled[3] = numpy.inf
    with pytest.raises(ValueError):
        blocks_chain.corner_frequency(frequency, garbled)
    with pytest.raises(ValueError):
        blocks_chain.corner_frequency(frequency[:-1], one_pole(frequency, 1e6))


# spot noise
def test_spot_density_of_flicker_and_white_noise():
    frequency = numpy.logspace(5, 7, 21)
    density = numpy.sqrt((50e-12) ** 2 * 1e6 / frequency + (30e-12) ** 2)
    assert blocks_chain.spot_density(frequency, density) == pytest.approx(math.hypot(50e-12, 30e-12), rel=1e-3)
    assert blocks_chain.spot_density(frequency, 2 * density) == pytest.approx(2 * math.hypot(50e-12, 30e-12), rel=1e-3)


def test_spot_density_between_points_is_log_log():
    frequency = numpy.array([1e5, 1e7])
    density = numpy.array([1e-10, 1e-12])
    assert blocks_chain.spot_density(frequency, density) == pytest.approx(1e-11, rel=1e-9)


def test_spot_density_fails_outside_the_run_or_on_bad_input():
    frequency = numpy.logspace(5, 5.9, 10)
    with pytest.raises(ValueError):
        blocks_chain.spot_density(frequency, numpy.full(10, 1e-11))
    frequency = numpy.logspace(5, 7, 21)
    with pytest.raises(ValueError):
        blocks_chain.spot_density(frequency, numpy.zeros(21))
    with pytest.raises(ValueError):
        blocks_chain.spot_density(None, numpy.full(21, 1e-11))


# flatness of the V-to-I
def doublet(frequency, zero_hz, pole_hz):
    """Gain of 0.25 mA/V at DC that becomes pole_hz / zero_hz times that above both."""
    s = 1j * frequency
    return (1 + s / zero_hz) / (1 + s / pole_hz) * 2.5e-4


def test_gain_ratio_of_a_doublet_between_the_two_frequencies():
    frequency = numpy.logspace(3, 8, 101)
    # zero at 5 kHz, pole at 5.75 kHz: 15% more gain at DC than above both
    magnitude = numpy.abs(doublet(frequency, 5.75e3, 5e3))
    assert blocks_chain.gain_ratio(frequency, magnitude) == pytest.approx(1.15, rel=0.005)
    assert blocks_chain.gain_ratio(frequency, numpy.abs(doublet(frequency, 5e3, 5.75e3))) == \
        pytest.approx(1 / 1.15, rel=0.005)


def test_gain_ratio_of_a_flat_gain_is_one_and_interpolates_between_points():
    frequency = numpy.array([1e2, 1e4, 1e7])
    assert blocks_chain.gain_ratio(frequency, numpy.full(3, 3e-4)) == pytest.approx(1.0)
    # a gain falling as 1/f reads 2000 between 1 kHz and 2 MHz
    assert blocks_chain.gain_ratio(frequency, 1.0 / frequency) == pytest.approx(2000, rel=1e-9)


def test_gain_ratio_fails_outside_the_run_or_on_bad_input():
    frequency = numpy.logspace(3, 8, 11)
    magnitude = numpy.ones(11)
    with pytest.raises(ValueError):
        blocks_chain.gain_ratio(numpy.logspace(4, 8, 11), magnitude)
    with pytest.raises(ValueError):
        blocks_chain.gain_ratio(frequency, magnitude, low=3e6, high=2e6)
    with pytest.raises(ValueError):
        blocks_chain.gain_ratio(frequency, numpy.where(frequency > 1e6, 0.0, 1.0))
    with pytest.raises(ValueError):
        blocks_chain.gain_ratio(frequency, magnitude[:-1])
    with pytest.raises(ValueError):
        blocks_chain.gain_ratio(frequency, None)
    with pytest.raises(ValueError):
        blocks_chain.gain_ratio(frequency, numpy.where(frequency > 1e6, numpy.nan, 1.0))


# pushing, drift and the worst of them
def test_pushing_of_a_known_slope():
    # 100 MHz/V at 1 GHz is 10% per volt, whichever way the supply moves it
    assert blocks_chain.pushing_pct_per_v(991e6, 1009e6, 1e9) == pytest.approx(10.0)
    assert blocks_chain.pushing_pct_per_v(1009e6, 991e6, 1e9) == pytest.approx(-10.0)
    assert blocks_chain.pushing_pct_per_v(640e6, 660e6, 650e6, 1.7, 1.9) == pytest.approx(100 * 100e6 / 650e6)


def test_pushing_fails_on_missing_or_swapped_input():
    with pytest.raises(ValueError):
        blocks_chain.pushing_pct_per_v(None, 1e9, 1e9)
    with pytest.raises(ValueError):
        blocks_chain.pushing_pct_per_v(1e9, 1e9, 1e9, 1.89, 1.71)
    with pytest.raises(ValueError):
        blocks_chain.pushing_pct_per_v(1e9, math.nan, 1e9)
    with pytest.raises(ValueError):
        blocks_chain.pushing_pct_per_v(1e9, 1e9, 0.0)


def test_drift_of_known_ratios():
    assert blocks_chain.drift_pct(1000e6, 920e6) == pytest.approx(-8.0)
    assert blocks_chain.drift_pct(920e6, 1000e6) == pytest.approx(100 * (1000 / 920 - 1))
    with pytest.raises(ValueError):
        blocks_chain.drift_pct(None, 1e9)
    with pytest.raises(ValueError):
        blocks_chain.drift_pct(-1e9, 1e9)


def test_largest_magnitude_keeps_the_sign_in_either_order():
    assert blocks_chain.largest_magnitude({13: 3.0, 20: -7.5}) == (20, -7.5)
    assert blocks_chain.largest_magnitude({20: -7.5, 13: 3.0}) == (20, -7.5)
    assert blocks_chain.largest_magnitude({13: -2.0, 20: 6.0}) == (20, 6.0)
    assert blocks_chain.largest_magnitude({20: 6.0, 13: -2.0}) == (20, 6.0)
    with pytest.raises(ValueError):
        blocks_chain.largest_magnitude({})
    with pytest.raises(ValueError):
        blocks_chain.largest_magnitude({13: None, 20: 1.0})


# the osc bench's fixed-code figures
PUSHING = {4: 6.0, 17: -3.0}
DRIFT = {4: 2.0, 17: -9.0}
NOMINAL = {4: 650e6, 17: 1000e6}


def model_frequency(band, supply, temp):
    """A linear pushing about 1.8 V and a linear drift from -40 to 125 C, with known slopes."""
    return (NOMINAL[band] * (1 + PUSHING[band] / 100 * (supply - 1.8))
            * (1 + DRIFT[band] / 100 * (temp + 40) / 165))


def fixed_runs(vdd, temp):
    """The corner's table and the runs the bench would add, from model_frequency."""
    table = {(band, osc.VMID): {"f": model_frequency(band, vdd, temp)} for band in NOMINAL}
    fixed = {}
    for point in osc.fixed_code_points(table, {13: 4, 20: 17}, vdd, temp):
        supply = vdd if point.supply is None else point.supply
        end = temp if point.temp is None else point.temp
        fixed[point.key] = {"f": model_frequency(point.band, supply, end)}
    return table, fixed


@pytest.mark.parametrize("vdd, temp", [(1.8, 27.0), (1.71, 125.0), (1.89, -40.0)])
def test_fixed_code_figures_reuse_the_corner_point(vdd, temp):
    table, fixed = fixed_runs(vdd, temp)
    values = osc.fixed_code_figures(table, fixed, {13: 4, 20: 17}, vdd, temp)
    pushing = {band: PUSHING[band] / (1 + PUSHING[band] / 100 * (vdd - 1.8)) for band in NOMINAL}
    assert values["supply_pushing_n13_pct_per_v"] == pytest.approx(pushing[4], rel=1e-9)
    assert values["supply_pushing_n20_pct_per_v"] == pytest.approx(pushing[17], rel=1e-9)
    assert values["supply_pushing_pct_per_v"] == pytest.approx(pushing[4], rel=1e-9)
    assert values["drift_n13_pct"] == pytest.approx(2.0, rel=1e-9)
    assert values["drift_n20_pct"] == pytest.approx(-9.0, rel=1e-9)
    assert values["drift_pct"] == pytest.approx(-9.0, rel=1e-9)


def test_fixed_code_figures_fail_on_a_missing_run():
    table, fixed = fixed_runs(1.8, 27.0)
    del fixed[(17, osc.VMID, osc.MID_CODE, 1.89, None)]
    with pytest.raises(ValueError):
        osc.fixed_code_figures(table, fixed, {13: 4, 20: 17}, 1.8, 27.0)


def test_fixed_code_points_skip_the_corner_itself():
    table = {(4, osc.VMID): {"f": 650e6}, (17, osc.VMID): {"f": 1e9}}
    at_tt = osc.fixed_code_points(table, {13: 4, 20: 17}, 1.8, 27.0)
    at_ss = osc.fixed_code_points(table, {13: 4, 20: 17}, 1.71, 125.0)
    assert len(at_tt) == 8 and len(at_ss) == 4
    assert {point.key[3:] for point in at_ss} == {(1.89, None), (None, -40.0)}
