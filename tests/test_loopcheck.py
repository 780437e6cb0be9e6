"""Figures of the loop bench: feedback count, divide ratio, correction sign and the model gap."""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loopcheck  # noqa: E402

T = 20e-9
REF = 10e-9 + T * numpy.arange(14)


# feedback edges per reference cycle

def test_one_feedback_edge_a_cycle_in_lock():
    feedback = REF + 0.4e-9
    counts = loopcheck.edges_per_cycle(REF, feedback, 15e-9, 10)
    assert counts.tolist() == [1] * 10
    assert loopcheck.edges_per_cycle(REF, feedback, 15e-9, 12).tolist() == [1] * 12


def test_a_missing_and_a_double_edge_are_counted_where_they_fall():
    feedback = list(REF + 0.4e-9)
    del feedback[4]
    feedback.insert(6, REF[6] + 9e-9)
    counts = loopcheck.edges_per_cycle(REF, numpy.array(feedback), 15e-9, 10)
    assert counts[3] == 0 and counts[5] == 2
    assert numpy.count_nonzero(counts != 1) == 2


def test_a_lagging_edge_past_half_a_period_belongs_to_the_next_cycle():
    feedback = REF + 0.4e-9
    feedback[5] = REF[5] + 10.5e-9
    counts = loopcheck.edges_per_cycle(REF, feedback, 15e-9, 10)
    assert counts[4] == 0 and counts[5] == 2


def test_counting_starts_at_the_first_reference_edge_after_start():
    feedback = REF + 0.4e-9
    feedback = numpy.delete(feedback, 2)
    assert loopcheck.edges_per_cycle(REF, feedback, 25e-9, 3).tolist() == [1, 0, 1]
    assert loopcheck.edges_per_cycle(REF, feedback, 55e-9, 3).tolist() == [1, 1, 1]


@pytest.mark.parametrize("start, cycles", [(15e-9, 13), (5e-9, 3), (15e-9, 0), (15e-9, 2.5)])
def test_a_count_outside_the_record_fails(start, cycles):
    with pytest.raises(ValueError):
        loopcheck.edges_per_cycle(REF, REF + 0.4e-9, start, cycles)


@pytest.mark.parametrize("ref, fb", [(None, REF), (REF[::-1], REF), (numpy.append(REF, numpy.nan), REF),
                                     (REF, REF[::-1])])
def test_garbled_edges_fail_the_count(ref, fb):
    with pytest.raises(ValueError):
        loopcheck.edges_per_cycle(ref, fb, 15e-9, 5)


# divide ratio

CLOCK = 0.3e-9 + 1e-9 * numpy.arange(300)


def test_twenty_clock_edges_per_feedback_cycle():
    feedback = 5.6e-9 + T * numpy.arange(12)
    assert loopcheck.divide_ratios(feedback, CLOCK).tolist() == [20] * 11


def test_a_ratio_off_by_one_or_a_factor_of_two_shows():
    feedback = 5.6e-9 + T * numpy.arange(12)
    feedback[6:] -= 1e-9
    ratios = loopcheck.divide_ratios(feedback, CLOCK)
    assert ratios[5] == 19 and numpy.count_nonzero(ratios != 20) == 1
    assert loopcheck.divide_ratios(5.6e-9 + 2 * T * numpy.arange(6), CLOCK).tolist() == [40] * 5


@pytest.mark.parametrize("feedback", [numpy.array([5.6e-9]), numpy.array([0.1e-9, 20.1e-9]),
                                      numpy.array([280e-9, 300e-9]), numpy.array([25e-9, 5e-9])])
def test_a_ratio_that_cannot_be_read_fails(feedback):
    with pytest.raises(ValueError):
        loopcheck.divide_ratios(feedback, CLOCK)


# vctrl samples and the correction's sign

def test_samples_come_guard_before_each_edge():
    time = numpy.linspace(0, 100e-9, 1001)
    ramp = 1e7 * time
    samples = loopcheck.samples_before(time, ramp, numpy.array([30e-9, 50e-9]), 2e-9)
    assert samples == pytest.approx([0.28, 0.48], abs=1e-12)


