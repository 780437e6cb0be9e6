"""Known-answer tests of the loop measurements."""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loopmeasure  # noqa: E402
import measure  # noqa: E402

F_REF = 50e6
F_OUT = 500e6
PERIOD = 1 / F_REF


def uneven_grid(stop, step, seed=1):
    rng = numpy.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(stop / step) + 10)
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return time[time <= stop]


def trapezoid(edges, ramp, stop):
    """Clock from alternating rise and fall edge times, each a linear ramp of `ramp` seconds."""
    time, volts = [0.0], [0.0]
    for index, edge in enumerate(edges):
        low, high = (0.0, 1.8) if index % 2 == 0 else (1.8, 0.0)
        time += [edge - ramp / 2, edge + ramp / 2]
        volts += [low, high]
    time.append(stop)
    volts.append(volts[-1])
    return numpy.array(time), numpy.array(volts)


def modulated_edges(beta, stop):
    """Half-cycle instants of a 500 MHz clock phase-modulated at 50 MHz with index beta (rad)."""
    count = int(stop * F_OUT * 2) - 1
    edges = (numpy.arange(count) + 1) / (2 * F_OUT)
    for _ in range(20):
        phase = F_OUT * edges + beta / (2 * numpy.pi) * numpy.sin(2 * numpy.pi * F_REF * edges)
        slope = F_OUT + beta * F_REF * numpy.cos(2 * numpy.pi * F_REF * edges)
        edges -= (phase - (numpy.arange(count) + 1) / 2) / slope
    return edges


# crossings

def test_crossings_of_a_triangle():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = numpy.array([0.0, 2.0, 0.0, 4.0, 0.0])
    assert measure.crossings(time, volts, 1.0, "rise") == pytest.approx([0.5, 2.25])
    assert measure.crossings(time, volts, 1.0, "fall") == pytest.approx([1.5, 3.75])


def test_crossings_of_a_sine_on_an_uneven_grid():
    time = uneven_grid(195e-9, 50e-12)
    volts = 0.9 + 0.9 * numpy.sin(2 * numpy.pi * F_REF * time)
    rises = measure.crossings(time, volts, 0.9, "rise")
    falls = measure.crossings(time, volts, 0.9, "fall")
    assert rises == pytest.approx(numpy.arange(1, 10) * PERIOD, abs=1e-12)
    assert falls == pytest.approx((numpy.arange(10) + 0.5) * PERIOD, abs=1e-12)


@pytest.mark.parametrize("time, volts, edge", [
    (None, [0.0, 1.0], "rise"),
    ([0.0, 1.0], None, "rise"),
    ([], [], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0, 1.0], [0.0, 1.0, 0.0], "fall"),
    ([0.0, 1.0, 2.0], [0.0, numpy.nan, 0.0], "rise"),
    ([0.0, numpy.nan, 2.0], [0.0, 2.0, 0.0], "rise"),
    ([0.0, 2.0, 1.0], [0.0, 2.0, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 2.0, 0.0], "up"),
    ([0.0, 1.0, 2.0], [0.0, 2.0, 0.0], "Rise"),
])
def test_crossings_rejects_bad_input(time, volts, edge):
    with pytest.raises(ValueError):
        measure.crossings(time, volts, 1.0, edge)


# frequency

def test_frequency_of_a_clock():
    time = uneven_grid(400e-9, 50e-12)
    volts = 0.9 + 0.9 * numpy.sin(2 * numpy.pi * F_REF * time)
    assert measure.frequency(time, volts, 0.9) == pytest.approx(F_REF, rel=1e-4)


def test_frequency_skips_the_start():
    edges = numpy.concatenate((numpy.arange(0, 2) * 40e-9 + 10e-9, 90e-9 + numpy.arange(20) * 10e-9))
    time, volts = trapezoid(edges, 100e-12, 400e-9)
    rises = measure.crossings(time, volts, 0.9, "rise")
    assert measure.frequency(time, volts, 0.9, skip=2) == pytest.approx(1 / (2 * 10e-9), rel=1e-9)
    assert measure.frequency(time, volts, 0.9, skip=0) == pytest.approx((rises.size - 1) / (rises[-1] - rises[0]))


