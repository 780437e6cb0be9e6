"""Known-answer tests of the model bench's block measurements."""

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import blockmeasure  # noqa: E402

VDD = 1.8
PERIOD = 20e-9
ICP = 72e-6


def uneven_grid(stop, step, seed=5):
    rng = numpy.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(stop / step) + 10)
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return time[time <= stop]


def pulses(time, starts, widths, ramp=20e-12):
    """A trace at VDD from each start for its width, with linear edges of `ramp`."""
    volts = numpy.zeros_like(time)
    for start, width in zip(starts, widths):
        rise = numpy.clip((time - start) / ramp, 0, 1)
        fall = numpy.clip((time - start - width) / ramp, 0, 1)
        volts += VDD * (rise - fall)
    return volts


# netlist ports

NETLIST = """* two cells
**.subckt pfd ref_clk fb_clk pfd_rst up upb
+ dn dnb vdd vss
*.ipin ref_clk
**.ends
.SUBCKT vco_loop b0 vctrl ibias bank_on vdd vss units_on=24
.ends
"""


def test_ports_in_declared_order_with_continuations_and_parameters():
    ports = blockmeasure.subckt_ports(NETLIST)
    assert ports["pfd"] == ["ref_clk", "fb_clk", "pfd_rst", "up", "upb", "dn", "dnb", "vdd", "vss"]
    assert ports["vco_loop"] == ["b0", "vctrl", "ibias", "bank_on", "vdd", "vss"]


def test_ports_take_a_repeat_and_fail_on_a_differing_one_or_no_text():
    again = ".subckt pfd ref_clk fb_clk pfd_rst up upb dn dnb vdd vss\n.ends\n"
    assert blockmeasure.subckt_ports(NETLIST + again)["pfd"][2] == "pfd_rst"
    with pytest.raises(ValueError, match="different"):
        blockmeasure.subckt_ports(NETLIST + ".subckt pfd a b\n.ends\n")
    with pytest.raises(ValueError):
        blockmeasure.subckt_ports(None)


def test_instance_follows_the_declared_order():
    ports = blockmeasure.subckt_ports(NETLIST)
    line = blockmeasure.instance("v", "vco_loop", {"vss": "0", "vdd": "vdd", "bank_on": "on", "ibias": "ib",
                                                   "vctrl": "vc", "b0": "b0"}, ports, "units_on=3")
    assert line == "xv b0 vc ib on vdd 0 vco_loop units_on=3"


def test_instance_fails_on_a_missing_or_unknown_port_or_cell():
    ports = blockmeasure.subckt_ports(NETLIST)
    nets = {"b0": "b0", "vctrl": "vc", "ibias": "ib", "bank_on": "on", "vdd": "vdd", "vss": "0"}
    with pytest.raises(ValueError, match="filt_byp"):
        blockmeasure.instance("v", "vco_loop", dict(nets, filt_byp="f"), ports)
    with pytest.raises(ValueError, match="bank_on"):
        blockmeasure.instance("v", "vco_loop", {k: v for k, v in nets.items() if k != "bank_on"}, ports)
    with pytest.raises(ValueError, match="nokit"):
        blockmeasure.instance("v", "nokit", nets, ports)


# pump charge per cycle

def pump_record(errors, current=ICP, first=10e-9):
    """ref and fb clocks with the given errors, and the pump current of an ideal tri-state PFD."""
    count = len(errors) + 1
    ref_edges = first + PERIOD * numpy.arange(count)
    fb_edges = ref_edges[:-1] + numpy.asarray(errors)
    time = uneven_grid(first + count * PERIOD, 10e-12)
    ref = pulses(time, ref_edges, [PERIOD / 2] * count)
    fb = pulses(time, fb_edges, [PERIOD / 2] * len(errors))
    amps = numpy.zeros_like(time)
    for edge, error in zip(ref_edges, errors):
        inside = (time >= min(edge, edge + error)) & (time < max(edge, edge + error))
        amps[inside] += current if error > 0 else -current
    return time, ref, fb, amps