@pytest.mark.parametrize("edges, guard", [(numpy.array([1e-9]), 2e-9), (numpy.array([30e-9]), 0.0),
                                          (numpy.array([130e-9]), 2e-9)])
def test_a_sample_outside_the_record_fails(edges, guard):
    time = numpy.linspace(0, 100e-9, 11)
    with pytest.raises(ValueError):
        loopcheck.samples_before(time, time, edges, guard)


@pytest.mark.parametrize("samples, offset, sign", [([0.85, 0.851, 0.853], 0.5e-9, 1), ([0.85, 0.849], 0.5e-9, -1),
                                                   ([0.85, 0.849], -0.5e-9, 1), ([0.85, 0.852], -0.5e-9, -1),
                                                   ([0.85, 0.85], 0.5e-9, 0)])
def test_correction_sign_follows_the_offset(samples, offset, sign):
    assert loopcheck.correction_sign(samples, offset) == sign


def test_the_move_is_last_less_first():
    # a proportional kick up in between does not count, only where vctrl ends
    assert loopcheck.correction_sign([0.85, 0.9, 0.849], 0.5e-9) == -1


@pytest.mark.parametrize("samples, offset", [([0.85], 0.5e-9), ([0.85, 0.86], 0.0), ([0.85, numpy.nan], 0.5e-9),
                                             (None, 0.5e-9), ([0.85, 0.86], numpy.nan)])
def test_a_sign_that_cannot_be_read_fails(samples, offset):
    with pytest.raises(ValueError):
        loopcheck.correction_sign(samples, offset)


# errors per cycle and the gap to the model

def test_cycle_errors_keep_every_reference_edge():
    ref = REF[:8]
    errors = loopcheck.cycle_errors(ref, ref - 2e-9 + 0.1e-9 * numpy.arange(8), 8)
    assert errors == pytest.approx(-2e-9 + 0.1e-9 * numpy.arange(8), abs=1e-15)


def test_cycle_errors_refuse_a_short_record():
    with pytest.raises(ValueError):
        loopcheck.cycle_errors(REF[:8], REF[:8] + 0.1e-9, 9)
    with pytest.raises(ValueError):
        loopcheck.cycle_errors(REF[:8], REF[2:8] + 0.1e-9, 8)


STEP = 2e-9
MEASURED = numpy.array([0.0, 0.0, 0.0, 0.0, -2.0, -1.8, -1.5, -1.2, -0.9, -0.6, -0.3, 0.0]) * 1e-9


def test_gap_is_the_largest_difference_as_a_share_of_the_step():
    model = MEASURED.copy()
    model[7] += 0.3e-9
    assert loopcheck.trajectory_gap(MEASURED, model, 4, STEP) == pytest.approx((15.0, 7))


@pytest.mark.parametrize("first, second", [(0.3e-9, -0.1e-9), (-0.1e-9, 0.3e-9), (-0.3e-9, 0.1e-9)])
def test_gap_picks_the_larger_of_two_in_either_order(first, second):
    model = MEASURED.copy()
    model[6] += first
    model[9] += second
    percent, cycle = loopcheck.trajectory_gap(MEASURED, model, 4, STEP)
    assert percent == pytest.approx(15.0)
    assert cycle == (6 if abs(first) > abs(second) else 9)
    assert loopcheck.trajectory_gap(model, MEASURED, 4, STEP) == pytest.approx((percent, cycle))


def test_gap_catches_a_factor_of_two_and_a_swapped_sign():
    assert loopcheck.trajectory_gap(MEASURED, 2 * MEASURED, 4, STEP)[0] == pytest.approx(100.0)
    assert loopcheck.trajectory_gap(MEASURED, -MEASURED, 4, STEP)[0] == pytest.approx(200.0)
    assert loopcheck.trajectory_gap(MEASURED, MEASURED, 4, -STEP)[0] == 0.0


def test_gap_before_the_step_does_not_count():
    model = MEASURED.copy()
    model[2] += 1e-9
    assert loopcheck.trajectory_gap(MEASURED, model, 4, STEP) == (0.0, 4)
    assert loopcheck.trajectory_gap(MEASURED, model, 2, STEP)[0] == pytest.approx(50.0)