def test_frequency_needs_two_edges():
    time, volts = trapezoid([10e-9, 20e-9, 30e-9], 100e-12, 50e-9)
    with pytest.raises(ValueError):
        measure.frequency(time, volts, 0.9, skip=1)


# phase errors and slips

def test_phase_error_sign_follows_the_feedback():
    ref = numpy.arange(10) * PERIOD
    times, late = measure.phase_errors(ref, ref + 1e-9)
    assert times == pytest.approx(ref)
    assert late == pytest.approx(numpy.full(10, 1e-9))
    _, early = measure.phase_errors(ref, ref - 3e-9)
    assert early == pytest.approx(numpy.full(10, -3e-9))


def test_phase_error_takes_the_nearest_feedback_edge():
    ref = numpy.array([0.0, 20e-9, 40e-9])
    _, errors = measure.phase_errors(ref, numpy.array([-3e-9, 5e-9, 20e-9, 40e-9]))
    assert errors == pytest.approx([-3e-9, 0.0, 0.0])
    _, errors = measure.phase_errors(ref, numpy.array([-5e-9, 3e-9, 20e-9, 40e-9]))
    assert errors == pytest.approx([3e-9, 0.0, 0.0])


def test_phase_error_keeps_only_overlapping_cycles():
    ref = numpy.arange(10) * PERIOD
    fb = ref[3:7] + 1e-9
    times, errors = measure.phase_errors(ref, fb)
    assert times == pytest.approx(ref[3:7])
    assert errors == pytest.approx(numpy.full(4, 1e-9))


@pytest.mark.parametrize("ref, fb", [
    (None, [0.0, 1.0]),
    ([0.0, 1.0, 2.0], None),
    ([0.0, 1.0, 2.0], []),
    ([0.0, numpy.nan, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0]),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [10.0, 11.0]),
])
def test_phase_error_rejects_bad_input(ref, fb):
    with pytest.raises(ValueError):
        measure.phase_errors(ref, fb)


def test_cycle_slips_counts_missing_and_extra_edges():
    ref = numpy.arange(12) * PERIOD
    assert measure.cycle_slips(ref, ref + 0.5e-9) == 0
    assert measure.cycle_slips(ref, numpy.delete(ref, 5)) == 1
    assert measure.cycle_slips(ref, numpy.sort(numpy.append(ref, ref[5] + 5e-9))) == 1
    both = numpy.sort(numpy.append(numpy.delete(ref, 3), ref[8] + 5e-9))
    assert measure.cycle_slips(ref, both) == 2
    assert measure.cycle_slips(ref, both, after=ref[6]) == 1
    assert measure.cycle_slips(ref, numpy.sort(numpy.append(ref, ref[5] - 6e-9))) == 1


