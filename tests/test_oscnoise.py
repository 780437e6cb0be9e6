"""Known-answer tests of the oscillator noise bench's measurements."""

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import oscnoise  # noqa: E402

PERIOD = 1e-9
OFFSETS = {"p1": 0.0, "n1": 0.5, "p2": 2 / 3, "n2": 1 / 6, "p3": 1 / 3, "n3": 5 / 6}


def true_isf(phase):
    return 1e12 * (0.4 + math.cos(2 * math.pi * phase) + 0.3 * math.sin(4 * math.pi * phase))


def kicked_crossings(kicks, cycles, isf=true_isf, start=0.2e-9):
    """Crossing times of every set, each kick moving all later crossings by -isf q T / 2 pi at once."""
    moved, shifts = 0.0, []
    for time, charge in kicks:
        phase = ((time - start - moved) / PERIOD) % 1.0
        step = -isf(phase) * charge * PERIOD / (2 * math.pi)
        shifts.append((time, step))
        moved += step
    sets = {}
    for name, offset in OFFSETS.items():
        edges = start + (numpy.arange(cycles) + offset) * PERIOD
        for time, step in shifts:
            edges = numpy.where(edges > time, edges + step, edges)
        sets[name] = edges
    return sets


def plan(count, charge=4e-15):
    return [((12 + 2 * index + (index + 0.5) / count) * PERIOD + 0.2e-9, charge) for index in range(count)]


# kick fit