def test_charge_and_error_of_known_cycles():
    errors = [0.5e-9, -0.3e-9, 1e-9, -1e-9, 0.2e-9]
    time, ref, fb, amps = pump_record(errors)
    edges, measured, charges = blockmeasure.cycle_charges(time, ref, fb, amps, VDD / 2, 5e-9)
    assert edges.size == len(errors)
    assert measured == pytest.approx(errors, abs=2e-12)
    assert charges == pytest.approx([ICP * error for error in errors], rel=0.03)


def test_swapped_clocks_flip_the_error():
    errors = [0.5e-9, -0.3e-9, 0.8e-9]
    time, ref, fb, amps = pump_record(errors)
    _, measured, _ = blockmeasure.cycle_charges(time, fb, ref, amps, VDD / 2, 5e-9)
    assert measured[:2] == pytest.approx([-0.5e-9, 0.3e-9], abs=2e-12)


def test_charge_fails_on_missing_or_garbled_input():
    time, ref, fb, amps = pump_record([0.5e-9, 0.2e-9])
    with pytest.raises(ValueError):
        blockmeasure.cycle_charges(time, ref, fb, None, VDD / 2, 5e-9)
    garbled = amps.copy()
    garbled[10] = numpy.nan
    with pytest.raises(ValueError):
        blockmeasure.cycle_charges(time, ref, fb, garbled, VDD / 2, 5e-9)
    with pytest.raises(ValueError):
        blockmeasure.cycle_charges(time, ref, fb, amps[:-1], VDD / 2, 5e-9)
    with pytest.raises(ValueError, match="guard"):
        blockmeasure.cycle_charges(time, ref, fb, amps, VDD / 2, 12e-9)


def test_first_edges_pick_one_edge_each():
    edges = numpy.array([10.5, 30.5, 50.5, 70.5]) * 1e-9
    assert list(blockmeasure.first_edges(edges, numpy.array([0.0, 30e-9, 50e-9]))) == [0, 1, 2]
    with pytest.raises(ValueError):
        blockmeasure.first_edges(edges, numpy.array([0.0, 1e-9]))
    with pytest.raises(ValueError):
        blockmeasure.first_edges(edges, numpy.array([80e-9]))


# pulses, delays, samples

def test_overlap_widths_either_order():
    time = uneven_grid(100e-9, 5e-12)
    up = pulses(time, [10e-9, 50e-9], [1.3e-9, 0.3e-9])
    dn = pulses(time, [11e-9, 49.8e-9], [0.3e-9, 0.5e-9])
    for first, second in ((up, dn), (dn, up)):
        assert blockmeasure.overlaps(time, first, second, VDD / 2) == pytest.approx([0.3e-9, 0.3e-9], abs=2e-12)
    apart = pulses(time, [70e-9], [1e-9])
    assert blockmeasure.overlaps(time, up, apart, VDD / 2).size == 0


def test_delays_of_known_edges_and_edge_choice():
    time = uneven_grid(100e-9, 5e-12)
    cause = pulses(time, [10e-9, 30e-9, 50e-9], [5e-9] * 3)
    effect = pulses(time, [10.24e-9, 30.24e-9, 50.24e-9], [2e-9] * 3)
    assert blockmeasure.delays(time, cause, effect, VDD / 2) == pytest.approx([0.24e-9] * 3, abs=2e-12)
    # the effect's falling edges lag the cause's rising ones by 2.24 ns
    assert blockmeasure.delays(time, cause, effect, VDD / 2, "rise", "fall") == pytest.approx([2.24e-9] * 3,
                                                                                              abs=2e-12)
    with pytest.raises(ValueError):
        blockmeasure.delays(time, numpy.zeros_like(time), effect, VDD / 2)


def test_sample_inside_and_outside():
    time = numpy.linspace(0, 1e-6, 101)
    assert blockmeasure.sample(time, 2 * time / 1e-6, [0.25e-6, 0.5e-6]) == pytest.approx([0.5, 1.0])
    with pytest.raises(ValueError):
        blockmeasure.sample(time, time, [2e-6])