def test_cycle_slips_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.cycle_slips([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(ValueError):
        measure.cycle_slips([0.0, 1.0, numpy.nan], [0.0])


# lock

def test_locked_inside_the_window():
    errors = numpy.full(30, 40e-12)
    assert measure.locked(errors, slips=0) == 1
    assert measure.locked(-errors, slips=0) == 1


@pytest.mark.parametrize("position", [-1, -20, -10])
def test_locked_fails_on_any_late_error(position):
    errors = numpy.full(30, 40e-12)
    errors[position] = 150e-12
    assert measure.locked(errors, slips=0) == 0
    errors[position] = -150e-12
    assert measure.locked(errors, slips=0) == 0


def test_locked_ignores_errors_before_the_last_cycles():
    errors = numpy.full(30, 40e-12)
    errors[-21] = 2e-9
    assert measure.locked(errors, cycles=20, slips=0) == 1
    assert measure.locked(errors, cycles=21, slips=0) == 0


def test_locked_needs_no_slip():
    assert measure.locked(numpy.zeros(30), slips=1) == 0


def test_locked_window_is_the_threshold():
    errors = numpy.full(20, 60e-12)
    assert measure.locked(errors, window=100e-12, slips=0) == 1
    assert measure.locked(errors, window=50e-12, slips=0) == 0


@pytest.mark.parametrize("errors, slips", [
    (numpy.zeros(19), 0),
    (None, 0),
    (numpy.array([0.0] * 19 + [numpy.nan]), 0),
    (numpy.zeros(30), -1),
    (numpy.zeros(30), 0.5),
    (numpy.zeros(30), None),
])
def test_locked_rejects_bad_input(errors, slips):
    with pytest.raises(ValueError):
        measure.locked(errors, slips=slips)


def test_locked_slips_must_be_given():
    with pytest.raises(TypeError):
        measure.locked(numpy.zeros(30))


# settling

def test_settle_time_after_the_last_excursion():
    times = numpy.arange(10) * PERIOD
    errors = numpy.array([2e-9, 1e-9, 500e-12, 90e-12, 150e-12, 50e-12, 20e-12, 10e-12, 5e-12, 1e-12])
    assert measure.settle_time(times, errors, 100e-12) == pytest.approx(times[5])
    assert measure.settle_time(times, -errors, 100e-12) == pytest.approx(times[5])
    reordered = errors.copy()
    reordered[[3, 4]] = reordered[[4, 3]]
    assert measure.settle_time(times, reordered, 100e-12) == pytest.approx(times[4])


def test_settle_time_from_start():
    times = numpy.arange(10) * PERIOD
    errors = numpy.array([1e-9, 0, 0, 0, 0, 2e-9, 1e-9, 0, 0, 0])
    assert measure.settle_time(times, errors, 100e-12, start=times[5]) == pytest.approx(times[7])
    assert measure.settle_time(times, numpy.zeros(10), 100e-12, start=times[5]) == pytest.approx(times[5])


def test_settle_time_never_settles():
    times = numpy.arange(10) * PERIOD
    errors = numpy.zeros(10)
    errors[-1] = 200e-12
    assert measure.settle_time(times, errors, 100e-12) == float("inf")


def test_settle_time_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.settle_time(numpy.arange(3.0), numpy.array([0.0, numpy.nan, 0.0]))
    with pytest.raises(ValueError):
        measure.settle_time(numpy.arange(3.0), numpy.zeros(2))
    with pytest.raises(ValueError):
        measure.settle_time(numpy.arange(3.0), numpy.zeros(3), start=5.0)


# reference spur

@pytest.mark.parametrize("window", ["hann", "flattop"])
@pytest.mark.parametrize("beta", [0.01, 0.04])
def test_spur_of_a_modulated_sine(window, beta):
    time = uneven_grid(600e-9, 20e-12)
    volts = 0.9 + 0.9 * numpy.sin(2 * numpy.pi * F_OUT * time + beta * numpy.sin(2 * numpy.pi * F_REF * time))
    expected = 20 * numpy.log10(beta / 2)
    assert measure.spur_dbc(time, volts, F_REF, F_OUT, window=window) == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("window", ["hann", "flattop"])
@pytest.mark.parametrize("beta", [0.005, 0.02])
@pytest.mark.parametrize("ramp", [1e-12, 30e-12])
def test_spur_of_a_modulated_square(window, beta, ramp):
    stop = 500e-9
    time, volts = trapezoid(modulated_edges(beta, stop), ramp, stop)
    expected = 20 * numpy.log10(beta / 2)
    assert measure.spur_dbc(time, volts, F_REF, F_OUT, window=window) == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("lower, upper", [(0.01, 0.03), (0.03, 0.01)])
def test_spur_takes_the_larger_sideband(lower, upper):
    time = uneven_grid(600e-9, 20e-12)
    volts = (numpy.sin(2 * numpy.pi * F_OUT * time) + lower * numpy.sin(2 * numpy.pi * (F_OUT - F_REF) * time)
             + upper * numpy.sin(2 * numpy.pi * (F_OUT + F_REF) * time))
    assert measure.spur_dbc(time, volts, F_REF, F_OUT) == pytest.approx(20 * numpy.log10(0.03), abs=0.2)


def test_spur_uses_the_window_after_start():
    time = uneven_grid(800e-9, 20e-12)
    beta = numpy.where(time < 300e-9, 0.2, 0.02)
    volts = numpy.sin(2 * numpy.pi * F_OUT * time + beta * numpy.sin(2 * numpy.pi * F_REF * time))
    assert measure.spur_dbc(time, volts, F_REF, F_OUT, start=400e-9) == pytest.approx(-40.0, abs=1.0)


def test_spur_rejects_a_short_or_bad_record():
    time = uneven_grid(150e-9, 20e-12)
    volts = numpy.sin(2 * numpy.pi * F_OUT * time)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, volts, F_REF, F_OUT)
    time = uneven_grid(400e-9, 20e-12)
    volts = numpy.sin(2 * numpy.pi * F_OUT * time)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, volts, F_REF, F_OUT, start=300e-9)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, volts, F_REF, F_OUT, window="boxcar")
    volts[100] = numpy.nan
    with pytest.raises(ValueError):
        measure.spur_dbc(time, volts, F_REF, F_OUT)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, volts[:-1], F_REF, F_OUT)


