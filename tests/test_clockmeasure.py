import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import clockmeasure  # noqa: E402

PERIOD = 2e-9
VDD = 1.8
LEVEL = VDD / 2


def square(time, delay=0.0, duty=0.5, edge=100e-12):
    """Clock with linear edges, crossing mid-rail at delay and high for duty of the period."""
    starts = numpy.arange(delay - PERIOD, time[-1] + PERIOD, PERIOD)
    corners = numpy.column_stack([starts - edge / 2, starts + edge / 2,
                                  starts + duty * PERIOD - edge / 2, starts + duty * PERIOD + edge / 2]).ravel()
    levels = numpy.tile([0.0, VDD, VDD, 0.0], len(starts))
    return numpy.interp(time, corners, levels)


@pytest.fixture
def time():
    return numpy.arange(0, 15 * PERIOD, 1e-12)


def test_quarter_cycle_spacing(time):
    first = square(time, delay=200e-12)
    second = square(time, delay=200e-12 + PERIOD / 4)
    assert clockmeasure.spacing_deg(time, first, second, LEVEL, "rise") == pytest.approx(90, abs=0.05)
    assert clockmeasure.spacing_deg(time, first, second, LEVEL, "fall") == pytest.approx(90, abs=0.05)


def test_spacing_order_and_sign(time):
    first = square(time, delay=200e-12)
    second = square(time, delay=200e-12 + PERIOD / 4)
    assert clockmeasure.spacing_deg(time, second, first, LEVEL, "rise") == pytest.approx(270, abs=0.05)


def test_spacing_separates_edges(time):
    # the second clock is 45% high, so its falling edge comes 18 degrees early
    first = square(time, delay=200e-12)
    second = square(time, delay=200e-12 + PERIOD / 4, duty=0.45)
    assert clockmeasure.spacing_deg(time, first, second, LEVEL, "rise") == pytest.approx(90, abs=0.05)
    assert clockmeasure.spacing_deg(time, first, second, LEVEL, "fall") == pytest.approx(72, abs=0.05)


def test_duty_cycle(time):
    assert clockmeasure.duty_cycle_pct(time, square(time, delay=300e-12, duty=0.45), LEVEL) == pytest.approx(45, abs=0.02)
    assert clockmeasure.duty_cycle_pct(time, square(time, delay=300e-12), LEVEL) == pytest.approx(50, abs=0.02)


def test_period(time):
    assert clockmeasure.period(time, square(time, delay=300e-12), LEVEL) == pytest.approx(PERIOD, rel=1e-4)


def test_edge_times(time):
    # linear 100 ps edges, so 20 to 80% takes 60 ps
    rise, fall = clockmeasure.edge_times(time, square(time, delay=300e-12), 0.2 * VDD, 0.8 * VDD)
    assert rise == pytest.approx(60e-12, rel=0.02)
    assert fall == pytest.approx(60e-12, rel=0.02)
    slow = square(time, delay=300e-12, edge=200e-12)
    assert clockmeasure.edge_times(time, slow, 0.2 * VDD, 0.8 * VDD)[0] == pytest.approx(120e-12, rel=0.02)


def test_worst_deviation_either_order():
    assert clockmeasure.worst_deviation([45, 51], 50) == 5
    assert clockmeasure.worst_deviation([51, 45], 50) == 5
    assert clockmeasure.worst_deviation([92.5, 88], 90) == 2.5
    assert clockmeasure.worst_deviation([88, 92.5], 90) == 2.5


def test_crossings_direction(time):
    wave = square(time, delay=300e-12)
    rising = clockmeasure.crossings(time, wave, LEVEL, "rise")
    falling = clockmeasure.crossings(time, wave, LEVEL, "fall")
    assert rising[0] == pytest.approx(300e-12, abs=1e-13)
    assert falling[0] == pytest.approx(300e-12 + PERIOD / 2, abs=1e-13)