@pytest.mark.parametrize("measured, model, index, step", [
    (MEASURED, MEASURED[:-1], 4, STEP), (MEASURED, numpy.where(MEASURED == 0, numpy.nan, MEASURED), 4, STEP),
    (MEASURED, MEASURED, 12, STEP), (MEASURED, MEASURED, -1, STEP), (MEASURED, MEASURED, 4.5, STEP),
    (MEASURED, MEASURED, 4, 0.0), (None, MEASURED, 4, STEP), (MEASURED, MEASURED, 4, numpy.inf)])
def test_a_gap_that_cannot_be_read_fails(measured, model, index, step):
    with pytest.raises(ValueError):
        loopcheck.trajectory_gap(measured, model, index, step)


# oscillator frequency over whole divider periods

def clock_trace(periods):
    edges = numpy.concatenate(([0.0], numpy.cumsum(periods)))
    time = numpy.sort(numpy.concatenate((edges + 0.05e-9, edges + 0.15e-9, edges + 0.55e-9, edges + 0.65e-9)))
    volts = numpy.tile([0.0, 1.8, 1.8, 0.0], edges.size)
    return time, volts


def test_frequency_over_whole_divider_periods_ignores_the_reload():
    # one ring cycle in twenty is 30 ps long, as the divider's reload makes it
    periods = numpy.full(64, 1.0e-9)
    periods[7::20] += 30e-12
    time, volts = clock_trace(periods)
    found = loopcheck.clock_frequency(time, volts, 0.9, 4, 20)
    assert found == pytest.approx(20 / (20e-9 + 30e-12), rel=1e-12)
    part = loopcheck.clock_frequency(time, volts, 0.9, 4, 16)
    assert abs(part / found - 1) > 3e-4


def test_frequency_catches_a_factor_of_two():
    time, volts = clock_trace(numpy.full(40, 2.0e-9))
    assert loopcheck.clock_frequency(time, volts, 0.9, 4, 20) == pytest.approx(0.5e9, rel=1e-12)


@pytest.mark.parametrize("skip, cycles", [(4, 40), (-1, 20), (4, 0), (4, 2.5)])
def test_a_short_or_garbled_count_fails(skip, cycles):
    time, volts = clock_trace(numpy.full(40, 1.0e-9))
    with pytest.raises(ValueError):
        loopcheck.clock_frequency(time, volts, 0.9, skip, cycles)
    with pytest.raises(ValueError):
        loopcheck.clock_frequency(time[::-1], volts, 0.9, 4, 20)


# the locked figure

COUNTS = numpy.ones(10, dtype=int)
RATIOS = numpy.full(10, 20)


def test_two_runs_that_hold_give_lock():
    assert loopcheck.two_run_lock(1, COUNTS, RATIOS, 20, 10, 1) == 1


@pytest.mark.parametrize("settling, counts, ratios, sign", [
    (0, COUNTS, RATIOS, 1),
    (1, numpy.r_[COUNTS[:-1], 2], RATIOS, 1),
    (1, numpy.r_[0, COUNTS[1:]], RATIOS, 1),
    (1, COUNTS, numpy.full(10, 40), 1),
    (1, COUNTS, numpy.full(10, 10), 1),
    (1, COUNTS, numpy.r_[RATIOS[:-1], 21], 1),
    (1, COUNTS, RATIOS[:9], 1),
    (1, COUNTS, RATIOS, -1),
    (1, COUNTS, RATIOS, 0)])
def test_any_one_miss_clears_lock(settling, counts, ratios, sign):
    assert loopcheck.two_run_lock(settling, counts, ratios, 20, 10, sign) == 0


@pytest.mark.parametrize("settling, counts, ratios, sign", [
    (None, COUNTS, RATIOS, 1), (2, COUNTS, RATIOS, 1), (1, None, RATIOS, 1), (1, COUNTS, None, 1),
    (1, COUNTS[:5], RATIOS, 1), (1, numpy.r_[COUNTS[:-1], numpy.nan], RATIOS, 1), (1, COUNTS, [], 1),
    (1, COUNTS, RATIOS, 2)])
