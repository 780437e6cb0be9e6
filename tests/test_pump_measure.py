import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks_pump as pump  # noqa: E402


def ramp():
    time = numpy.linspace(0, 10e-6, 1001)
    return time, 0.5 + 0.1 * time / 1e-6


def test_crossing_of_a_ramp():
    time, values = ramp()
    assert pump.crossings(time, values, 0.75) == pytest.approx([2.5e-6])
    assert pump.crossings(time, values, 0.75, -1) == []


def test_crossing_direction_on_a_triangle():
    time = numpy.linspace(0, 2, 201)
    values = 1 - abs(time - 1)
    assert pump.first_crossing(time, values, 0.5, +1) == pytest.approx(0.5)
    assert pump.first_crossing(time, values, 0.5, -1) == pytest.approx(1.5)
    with pytest.raises(pump.MeasureError):
        pump.first_crossing(time, values, 2.0, +1)


def test_settling_of_an_exponential():
    time = numpy.linspace(0, 2e-6, 20001)
    for tau in (50e-9, 100e-9):
        values = 0.9 * (1 - numpy.exp(-time / tau))
        expected = tau * math.log(0.9 / 0.01)
        assert pump.settling_time(time, values, 0.9, 0.01, 0.0) == pytest.approx(expected, rel=1e-3)


def test_settling_counts_from_start():
    time = numpy.linspace(0, 2e-6, 20001)
    values = numpy.where(time < 0.5e-6, 0.0, 0.9 * (1 - numpy.exp(-(time - 0.5e-6) / 100e-9)))
    assert pump.settling_time(time, values, 0.9, 0.01, 0.5e-6) == pytest.approx(100e-9 * math.log(90), rel=1e-3)


def test_settling_fails_without_settling_or_samples():
    time = numpy.linspace(0, 1e-6, 101)
    with pytest.raises(pump.MeasureError):
        pump.settling_time(time, time, 0.9, 0.01, 0.0)
    with pytest.raises(pump.MeasureError):
        pump.settling_time([], [], 0.9, 0.01, 0.0)


def admittance(frequency, resistance, c1, c2):
    omega = 2 * math.pi * frequency
    return 1j * omega * c2 + 1 / (resistance + 1 / (1j * omega * c1))


@pytest.mark.parametrize("scale", (1.0, 2.0))
def test_filter_parts_known_answer(scale):
    parts = (16e3 * scale, 36e-12, 1.5e-12 * scale)
    low, high = 1e4, 1e7
    found = pump.filter_parts((low, admittance(low, *parts)), (high, admittance(high, *parts)))
    assert found == pytest.approx(parts, rel=1e-6)


def test_filter_parts_rejects_bad_input():
    y = admittance(1e4, 16e3, 36e-12, 1.5e-12)
    with pytest.raises(pump.MeasureError):
        pump.filter_parts((1e7, y), (1e4, y))
    with pytest.raises(pump.MeasureError):
        pump.filter_parts((1e4, -y), (1e7, -admittance(1e7, 16e3, 36e-12, 1.5e-12)))


def test_value_at_inside_and_outside():
    time, values = ramp()
    assert pump.value_at(time, values, 5e-6) == pytest.approx(1.0)
    with pytest.raises(pump.MeasureError):
        pump.value_at(time, values, 11e-6)


def pulse_train(height, width=1e-9, period=20e-9, cycles=4):
    time = numpy.linspace(0, cycles * period, cycles * 4000 + 1)
    return time, numpy.where(numpy.mod(time - 2e-9, period) < width, height, 0.0)


def test_charge_per_cycle_of_a_pulse_train():
    time, current = pulse_train(72e-6)
    assert pump.charge_per_cycle(time, current, 1e-9, 3, 20e-9) == pytest.approx(72e-15, rel=1e-3)


def test_charge_per_cycle_scales_and_keeps_sign():
    time, current = pulse_train(72e-6)
    single = pump.charge_per_cycle(time, current, 1e-9, 3, 20e-9)
    assert pump.charge_per_cycle(time, 2 * current, 1e-9, 3, 20e-9) == pytest.approx(2 * single)
    assert pump.charge_per_cycle(time, -current, 1e-9, 3, 20e-9) == pytest.approx(-single)
    wide_time, wide = pulse_train(72e-6, width=2e-9)
    assert pump.charge_per_cycle(wide_time, wide, 1e-9, 3, 20e-9) == pytest.approx(2 * single, rel=1e-3)


def test_charge_per_cycle_rejects_missing_input():
    time, current = pulse_train(72e-6)
    with pytest.raises(pump.MeasureError):
        pump.charge_per_cycle([], [], 0.0, 1, 20e-9)
    with pytest.raises(pump.MeasureError):
        pump.charge_per_cycle(time, current[:-1], 0.0, 1, 20e-9)
    with pytest.raises(pump.MeasureError):
        pump.charge_per_cycle(time, current, 1e-9, 4, 20e-9)
    with pytest.raises(pump.MeasureError):
        pump.charge_per_cycle(time, current, 1e-9, 0, 20e-9)


