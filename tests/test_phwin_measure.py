"""Known-answer tests of the phase-window threshold measurement."""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks_phwin as phwin  # noqa: E402

VDD = 1.8
MAGNITUDES = numpy.round(numpy.arange(0.5e-9, 2.55e-9, 0.1e-9), 13)


def flags(magnitudes, threshold, high_above):
    return numpy.where((magnitudes > threshold) == high_above, 1, 0)


@pytest.mark.parametrize("high_above", (True, False))
@pytest.mark.parametrize("threshold", (0.75e-9, 1.55e-9))
def test_step_threshold_known_answer(threshold, high_above):
    value, resolution = phwin.step_threshold(MAGNITUDES, flags(MAGNITUDES, threshold, high_above), high_above)
    assert value == pytest.approx(threshold, abs=1e-12)
    assert resolution == pytest.approx(0.05e-9, abs=1e-12)


def test_step_threshold_ignores_order():
    order = phwin.scrambled(list(range(MAGNITUDES.size)))
    shuffled = MAGNITUDES[order]
    value, _ = phwin.step_threshold(shuffled, flags(shuffled, 1.25e-9, False), False)
    assert value == pytest.approx(1.25e-9, abs=1e-12)


def test_step_threshold_refuses_the_wrong_sense():
    # an inverted flag would read as a sensible threshold if the sense were not checked
    with pytest.raises(phwin.MeasureError):
        phwin.step_threshold(MAGNITUDES, flags(MAGNITUDES, 1.5e-9, True), False)


def test_step_threshold_refuses_bad_sweeps():
    bits = flags(MAGNITUDES, 1.5e-9, True)
    twice = bits.copy()
    twice[2] = 1
    with pytest.raises(phwin.MeasureError):
        phwin.step_threshold(MAGNITUDES, twice, True)
    with pytest.raises(phwin.MeasureError):
        phwin.step_threshold(MAGNITUDES, numpy.zeros_like(bits), True)
    with pytest.raises(phwin.MeasureError):
        phwin.step_threshold(MAGNITUDES, bits[:-1], True)
    with pytest.raises(phwin.MeasureError):
        phwin.step_threshold(numpy.where(MAGNITUDES > 2e-9, numpy.nan, MAGNITUDES), bits, True)
    with pytest.raises(phwin.MeasureError):
        phwin.step_threshold(MAGNITUDES, numpy.where(bits, 2, 0), True)
    with pytest.raises(phwin.MeasureError):
        phwin.step_threshold([1e-9, 1e-9], [0, 1], True)


@pytest.mark.parametrize("values, worst", [([1.2e-9, 1.9e-9], 26.667), ([1.9e-9, 1.2e-9], 26.667),
                                           ([1.0e-9, 1.6e-9], -33.333), ([1.6e-9, 1.0e-9], -33.333)])
def test_worst_deviation_in_both_orders(values, worst):
    assert phwin.worst_deviation_pct(values, 1.5e-9) == pytest.approx(worst, abs=1e-3)


def test_worst_deviation_refuses_missing_values():
    with pytest.raises(phwin.MeasureError):
        phwin.worst_deviation_pct([], 1.5e-9)
    with pytest.raises(phwin.MeasureError):
        phwin.worst_deviation_pct([numpy.nan, 1e-9], 1.5e-9)
    with pytest.raises(phwin.MeasureError):
        phwin.worst_deviation_pct([1e-9], 0.0)


def test_logic_levels_of_a_ramp():
    time = numpy.linspace(0, 10e-9, 1001)
    volts = VDD * time / 10e-9
    assert list(phwin.logic_levels(time, volts, [1e-9, 9e-9], VDD)) == [0, 1]
    with pytest.raises(phwin.MeasureError):
        phwin.logic_levels(time, volts, [5e-9], VDD)
    with pytest.raises(phwin.MeasureError):
        phwin.logic_levels(time, volts, [11e-9], VDD)
    with pytest.raises(phwin.MeasureError):
        phwin.logic_levels(time, volts, [], VDD)


def test_plan_covers_both_signs_of_every_magnitude():
    plan = phwin.comparison_plan()
    errors = numpy.array([error for error in plan if error is not None])
    assert errors.size == 2 * sum(magnitudes.size for magnitudes in phwin.SWEEPS.values())
    for magnitudes in phwin.SWEEPS.values():
        for sign in (1, -1):
            for magnitude in magnitudes:
                assert numpy.count_nonzero(numpy.isclose(errors, sign * magnitude, atol=1e-13)) == 1
    reference, feedback = phwin.edge_times(plan)
    assert numpy.allclose(feedback - reference, errors, atol=1e-15)
    assert numpy.all(numpy.diff(reference) >= phwin.PERIOD - 1e-15)


def clock(rises, time, high=5e-9, edge=50e-12):
    volts = numpy.zeros_like(time)
    for rise in rises:
        up = numpy.clip((time - rise + edge / 2) / edge, 0, 1)
        down = numpy.clip((time - rise - high) / edge, 0, 1)
        volts += VDD * (up - down)
    return volts


def synthetic(inner, outer):
    """A record whose flags switch at the given thresholds, as {sign: seconds} per flag."""
    reference, feedback = phwin.edge_times(phwin.comparison_plan())
    stop = reference[-1] + 2 * phwin.PERIOD
    time = numpy.arange(0, stop, 10e-12)
    data = {"time": time, "v(ref_clk)": clock(reference, time), "v(fb_clk)": clock(feedback, time)}
    for name, thresholds, high_above in (("ph_in", inner, False), ("ph_out", outer, True)):
        volts = numpy.zeros_like(time)
        for ref, fb in zip(reference, feedback):
            error = fb - ref
            flag = (abs(error) > thresholds[numpy.sign(error)]) == high_above
            volts[time > max(ref, fb) + 0.5e-9] = VDD * flag
        data[f"v({name})"] = volts
    return data


def test_thresholds_keep_each_sign_apart():
    data = synthetic({1: 1.33e-9, -1: 1.77e-9}, {1: 5.1e-9, -1: 7.1e-9})
    found = phwin.thresholds(data, VDD)
    assert found[("ph_in", "ref_leads")][0] == pytest.approx(1.35e-9, abs=1e-12)
    assert found[("ph_in", "ref_lags")][0] == pytest.approx(1.75e-9, abs=1e-12)
    assert found[("ph_out", "ref_leads")][0] == pytest.approx(5.125e-9, abs=1e-12)
    assert found[("ph_out", "ref_lags")][0] == pytest.approx(7.125e-9, abs=1e-12)


def test_comparisons_refuse_a_missing_edge():
    data = synthetic({1: 1.5e-9, -1: 1.5e-9}, {1: 6e-9, -1: 6e-9})
    data["v(fb_clk)"] = numpy.where(data["time"] < 30e-9, 0.0, data["v(fb_clk)"])
    with pytest.raises(phwin.MeasureError):
        phwin.comparisons(data, VDD)