# window thresholds

MAGNITUDES = numpy.array([1.05, 1.2, 1.35, 1.5, 1.65, 1.8, 1.95]) * 1e-9


def test_boundary_of_ph_in_and_ph_out_in_any_order():
    inside = (MAGNITUDES < 1.42e-9).astype(int)
    threshold, gap = blockmeasure.boundary(MAGNITUDES, inside)
    assert threshold == pytest.approx(1.425e-9)
    assert gap == pytest.approx(0.15e-9)
    order = numpy.array([4, 0, 6, 2, 1, 5, 3])
    assert blockmeasure.boundary(MAGNITUDES[order], inside[order]) == pytest.approx((threshold, gap))
    outside = (MAGNITUDES > 1.7e-9).astype(int)
    assert blockmeasure.boundary(MAGNITUDES, outside)[0] == pytest.approx(1.725e-9)


def test_boundary_fails_on_overlap_one_state_or_bad_flags():
    with pytest.raises(ValueError, match="overlap"):
        blockmeasure.boundary(MAGNITUDES, [1, 1, 0, 1, 0, 0, 0])
    with pytest.raises(ValueError, match="never"):
        blockmeasure.boundary(MAGNITUDES, [1] * 7)
    with pytest.raises(ValueError):
        blockmeasure.boundary(MAGNITUDES, [1, 1, 2, 0, 0, 0, 0])
    with pytest.raises(ValueError):
        blockmeasure.boundary(MAGNITUDES, [1, 0])


# comparator trips

def test_trip_levels_with_hysteresis():
    time = numpy.linspace(0, 40e-6, 40001)
    vin = numpy.interp(time, [0, 20e-6, 40e-6], [0.6, 0.7, 0.6])
    # asserted from the start, released above 0.662 V on the way up and asserted again below 0.64 V
    rising = time <= 20e-6
    out = numpy.where(rising & (vin < 0.662) | ~rising & (vin < 0.64), VDD, 0.0)
    trips = blockmeasure.trip_levels(time, vin, out, VDD / 2)
    assert trips["rise"] == pytest.approx([0.64], abs=1e-4)
    assert trips["fall"] == pytest.approx([0.662], abs=1e-4)


# small-signal

def test_pole_of_one_and_two_poles():
    frequency = numpy.logspace(6, 9.5, 36)
    for pole in (40e6, 80e6):
        response = numpy.abs(1 / (1 + 1j * frequency / pole))
        assert blockmeasure.pole_frequency(frequency, response) == pytest.approx(pole, rel=0.01)
    # two equal poles at 100 MHz fall 3 dB at 64.4 MHz
    response = numpy.abs(1 / (1 + 1j * frequency / 100e6) ** 2)
    assert blockmeasure.pole_frequency(frequency, response) == pytest.approx(100e6 * math.sqrt(2 ** 0.5 - 1),
                                                                             rel=0.01)


def test_pole_fails_without_a_fall_or_with_bad_points():
    frequency = numpy.logspace(6, 7, 11)
    with pytest.raises(ValueError, match="falls only"):
        blockmeasure.pole_frequency(frequency, numpy.ones(11))
    with pytest.raises(ValueError):
        blockmeasure.pole_frequency(frequency[::-1], numpy.ones(11))
    with pytest.raises(ValueError):
        blockmeasure.pole_frequency(frequency, -numpy.ones(11))


def test_worst_keeps_the_sign_either_order():
    assert blockmeasure.worst([-3e-9, 2e-9]) == -3e-9
    assert blockmeasure.worst([2e-9, -3e-9]) == -3e-9
    assert blockmeasure.worst([4e-9, -3e-9]) == 4e-9
    with pytest.raises(ValueError):
        blockmeasure.worst([])
    with pytest.raises(ValueError):
        blockmeasure.worst([1.0, math.nan])