def test_a_lock_that_cannot_be_read_fails(settling, counts, ratios, sign):
    with pytest.raises(ValueError):
        loopcheck.two_run_lock(settling, counts, ratios, 20, 10, sign)


# lock point from the oscillator points

LOCK_VCTRL = numpy.array([0.7, 0.8, 0.9, 1.0, 1.1])


def band_law(vctrl, gain=0.15, curvature=0.05):
    offset = numpy.asarray(vctrl) - 0.9
    return 960e6 * (1 + offset * (gain + curvature * offset))


def test_lock_point_solves_the_band_law():
    expected = 0.9 + (-0.15 + numpy.sqrt(0.15 ** 2 + 4 * 0.05 * (975e6 / 960e6 - 1))) / (2 * 0.05)
    assert loopcheck.lock_point(LOCK_VCTRL, band_law(LOCK_VCTRL), 975e6) == pytest.approx(expected, abs=1e-6)


def test_lock_point_catches_a_factor_of_two_in_gain():
    single = loopcheck.lock_point(LOCK_VCTRL, band_law(LOCK_VCTRL, curvature=0), 975e6) - 0.9
    double = loopcheck.lock_point(LOCK_VCTRL, band_law(LOCK_VCTRL, gain=0.3, curvature=0), 975e6) - 0.9
    assert single == pytest.approx(2 * double, rel=1e-6)


def test_lock_point_below_vmid_for_a_lower_target():
    assert loopcheck.lock_point(LOCK_VCTRL, band_law(LOCK_VCTRL), 940e6) < 0.9 < \
        loopcheck.lock_point(LOCK_VCTRL, band_law(LOCK_VCTRL), 980e6)


def test_lock_point_ignores_the_order_of_the_points():
    order = [3, 0, 4, 1, 2]
    assert loopcheck.lock_point(LOCK_VCTRL[order], band_law(LOCK_VCTRL)[order], 975e6) == \
        pytest.approx(loopcheck.lock_point(LOCK_VCTRL, band_law(LOCK_VCTRL), 975e6))


@pytest.mark.parametrize("vctrl, frequency, target", [
    (LOCK_VCTRL, band_law(LOCK_VCTRL), 1.1e9),
    (LOCK_VCTRL, band_law(LOCK_VCTRL), 0.8e9),
    (LOCK_VCTRL, band_law(LOCK_VCTRL)[::-1], 975e6),
    (LOCK_VCTRL[:2], band_law(LOCK_VCTRL[:2]), 960e6),
    (LOCK_VCTRL, band_law(LOCK_VCTRL)[:4], 975e6),
    (LOCK_VCTRL, numpy.r_[band_law(LOCK_VCTRL)[:4], numpy.nan], 975e6),
    (LOCK_VCTRL, band_law(LOCK_VCTRL) * numpy.array([1, 1, 1.01, 1, 1]), 975e6),
    (None, band_law(LOCK_VCTRL), 975e6)])
def test_a_lock_point_that_cannot_be_read_fails(vctrl, frequency, target):
    with pytest.raises(ValueError):
        loopcheck.lock_point(vctrl, frequency, target)


def test_lock_point_follows_the_local_curve():
    # band 25 at ss_hot (loop bench, schematic): 4e-4 off one quadratic over 0.4 V
    vctrl = [0.6489, 0.7489, 0.8489, 0.9489, 1.0489]
    frequency = [971.1526e6, 983.9304e6, 995.3092e6, 1006.8476e6, 1018.4611e6]
    point = loopcheck.lock_point(vctrl, frequency, 1e9)
    assert 0.8489 + 0.1 * (1e9 - 995.3092e6) / (1006.8476e6 - 995.3092e6) == pytest.approx(point, abs=2e-3)
    local = numpy.polynomial.Polynomial.fit(vctrl[1:4], frequency[1:4], 2)
    assert local(point) == pytest.approx(1e9, rel=1e-9)