def test_too_few_cycles(time):
    wave = square(time)
    with pytest.raises(ValueError):
        clockmeasure.duty_cycle_pct(time[: len(time) // 3], wave[: len(time) // 3], LEVEL, cycles=10)


def test_flat_signal(time):
    with pytest.raises(ValueError):
        clockmeasure.spacing_deg(time, numpy.zeros_like(time), square(time), LEVEL)


def test_garbled_inputs(time):
    wave = square(time)
    broken = wave.copy()
    broken[500] = numpy.nan
    with pytest.raises(ValueError):
        clockmeasure.duty_cycle_pct(time, broken, LEVEL)
    with pytest.raises(ValueError):
        clockmeasure.duty_cycle_pct(time[:-1], wave, LEVEL)
    with pytest.raises(ValueError):
        clockmeasure.duty_cycle_pct(time[::-1], wave, LEVEL)
    with pytest.raises(ValueError):
        clockmeasure.crossings(time, wave, LEVEL, "up")
    with pytest.raises(ValueError):
        clockmeasure.worst_deviation([], 50)
    with pytest.raises(ValueError):
        clockmeasure.worst_deviation([49, float("nan")], 50)
    with pytest.raises(ValueError):
        clockmeasure.edge_times(time, wave, 0.8 * VDD, 0.2 * VDD)


def test_runt_pulse_breaks_duty(time):
    # a glitch back across mid-rail inside one high phase gives two falling edges in a cycle
    wave = square(time, delay=300e-12)
    middle = (time > 300e-12 + 3 * PERIOD + 400e-12) & (time < 300e-12 + 3 * PERIOD + 500e-12)
    wave[middle] = 0.0
    with pytest.raises(ValueError):
        clockmeasure.duty_cycle_pct(time, wave, LEVEL)


# division, delay and start-up

CLOCK = PERIOD / 2


def test_clock_edges_per_cycle_counts_the_division():
    clock = numpy.arange(40) * CLOCK + 0.1e-9
    assert list(clockmeasure.clock_edges_per_cycle(clock, numpy.arange(10) * 2 * CLOCK + 0.4e-9)) == [2] * 9
    assert list(clockmeasure.clock_edges_per_cycle(clock, numpy.arange(10) * 3 * CLOCK + 0.4e-9)) == [3] * 9
    assert list(clockmeasure.clock_edges_per_cycle(clock, numpy.arange(10) * CLOCK + 0.4e-9)) == [1] * 9


def test_clock_edges_per_cycle_sees_a_stray_edge():
    clock = numpy.arange(40) * CLOCK + 0.1e-9
    output = numpy.sort(numpy.append(numpy.arange(10) * 2 * CLOCK + 0.4e-9, 6 * CLOCK + 0.7e-9))
    # the stray edge at 6.7 ns splits the cycle from 6.4 ns into none and two
    assert clockmeasure.clock_edges_per_cycle(clock, output).tolist() == [2, 2, 2, 0, 2, 2, 2, 2, 2, 2]


def test_clock_edges_per_cycle_rejects_bad_input():
    clock = numpy.arange(40) * CLOCK
    with pytest.raises(ValueError):
        clockmeasure.clock_edges_per_cycle(clock, [1e-9])
    with pytest.raises(ValueError):
        clockmeasure.clock_edges_per_cycle(clock[::-1], numpy.arange(5) * PERIOD)
    with pytest.raises(ValueError):
        clockmeasure.clock_edges_per_cycle(clock, [1e-9, float("nan"), 3e-9])
    with pytest.raises(ValueError):
        clockmeasure.clock_edges_per_cycle(None, [1e-9, 3e-9])


def test_delay_known_answer_and_order():
    clock = numpy.arange(40) * CLOCK + 0.1e-9
    output = numpy.arange(10) * PERIOD + 0.1e-9 + 355e-12
    assert clockmeasure.delay(clock, output) == pytest.approx(355e-12, abs=1e-15)
    # the other way round, each clock edge looks back to the last output edge: 0.645 and 1.645 ns
    inside = clock[(clock > output[0]) & (clock < output[-1])]
    assert clockmeasure.delay(output, inside) == pytest.approx(1.145e-9, abs=1e-15)
    with pytest.raises(ValueError):
        clockmeasure.delay(output, clock)
    with pytest.raises(ValueError):
        clockmeasure.delay(clock, [])


def phases(first, count, offsets_deg=(0, 90, 180, 270)):
    """Rising edges of I, Q, IB and QB from first, one output period apart."""
    starts = first + numpy.arange(count) * PERIOD
    return [starts + PERIOD * offset / 360 for offset in offsets_deg]


def test_startup_counts_clock_edges_to_the_first_ordered_cycle():
    clock = 0.3e-9 + numpy.arange(60) * CLOCK
    # two cycles with Q at 180 degrees, then quadrature from the I edge at 0.6 + 2 periods
    wrong = phases(0.6e-9, 2, (0, 180, 180, 270))
    right = phases(0.6e-9 + 2 * PERIOD, 10)
    edges = [numpy.concatenate([a, b]) for a, b in zip(wrong, right)]
    # clock edges at 0.3, 1.3, ..., 4.3 ns come before the I edge at 4.6 ns
    assert clockmeasure.startup_cycles(clock, 0.0, edges, PERIOD, 3.0) == 5
    assert clockmeasure.startup_cycles(clock, 0.0, right, PERIOD, 3.0) == 5
    assert clockmeasure.startup_cycles(clock, 0.0, phases(0.6e-9, 12), PERIOD, 3.0) == 1


def test_startup_takes_the_last_disorder():
    clock = 0.3e-9 + numpy.arange(60) * CLOCK
    edges = phases(0.6e-9, 12)
    edges[1] = edges[1].copy()
    edges[1][4] += PERIOD * 10 / 360
    assert clockmeasure.startup_cycles(clock, 0.0, edges, PERIOD, 3.0) == 11


def test_startup_tolerance_both_ways():
    clock = 0.3e-9 + numpy.arange(60) * CLOCK
    assert clockmeasure.startup_cycles(clock, 0.0, phases(0.6e-9, 12, (0, 92, 180, 270)), PERIOD, 3.0) == 1
    assert clockmeasure.startup_cycles(clock, 0.0, phases(0.6e-9, 12, (0, 88, 180, 270)), PERIOD, 3.0) == 1
    with pytest.raises(clockmeasure.OutOfOrder):
        clockmeasure.startup_cycles(clock, 0.0, phases(0.6e-9, 12, (0, 94, 180, 270)), PERIOD, 3.0)
    with pytest.raises(clockmeasure.OutOfOrder):
        clockmeasure.startup_cycles(clock, 0.0, phases(0.6e-9, 12, (0, 270, 180, 90)), PERIOD, 3.0)


def test_startup_rejects_bad_input():
    clock = 0.3e-9 + numpy.arange(60) * CLOCK
    with pytest.raises(ValueError):
        clockmeasure.startup_cycles(clock, 0.0, phases(0.6e-9, 12)[:3], PERIOD, 3.0)
    with pytest.raises(ValueError):
        clockmeasure.startup_cycles(clock, 0.0, phases(0.6e-9, 1), PERIOD, 3.0)
    with pytest.raises(ValueError):
        clockmeasure.startup_cycles(clock, 0.0, phases(0.6e-9, 12), -PERIOD, 3.0)
    garbled = phases(0.6e-9, 12)
    garbled[2] = garbled[2][::-1]
    with pytest.raises(ValueError):
        clockmeasure.startup_cycles(clock, 0.0, garbled, PERIOD, 3.0)


def test_startup_tells_bad_input_from_disorder():
    clock = 0.3e-9 + numpy.arange(60) * CLOCK
    garbled = phases(0.6e-9, 12)
    garbled[0] = numpy.append(garbled[0], float("nan"))
    for edges in (garbled, phases(0.6e-9, 12)[:3]):
        with pytest.raises(ValueError) as raised:
            clockmeasure.startup_cycles(clock, 0.0, edges, PERIOD, 3.0)
        assert not isinstance(raised.value, clockmeasure.OutOfOrder)


def test_edges_between_counts_the_run():
    clock = 0.3e-9 + numpy.arange(60) * CLOCK
    # the edge at the start is left out: 1.3 to 4.3 ns
    assert clockmeasure.edges_between(clock, 0.3e-9, 4.31e-9) == 4
    assert clockmeasure.edges_between(clock, 0.0, 4.35e-9) == 5
    assert clockmeasure.edges_between(clock, 70e-9, 80e-9) == 0
    with pytest.raises(ValueError):
        clockmeasure.edges_between(clock, 4e-9, 1e-9)
    with pytest.raises(ValueError):
        clockmeasure.edges_between(clock[::-1], 0.0, 4e-9)