def test_incremental_current_of_two_pulse_trains():
    time, short = pulse_train(72e-6)
    _, long = pulse_train(72e-6, width=2e-9)
    short_charge = pump.charge_per_cycle(time, short + 30e-15 / 20e-9, 1e-9, 3, 20e-9)
    long_charge = pump.charge_per_cycle(time, long + 30e-15 / 20e-9, 1e-9, 3, 20e-9)
    gain = pump.incremental_current(short_charge, long_charge, 1e-9, 2e-9)
    assert gain == pytest.approx(72e-6, rel=5e-3)


def test_incremental_current_rejects_bad_widths():
    with pytest.raises(pump.MeasureError):
        pump.incremental_current(72e-15, 144e-15, 2e-9, 1e-9)
    with pytest.raises(pump.MeasureError):
        pump.incremental_current(72e-15, 144e-15, 0.0, 1e-9)
    with pytest.raises(pump.MeasureError):
        pump.incremental_current(math.nan, 144e-15, 1e-9, 2e-9)


@pytest.mark.parametrize("values, worst", [([0.2e-9, -3.4e-9, 1.0e-9], -3.4e-9), ([-1.0e-9, 3.4e-9, 0.2e-9], 3.4e-9)])
def test_signed_worst_keeps_sign_in_both_orders(values, worst):
    assert pump.signed_worst(values) == worst
    assert pump.signed_worst(values[::-1]) == worst


def test_signed_worst_refuses_missing_values():
    with pytest.raises(pump.MeasureError):
        pump.signed_worst([])
    with pytest.raises(pump.MeasureError):
        pump.signed_worst([1e-9, math.nan])


def test_dump_error_reads_the_node_against_vctrl():
    time = numpy.linspace(0, 40e-9, 401)
    vdump = 0.45 + 0.02 * numpy.exp(-time / 5e-9)
    expected = 0.02 * math.exp(-19.5 / 5)
    assert pump.dump_error(time, vdump, 0.45, 19.5e-9) == pytest.approx(expected, rel=1e-3)
    assert pump.dump_error(time, 0.9 - (vdump - 0.45), 0.9, 19.5e-9) == pytest.approx(-expected, rel=1e-3)


def test_dump_error_refuses_a_missing_or_garbled_node():
    time = numpy.linspace(0, 40e-9, 401)
    with pytest.raises(pump.MeasureError):
        pump.dump_error(time, numpy.full(401, 0.9), 0.9, 41e-9)
    with pytest.raises(pump.MeasureError):
        pump.dump_error(time, numpy.full(400, 0.9), 0.9, 19.5e-9)
    with pytest.raises(pump.MeasureError):
        pump.dump_error(time, numpy.where(time > 1e-8, math.nan, 0.9), 0.9, 19.5e-9)
    with pytest.raises(pump.MeasureError):
        pump.dump_error([], [], 0.9, 0.0)


@pytest.mark.parametrize("values, worst", [([60.0, 80.0, 108.0], -16.6667), ([66.0, 90.0, 117.0], 25.0)])
def test_relative_error_worst_in_both_orders(values, worst):
    nominals = [72.0, 72.0, 108.0]
    assert pump.relative_error_worst(values, nominals) == pytest.approx(worst, rel=1e-4)
    assert pump.relative_error_worst(values[::-1], nominals[::-1]) == pytest.approx(worst, rel=1e-4)


def test_relative_error_is_against_each_own_nominal():
    # 108 uA is exact at code 3 and 50% high at code 0
    assert pump.relative_error_worst([108.0], [108.0]) == pytest.approx(0.0)
    assert pump.relative_error_worst([81.0], [54.0]) == pytest.approx(50.0)


def test_relative_error_refuses_bad_input():
    with pytest.raises(pump.MeasureError):
        pump.relative_error_worst([72.0, 70.0], [72.0])
    with pytest.raises(pump.MeasureError):
        pump.relative_error_worst([72.0], [0.0])
    with pytest.raises(pump.MeasureError):
        pump.relative_error_worst([math.nan], [72.0])


@pytest.mark.parametrize("vds, vdsat, index, margin", [([0.5, 0.2, 0.4], [0.2, 0.25, 0.1], 1, -0.05),
                                                       ([0.4, 0.2, 0.5], [0.1, 0.25, 0.2], 1, -0.05),
                                                       ([0.6, 0.9], [0.3, 0.2], 0, 0.3),
                                                       ([0.9, 0.6], [0.2, 0.3], 1, 0.3)])
def test_saturation_margin_picks_the_least_in_both_orders(vds, vdsat, index, margin):
    assert pump.saturation_margin(vds, vdsat) == (index, pytest.approx(margin))