# supply power

def test_power_from_a_delivering_supply_is_positive():
    time = numpy.array([0.0, 1e-6])
    assert measure.power_mw(time, numpy.full(2, -2e-3), 1.8, 0.0, 1e-6) == pytest.approx(3.6)
    assert measure.power_mw(time, numpy.full(2, 2e-3), 1.8, 0.0, 1e-6) == pytest.approx(-3.6)


def test_power_averages_inside_the_window():
    time = numpy.array([0.0, 1e-6, 2e-6])
    current = numpy.array([0.0, -4e-3, -4e-3])
    assert measure.power_mw(time, current, 1.8, 0.25e-6, 0.75e-6) == pytest.approx(3.6)
    assert measure.power_mw(time, current, 1.8, 1e-6, 2e-6) == pytest.approx(7.2)
    assert measure.power_mw(time, current, 1.8, 0.0, 2e-6) == pytest.approx(5.4)


@pytest.mark.parametrize("current, start, stop", [
    ([-1e-3, -1e-3, -1e-3], 0.5e-6, 3e-6),
    ([-1e-3, -1e-3, -1e-3], 1e-6, 1e-6),
    ([-1e-3, numpy.nan, -1e-3], 0.0, 2e-6),
    ([-1e-3, -1e-3], 0.0, 1e-6),
    (None, 0.0, 1e-6),
])
def test_power_rejects_bad_input(current, start, stop):
    with pytest.raises(ValueError):
        measure.power_mw(numpy.array([0.0, 1e-6, 2e-6]), current, 1.8, start, stop)


# closed-loop record

def synthetic_loop(step_time=0.3e-6, stop=1.5e-6, step=10e-12, tau=200e-9):
    time = numpy.arange(0, stop, step)
    since = numpy.clip(time - step_time, 0, None)
    error = numpy.where(time >= step_time, 2e-9 * numpy.exp(-since / tau), 0.0)

    def clock(phase):
        return 0.9 + 0.9 * numpy.tanh(numpy.sin(2 * numpy.pi * phase) / 0.05)

    ref = clock(F_REF * time - 0.25)
    fb = clock(F_REF * (time - error) - 0.25)
    clk_i = clock(F_OUT * time + 0.02 / (2 * numpy.pi) * numpy.sin(2 * numpy.pi * F_REF * time))
    supply = -5e-3 + 1e-3 * numpy.sin(2 * numpy.pi * F_OUT * time)
    vctrl = numpy.full(time.size, 0.9)
    return {"time": time, "ref": ref, "fb": fb, "clk_i": clk_i, "supply": supply, "vctrl": vctrl}


def test_analyse_a_settling_loop():
    result = loopmeasure.analyse(synthetic_loop(), F_REF, 20, 1.8, 0.3e-6, 100e-12)
    assert result["locked"] == 1
    assert result["slips"] == 0
    assert result["settle_us"] == pytest.approx(200e-9 * numpy.log(20) * 1e6, abs=0.021)
    assert result["peak_error_ns"] == pytest.approx(2.0 * numpy.exp(-5e-9 / 200e-9), abs=0.03)
    assert result["spur_dbc"] == pytest.approx(-40.0, abs=1.0)
    assert result["power_mw"] == pytest.approx(9.0, rel=1e-3)
    assert result["vctrl_v"] == pytest.approx(0.9)
    assert result["errors"].size == result["edge_times"].size
    assert result["errors"][-1] == pytest.approx(2e-9 * numpy.exp(-(result["edge_times"][-1] - 0.3e-6) / 200e-9),
                                                 abs=2e-12)