def test_isf_from_kicks():
    kicks = plan(24)
    sets = kicked_crossings(kicks, 70)
    times = [time for time, _ in kicks]
    period, offsets, steps, residual = oscnoise.kick_response(sets, times, 2 * PERIOD, 66 * PERIOD,
                                                               0.01 * PERIOD, 0.9 * PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert residual < 1e-18
    phases, values = oscnoise.isf_samples(period, offsets, steps, times, [charge for _, charge in kicks])
    expected = [true_isf(phase) for phase in phases]
    assert values == pytest.approx(expected, rel=1e-6, abs=1e3)
    assert sorted(phases)[0] < 0.05 and sorted(phases)[-1] > 0.95
    shift = {name: ((offsets[name] - offsets["p1"]) / period) % 1 for name in OFFSETS}
    assert shift["p3"] == pytest.approx(1 / 3) and shift["n2"] == pytest.approx(1 / 6)


def test_isf_sign_and_scale():
    # a constant ISF of +2e12 rad/C and 4 fC move the crossings 1.27 ps earlier
    kicks = plan(20)
    sets = kicked_crossings(kicks, 60, isf=lambda phase: 2e12)
    times = [time for time, _ in kicks]
    period, offsets, steps, _ = oscnoise.kick_response(sets, times, 2 * PERIOD, 56 * PERIOD, 0.01 * PERIOD,
                                                       0.9 * PERIOD)
    assert steps == pytest.approx(numpy.full(20, -2e12 * 4e-15 * PERIOD / (2 * math.pi)), rel=1e-6)
    _, values = oscnoise.isf_samples(period, offsets, steps, times, [4e-15] * 20)
    assert values == pytest.approx(numpy.full(20, 2e12), rel=1e-6)


def test_kick_fit_refuses_bad_input():
    kicks = plan(10)
    times = [time for time, _ in kicks]
    sets = kicked_crossings(kicks, 40)
    with pytest.raises(ValueError):
        oscnoise.kick_response(sets, times[::-1], 2 * PERIOD, 36 * PERIOD, 0.01 * PERIOD, 0.9 * PERIOD)
    gapped = dict(sets, p2=numpy.delete(sets["p2"], 20))
    with pytest.raises(ValueError):
        oscnoise.kick_response(gapped, times, 2 * PERIOD, 36 * PERIOD, 0.01 * PERIOD, 0.9 * PERIOD)
    with pytest.raises(ValueError):
        oscnoise.kick_response(sets, times, 11 * PERIOD, 36 * PERIOD, 0.01 * PERIOD, 0.9 * PERIOD)
    crowded = [(12 + 0.5 * index) * PERIOD for index in range(10)]
    with pytest.raises(ValueError):
        oscnoise.kick_response(sets, crowded, 2 * PERIOD, 36 * PERIOD, 0.01 * PERIOD, 0.9 * PERIOD)


def test_crossing_sets_of_a_pair():
    time = numpy.linspace(0, 5e-9, 5001)
    wave = numpy.sin(2 * math.pi * (time / PERIOD - 0.25))
    waves = {"p1": 0.5 + wave, "n1": 0.5 - wave, "p2": 0.5 + wave, "n2": 0.5 - wave, "p3": 0.5 + wave,
             "n3": 0.5 - wave}
    sets = oscnoise.crossing_sets(time, waves)
    assert sets["p1"][:2] == pytest.approx([0.25e-9, 1.25e-9], abs=1e-14)
    assert sets["n1"][:2] == pytest.approx([0.75e-9, 1.75e-9], abs=1e-14)
    with pytest.raises(ValueError):
        oscnoise.crossing_sets(time, {"p1": waves["p1"], "n1": waves["n1"]})


# linearity, band and interpolation

def test_linearity_gap_in_either_round():
    targets = numpy.array(["p1", "p1", "p1", "p1"])
    charges = numpy.array([4e-15, 8e-15, 4e-15, 8e-15])
    assert oscnoise.kick_linearity([2.0, 2.5, 1.0, 1.1], targets, charges) == pytest.approx(0.25)
    assert oscnoise.kick_linearity([2.0, 2.1, 1.0, 1.5], targets, charges) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        oscnoise.kick_linearity([2.0, 1.0], ["p1", "p1"], [4e-15, 4e-15])


@pytest.mark.parametrize("frequencies, chosen", [([980e6, 1003e6, 1030e6], 16), ([1030e6, 1003e6, 980e6], 16),
                                                 ([990e6, 1020e6, 1050e6], 15)])
def test_nearest_band(frequencies, chosen):
    assert oscnoise.nearest_band([15, 16, 17], frequencies, 1000e6) == chosen


def test_periodic_interp_wraps():
    phases = numpy.array([0.1, 0.4, 0.7, 0.95])
    values = numpy.array([1.0, 4.0, 7.0, 9.5])
    grid = numpy.array([0.0, 0.25, 0.98, 1.05])
    # between 0.95 (9.5) and 1.1 (1.0): 0.0 is a third of the way, 0.98 a fifth
    assert oscnoise.periodic_interp(phases, values, grid) == pytest.approx([9.5 - 8.5 / 3, 2.5, 9.5 - 8.5 / 5,
                                                                          9.5 - 8.5 * 2 / 3])
    with pytest.raises(ValueError):
        oscnoise.periodic_interp([0.2, 0.2], [1.0, 2.0], grid)


def test_power_law_interpolation():
    frequency = numpy.array([1e3, 1e5, 1e7])
    density = 1e-18 / frequency
    assert oscnoise.at_offsets(frequency, density, [1e4, 2.5e6]) == pytest.approx([1e-22, 4e-25])


# tail sensitivity

@pytest.mark.parametrize("faster", [1, -1])
def test_tail_sensitivity(faster):
    stop = 100e-9
    new_period = PERIOD * (1 - faster * 0.005)
    sets = {name: stop - (numpy.arange(8)[::-1] + offset) * new_period for name, offset in OFFSETS.items()}
    found = oscnoise.tail_sensitivity(sets, PERIOD, stop, 6, 10e-6)
    assert found == pytest.approx((1 / new_period - 1 / PERIOD) / 10e-6, rel=1e-6)
    assert math.copysign(1, found) == faster
    with pytest.raises(ValueError):
        oscnoise.tail_sensitivity({name: edges[-2:] for name, edges in sets.items()}, PERIOD, stop, 6, 10e-6)


# device noise

def noise_columns():
    frequency = numpy.array([1e3, 1e6])
    columns = {"frequency": frequency,
               "onoise.m.xbias.xmr.msky130_fd_pr__nfet_01v8": numpy.array([3e-9, 3e-10]),
               "onoise.m.xbias.xmr.msky130_fd_pr__nfet_01v8.1overf": numpy.array([2.9e-9, 2e-10]),
               "onoise.m.xdac.xmvn.msky130_fd_pr__nfet_01v8_lvt": numpy.array([4e-9, 4e-10]),
               "onoise.m.xdac.xmvn.msky130_fd_pr__nfet_01v8_lvt.id": numpy.array([1e-10, 1e-10]),
               "onoise_r.xdac.xrn.x0.rbody": numpy.array([1e-10, 1e-10]),
               "onoise_r.xdac.xrn.x0.rbody_thermal": numpy.array([1e-10, 1e-10]),
               "onoise_r.xdac.xrn.x0.rhead": numpy.array([2e-11, 2e-11])}
    columns["onoise_spectrum"] = numpy.sqrt(numpy.array([9e-18 + 16e-18, 9e-20 + 16e-20]) + 1e-20 + 4e-22)
    return columns


def test_device_totals_by_group():
    groups = {"fixed": (r"xbias\..*",), "v_to_i": (r"xdac\.xmvn", r"xdac\.xrn")}
    grouped = oscnoise.grouped_density(noise_columns(), groups)
    assert grouped["fixed"] == pytest.approx([9e-18, 9e-20])
    assert grouped["v_to_i"] == pytest.approx([16e-18 + 1e-20 + 4e-22, 16e-20 + 1e-20 + 4e-22])


def test_device_outside_every_group_fails():
    with pytest.raises(ValueError):
        oscnoise.grouped_density(noise_columns(), {"fixed": (r"xbias\..*",), "v_to_i": (r"xdac\.xmvn",)})
    with pytest.raises(ValueError):
        oscnoise.grouped_density(noise_columns(), {"all": (r"x.*",), "again": (r"xdac\..*",)})


def test_device_noise_must_add_up():
    columns = noise_columns()
    columns["onoise_spectrum"] = columns["onoise_spectrum"] * 1.1
    with pytest.raises(oscnoise.sim.SimulationError):
        oscnoise.grouped_density(columns, {"all": (r"x.*",)})
    with pytest.raises(oscnoise.sim.SimulationError):
        oscnoise.device_totals({"frequency": numpy.ones(2), "onoise_spectrum": numpy.ones(2)})


def test_flicker_density_sums_both_namings():
    columns = noise_columns()
    columns["onoise_r.xdac.xrn.x0.rbody_1overf"] = numpy.array([1e-11, 1e-12])
    assert oscnoise.flicker_density(columns) == pytest.approx([2.9e-9 ** 2 + 1e-22, 2e-10 ** 2 + 1e-24])


def test_channel_noise_between_equal_nodes_is_silent():
    grid = (numpy.arange(16) + 0.5) / 16
    isf = {"p1": numpy.cos(2 * math.pi * grid) * 1e12, "vtop": numpy.cos(2 * math.pi * grid) * 1e12}
    assert numpy.all(oscnoise.device_isf(isf, "p1", "vtop", 16) == 0)
    assert oscnoise.device_isf(isf, "p1", "vss", 16) == pytest.approx(isf["p1"])
    assert oscnoise.device_isf(isf, "vss", "p1", 16) == pytest.approx(-isf["p1"])
    with pytest.raises(ValueError):
        oscnoise.device_isf(isf, "p1", "xvco.sd", 16)


def test_ring_rates_add_white_and_flicker():
    grid = (numpy.arange(8) + 0.5) / 8
    isf = {"p1": 1e12 * (0.5 + numpy.cos(2 * math.pi * grid)), "n1": numpy.zeros(8), "vtop": 0.5e12 * numpy.ones(8)}
    devices = [("a", "p1", "vss"), ("b", "p1", "vtop")]
    frequency = numpy.array([1e4, 1e6, 1e9])
    flicker = numpy.zeros((2, 8, 3))
    flicker[0] = 1e-22 * (1e6 / frequency)
    noise = {"frequency": frequency, "white": numpy.full((2, 8), 1e-23), "flicker": flicker}
    white, slow = oscnoise.ring_rates(isf, devices, noise, numpy.array([1e6]))
    expected_white = 1e-23 * (numpy.mean(isf["p1"] ** 2) + numpy.mean((isf["p1"] - 0.5e12) ** 2))
    assert white == pytest.approx(expected_white)
    assert slow[0] == pytest.approx((0.5e12 * 1e-11) ** 2)


# edges

def test_path_crossings_walk_back_from_the_output():
    time = numpy.linspace(0, 10e-9, 10001)

    def edge(at, rising=True):
        wave = 1.8 / (1 + numpy.exp(-(time - at) / 20e-12))
        return wave if rising else 1.8 - wave

    columns = {"a": edge(2e-9, False) + edge(6e-9), "b": edge(2.1e-9) + edge(6.1e-9, False) - 1.8,
               "out": edge(2.2e-9, False) + edge(6.2e-9)}
    chosen = oscnoise.path_crossings(time, columns, ("a", "b", "out"), "rise", 3e-9, 1.8, 1e-9)
    assert [node for node, _ in chosen] == ["a", "b", "out"]
    assert [moment for _, moment in chosen] == pytest.approx([6e-9, 6.1e-9, 6.2e-9], abs=1e-13)
    with pytest.raises(ValueError):
        oscnoise.path_crossings(time, columns, ("a", "b", "out"), "rise", 3e-9, 1.8, 0.05e-9)
    with pytest.raises(ValueError):
        oscnoise.path_crossings(time, columns, ("a", "b", "out"), "rise", 7e-9, 1.8, 1e-9)
    with pytest.raises(ValueError):
        oscnoise.path_crossings(time, columns, ("c", "out"), "rise", 3e-9, 1.8, 1e-9)


def pulse_train(time, rise, fall):
    """A 0 to 1.8 V level high from rise to fall, with 20 ps edges."""
    return numpy.interp(time, [rise, rise + 20e-12, fall, fall + 20e-12], [0.0, 1.8, 1.8, 0.0])


def test_reset_pulse_of_a_lagging_feedback():
    time = numpy.linspace(0, 10e-9, 20001)
    up = pulse_train(time, 3e-9, 3.9e-9)
    dn = pulse_train(time, 3.6e-9, 3.92e-9)
    assert oscnoise.reset_pulse(time, up, dn, 0.9, 2e-9) == pytest.approx(0.3e-9, abs=2e-12)
    longer = pulse_train(time, 3e-9, 4.2e-9)
    assert oscnoise.reset_pulse(time, longer, pulse_train(time, 3.6e-9, 4.2e-9), 0.9, 2e-9) == pytest.approx(
        0.6e-9, abs=2e-12)


def test_reset_pulse_fails_on_swapped_stuck_or_missing_edges():
    time = numpy.linspace(0, 10e-9, 20001)
    up = pulse_train(time, 3e-9, 3.9e-9)
    dn = pulse_train(time, 3.6e-9, 3.92e-9)
    with pytest.raises(ValueError):
        oscnoise.reset_pulse(time, dn, up, 0.9, 2e-9)
    with pytest.raises(ValueError):
        oscnoise.reset_pulse(time, numpy.full_like(time, 1.8), dn, 0.9, 2e-9)
    with pytest.raises(ValueError):
        oscnoise.reset_pulse(time, up, numpy.zeros_like(time), 0.9, 2e-9)
    with pytest.raises(ValueError):
        oscnoise.reset_pulse(time, up, pulse_train(time, 3.6e-9, 20e-9), 0.9, 2e-9)


def test_holdable_nodes():
    names = ["time", "vdd", "ref_clk", "xpfd.x1.a_27_47#", "vdd#branch",
             "m.xpfd.x1.x0.msky130_fd_pr__pfet_01v8_hvt#body", "xlf.c1top"]
    assert oscnoise.holdable(names, {"vdd", "0"}) == ["ref_clk", "xpfd.x1.a_27_47#", "xlf.c1top"]


# netlists and files

NETLIST = """** sch_path: cell.sch
**.subckt ring vtop p1 n1 vss
XMN1 p1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15
+ W=12 nf=4
XMP1 p1 n1 vtop vtop sky130_fd_pr__pfet_01v8_lvt L=0.35 W=26
CW1 p1 vss 4.8f m=1
**.ends
"""

VCO = """.subckt vco_loop vctrl vdd vss units_on=24
xring top a b 0 ring
.ends vco_loop
"""


def test_ring_devices_in_oscillator_nets():
    devices = oscnoise.ring_devices(NETLIST, VCO)
    assert devices == [("onoise.m.xvco.xring.xmn1.msky130_fd_pr__nfet_01v8_lvt", "a", "0"),
                       ("onoise.m.xvco.xring.xmp1.msky130_fd_pr__pfet_01v8_lvt", "a", "top")]
    with pytest.raises(ValueError):
        oscnoise.ring_devices(NETLIST.replace("XMP1 p1 n1 vtop", "XMP1 p1 n1 inner"), VCO)
    with pytest.raises(ValueError):
        oscnoise.ring_devices(NETLIST.replace("ring", "nokit"), VCO)


def test_connect_needs_every_port():
    ports, _ = oscnoise.subckt(NETLIST, "ring")
    assert ports == ["vtop", "p1", "n1", "vss"]
    assert oscnoise.connect(ports, {"vtop": "t", "p1": "a", "n1": "b", "vss": "0"}, "ring") == "t a b 0"
    with pytest.raises(ValueError):
        oscnoise.connect(ports + ["filt_byp"], {"vtop": "t", "p1": "a", "n1": "b", "vss": "0"}, "ring")


def test_garbled_wrdata_fails(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a) \n 0 1\n 1e-9 2\n")
    time, columns = oscnoise.read_columns(good, ["v(a)"])
    assert time.tolist() == [0, 1e-9] and columns["v(a)"].tolist() == [1, 2]
    with pytest.raises(oscnoise.sim.SimulationError):
        oscnoise.read_columns(good, ["v(b)"])
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(a) \n 0 1\n 1e-9 nan\n")
    with pytest.raises(oscnoise.sim.SimulationError):
        oscnoise.read_columns(bad, ["v(a)"])
    with pytest.raises(oscnoise.sim.SimulationError):
        oscnoise.read_columns(tmp_path / "missing.txt", ["v(a)"])
    short = tmp_path / "short.txt"
    short.write_text(" frequency onoise_spectrum x \n 1e3 1e-9\n")
    with pytest.raises((oscnoise.sim.SimulationError, ValueError)):
        oscnoise.read_all(short)


def test_kick_plan_spreads_phases_and_pairs_doubles():
    kicks, tail_start, stop = oscnoise.kick_plan(PERIOD)
    times = numpy.array([time for time, _, _ in kicks])
    assert numpy.min(numpy.diff(times)) >= 1.5 * PERIOD - 0.5 * PERIOD / oscnoise.KICKS_PER_NODE
    start = oscnoise.WARMUP_CYCLES * PERIOD
    for node in oscnoise.KICKED:
        phases = numpy.sort([((time - start) / PERIOD) % 1 for time, target, charge in kicks
                             if target == node and charge == oscnoise.KICK_CHARGE])
        assert phases.size == oscnoise.KICKS_PER_NODE
        assert numpy.max(numpy.diff(numpy.append(phases, phases[0] + 1))) <= 1.01 / oscnoise.KICKS_PER_NODE
    for index, (time, target, charge) in enumerate(kicks):
        if charge == 2 * oscnoise.KICK_CHARGE:
            single = [kick for kick in kicks[:index] if kick[1] == target and kick[2] == oscnoise.KICK_CHARGE][-1]
            cycles = (time - single[0]) / PERIOD
            assert cycles == pytest.approx(round(cycles), abs=1e-9) and cycles >= 2
    assert tail_start > times[-1] + PERIOD and stop > tail_start


def test_kick_fit_takes_up_a_slow_drift():
    kicks = plan(16)
    times = [time for time, _ in kicks]
    sets = kicked_crossings(kicks, 50)
    start, stop = 2 * PERIOD, 46 * PERIOD
    drifted = {name: edges + 30e-15 * ((edges - start) / (stop - start)) ** 2 for name, edges in sets.items()}
    period, offsets, steps, residual = oscnoise.kick_response(drifted, times, start, stop, 0.01 * PERIOD,
                                                               0.9 * PERIOD)
    assert residual < 1e-17
    _, values = oscnoise.isf_samples(period, offsets, steps, times, [charge for _, charge in kicks])
    phases, _ = oscnoise.isf_samples(period, offsets, steps, times, [charge for _, charge in kicks])
    assert values == pytest.approx([true_isf(phase) for phase in phases], rel=1e-3, abs=1e9)