def test_saturation_margin_refuses_missing_or_garbled_values():
    with pytest.raises(pump.MeasureError):
        pump.saturation_margin([], [])
    with pytest.raises(pump.MeasureError):
        pump.saturation_margin([0.5, 0.4], [0.2])
    with pytest.raises(pump.MeasureError):
        pump.saturation_margin([0.5, math.nan], [0.2, 0.2])
    with pytest.raises(pump.MeasureError):
        pump.saturation_margin([0.5], [-0.2])


def seeds_with(values):
    return {seed: {"aligned_fc_worst": value} for seed, value in enumerate(values, start=1)}


@pytest.mark.parametrize("values, seed, worst", [([0.4, -2.5, 1.8], 2, -2.5), ([-1.8, 2.5, 0.4], 2, 2.5)])
def test_worst_over_seeds_in_both_orders(values, seed, worst):
    assert pump.worst_over_seeds(seeds_with(values), [1, 2, 3], "aligned_fc_worst") == (seed, worst)
    reversed_seed = 4 - seed
    assert pump.worst_over_seeds(seeds_with(values[::-1]), [1, 2, 3], "aligned_fc_worst") == (reversed_seed, worst)


def test_worst_over_seeds_fails_on_a_missing_or_garbled_seed():
    results = seeds_with([0.4, -2.5, 1.8])
    with pytest.raises(pump.MeasureError):
        pump.worst_over_seeds(results, [1, 2, 3, 4], "aligned_fc_worst")
    with pytest.raises(pump.MeasureError):
        pump.worst_over_seeds(results, [1, 2, 3], "offset_ps_worst")
    results[2] = {"aligned_fc_worst": math.nan}
    with pytest.raises(pump.MeasureError):
        pump.worst_over_seeds(results, [1, 2, 3], "aligned_fc_worst")


def test_three_sigma_known_answer():
    spread = 3 * math.sqrt(4 / 3)
    assert pump.three_sigma([1.0, -1.0, 1.0, -1.0]) == pytest.approx(spread)
    assert pump.three_sigma([-2.0, 0.0, -2.0, 0.0]) == pytest.approx(1 + spread)
    with pytest.raises(pump.MeasureError):
        pump.three_sigma([1.0])
    with pytest.raises(pump.MeasureError):
        pump.three_sigma([1.0, math.inf])


def test_current_mismatch_known_answer_and_sign():
    assert pump.current_mismatch([73e-6], [71e-6]) == pytest.approx(200 * 2 / 144)
    assert pump.current_mismatch([71e-6], [73e-6]) == pytest.approx(-200 * 2 / 144)


@pytest.mark.parametrize("up, down, worst", [([72, 70], [70, 73], -200 * 3 / 143), ([70, 73], [72, 70], 200 * 3 / 143)])
def test_current_mismatch_worst_in_both_orders(up, down, worst):
    assert pump.current_mismatch(up, down) == pytest.approx(worst)
    assert pump.current_mismatch(up[::-1], down[::-1]) == pytest.approx(worst)


def test_current_mismatch_refuses_bad_currents():
    with pytest.raises(pump.MeasureError):
        pump.current_mismatch([72e-6, 71e-6], [70e-6])
    with pytest.raises(pump.MeasureError):
        pump.current_mismatch([72e-6], [-70e-6])
    with pytest.raises(pump.MeasureError):
        pump.current_mismatch([], [])


def test_mean_current_of_a_step():
    time = numpy.linspace(0, 100e-9, 1001)
    current = numpy.where(time < 50e-9, 10e-6, 70e-6)
    assert pump.mean_current(time, current, 60e-9, 100e-9) == pytest.approx(70e-6)
    assert pump.mean_current(time, current, 40e-9, 60e-9) == pytest.approx(40e-6, rel=1e-2)


def clock_pair(delay):
    time = numpy.linspace(0, 60e-9, 60001)
    phase = numpy.mod(time - 2e-9, 20e-9)
    ref = numpy.clip(phase / 100e-12, 0, 1) * (phase < 10e-9)
    fb = numpy.interp(time - delay, time, ref, left=0.0)
    return time, 1.8 * ref, 1.8 * fb


@pytest.mark.parametrize("delay", (5e-12, 12e-12))
def test_input_skew_of_delayed_clocks(delay):
    time, ref, fb = clock_pair(delay)
    assert pump.input_skew(time, ref, fb, 0.9, 1e-9) == pytest.approx(delay, rel=2e-2)
    assert pump.input_skew(time, fb, ref, 0.9, 1e-9) == pytest.approx(-delay, rel=2e-2)


def test_input_skew_fails_on_a_missing_edge():
    time, ref, fb = clock_pair(5e-12)
    fb[time > 30e-9] = 0.0
    with pytest.raises(pump.MeasureError):
        pump.input_skew(time, ref, fb, 0.9, 1e-9)