def test_analyse_with_a_tight_window_is_not_locked():
    result = loopmeasure.analyse(list(synthetic_loop().values()), F_REF, 20, 1.8, 0.3e-6, 1e-12)
    assert result["locked"] == 0
    assert result["settle_us"] == float("inf")


def test_analyse_flags_a_feedback_that_stops():
    columns = synthetic_loop()
    columns["fb"][columns["time"] > 1.3e-6] = 0.0
    result = loopmeasure.analyse(columns, F_REF, 20, 1.8, 0.3e-6, 100e-12)
    assert result["slips"] > 0
    assert result["locked"] == 0


def test_analyse_rejects_missing_columns():
    columns = synthetic_loop()
    del columns["vctrl"]
    with pytest.raises(ValueError):
        loopmeasure.analyse(columns, F_REF, 20, 1.8, 0.3e-6, 100e-12)
    columns = synthetic_loop()
    columns["fb"] = numpy.zeros(columns["time"].size)
    with pytest.raises(ValueError):
        loopmeasure.analyse(columns, F_REF, 20, 1.8, 0.3e-6, 100e-12)


def supply_step_record(first_error, second_error):
    """vctrl steps up by 60 mV at 1 us and settles 30 mV up; two error peaks after the step."""
    time = numpy.linspace(0, 2e-6, 20001)
    vctrl = 0.9 + numpy.where(time < 1e-6, 0.0, 0.03 + 0.03 * numpy.exp(-(time - 1e-6) / 100e-9))
    edges = numpy.arange(10e-9, 2e-6, PERIOD)
    errors = numpy.zeros_like(edges)
    errors[numpy.searchsorted(edges, 1.1e-6)] = first_error
    errors[numpy.searchsorted(edges, 1.3e-6)] = second_error
    errors[numpy.searchsorted(edges, 0.5e-6)] = 3e-9
    return edges, errors, time, vctrl


@pytest.mark.parametrize("first, second", [(0.8e-9, -1.2e-9), (-1.2e-9, 0.8e-9)])
def test_disturbance_known_answer_in_both_orders(first, second):
    found = loopmeasure.disturbance(*supply_step_record(first, second), 1e-6, F_REF)
    assert found["peak_error_ns"] == pytest.approx(-1.2)
    assert found["vctrl_move_mv"] == pytest.approx(30.0, abs=0.1)
    assert found["vctrl_peak_mv"] == pytest.approx(60.0, abs=0.1)


def test_disturbance_reads_a_fall_with_its_sign():
    edges, errors, time, vctrl = supply_step_record(0.5e-9, 0.2e-9)
    found = loopmeasure.disturbance(edges, errors, time, 1.8 - vctrl, 1e-6, F_REF)
    assert found["vctrl_move_mv"] == pytest.approx(-30.0, abs=0.1)
    assert found["vctrl_peak_mv"] == pytest.approx(-60.0, abs=0.1)
    assert found["peak_error_ns"] == pytest.approx(0.5)


def test_disturbance_refuses_a_short_record():
    edges, errors, time, vctrl = supply_step_record(0.5e-9, 0.2e-9)
    with pytest.raises(ValueError):
        loopmeasure.disturbance(edges, errors, time, vctrl, 2.5e-6, F_REF)
    with pytest.raises(ValueError):
        loopmeasure.disturbance(edges, errors, time, vctrl, 10e-9, F_REF)
    with pytest.raises(ValueError):
        loopmeasure.disturbance(edges, errors, time[:-1], vctrl, 1e-6, F_REF)
    with pytest.raises(ValueError):
        loopmeasure.disturbance(edges, errors * numpy.nan, time, vctrl, 1e-6, F_REF)
