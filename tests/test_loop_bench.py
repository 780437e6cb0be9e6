"""Codes and stimulus of the closed-loop bench."""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402


@pytest.mark.parametrize("n, pattern, ext", [(13, [1, 0, 1, 0], 1), (15, [1, 1, 1, 0], 1),
                                             (16, [0, 0, 0, 0], 0), (20, [0, 0, 1, 0], 0)])
def test_divider_code(n, pattern, ext):
    assert loop.divider_code(n) == (pattern, ext)
    bits, extension = loop.divider_code(n)
    base = 8 if extension else 16
    assert base + sum(bit << index for index, bit in enumerate(bits)) == n


@pytest.mark.parametrize("n", [12, 21, 0])
def test_divider_code_refuses_n_outside_the_range(n):
    with pytest.raises(ValueError):
        loop.divider_code(n)


def test_reference_edges_keep_the_period_and_start():
    text = loop.reference_pwl(1.8, 20e-9, 100e-9, 7e-9)
    values = numpy.array(text.split(), dtype=float).reshape(-1, 2)
    rising = [time for (time, volts), (_, after) in zip(values[:-1], values[1:]) if volts == 0 and after == 1.8]
    assert numpy.allclose(rising, 7e-9 + 20e-9 * numpy.arange(len(rising)))
    assert len(rising) == 5
    assert numpy.all(numpy.diff(values[:, 0]) >= 0)


def test_code_bits_are_little_endian():
    assert loop.code_bits(16, 5) == [0, 0, 0, 0, 1]
    assert loop.code_bits(5, 4) == [1, 0, 1, 0]


@pytest.mark.parametrize("lag", [2e-9, -2e-9])
def test_release_plan_pairs_the_edges_for_either_sign(lag):
    period = 1 / loop.F_REF
    last_feedback, delay, first = 83.7e-9, 0.9e-9, 2e-9
    start, enable = loop.release_plan(last_feedback, delay, first, lag)
    reference = start + delay + period * numpy.arange(-10, 10)
    feedback = last_feedback + period * numpy.arange(-10, 10)
    assert numpy.min(numpy.abs(reference - (last_feedback + lag))) == pytest.approx(0, abs=1e-15)
    edges = numpy.concatenate((reference, feedback))
    assert numpy.min(numpy.abs(edges - enable)) == pytest.approx((period - abs(lag)) / 2, abs=1e-15)
    # the first edge after the release is the earlier one of its pair
    after = numpy.sort(edges[edges > enable])
    first_is_reference = numpy.any(numpy.isclose(reference, after[0], atol=1e-15))
    assert first_is_reference == (lag < 0)


def test_release_plan_refuses_half_a_period():
    with pytest.raises(ValueError):
        loop.release_plan(83.7e-9, 0.9e-9, 2e-9, 10e-9)


def test_supply_step_drops_50_mv_over_100_ns():
    assert loop.supply_source(1.8, None) == "vsupply vdd 0 {vdd}"
    text = loop.supply_source(1.8, 2e-6)
    points = numpy.array(text[text.index("(") + 1:text.index(")")].split(), dtype=float).reshape(-1, 2)
    assert numpy.allclose(points[:, 1], [1.8, 1.8, 1.75])
    assert numpy.allclose(points[:, 0], [0.0, 2e-6, 2.1e-6])


# the loop bench's own stimulus and its gates

import loop_bench  # noqa: E402
import sim  # noqa: E402


def test_reference_edges_span_the_run_one_period_apart():
    edges = loop_bench.reference_edges(3e-9, 103e-9)
    assert len(edges) == 6
    assert numpy.allclose(numpy.diff(edges), 20e-9)
    assert edges[0] == 3e-9 and edges[-1] == pytest.approx(103e-9)


def test_bank_point_above_mid_code_turns_the_step_unit_on():
    middle = loop_bench.MID_CODE
    assert loop_bench.Point(18, 0.9, middle + 1, 1e9, 0.1).units_on == (middle, True)
    assert loop_bench.Point(18, 0.9, middle - 1, 1e9, 0.1).units_on == (middle - 1, False)
    assert loop_bench.Point(18, 0.9, middle, 1e9, 0.1).units_on == (middle, False)


def test_point_run_covers_its_cycles_with_fifty_steps_each():
    point = loop_bench.Point(18, 0.9, 24, 1e9, 0.1, cycles=20)
    stop, step = point.times()
    assert stop * 0.9e9 == pytest.approx(loop_bench.SKIP_CYCLES + 20 + 1.5)
    assert 1 / (step * 1.1e9) == pytest.approx(loop_bench.STEPS_PER_CYCLE)


def test_divider_ties_give_n_20():
    ties = dict(loop_bench.divider_ties(20))
    assert ties == {"p0": 0, "p1": 0, "p2": 1, "p3": 0, "ext": 0}


def test_the_decks_take_the_kit_gates_from_the_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "kit_cells", lambda configuration=None: ("sky130_fd_sc_hd__nor2_1",))
    bare = tmp_path / "signoff.spice"
    bare.write_text(".subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(sim.SimulationError, match="extraction"):
        loop.includes(tmp_path / "header.spice", bare)
    built = tmp_path / "cells.spice"
    built.write_text("* sky130_fd_sc_hd__nor2_1, extracted by Magic\n"
                     ".subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y\n.ends\n")
    assert "sky130_fd_sc_hd.spice" not in loop.includes(tmp_path / "header.spice", built)
    assert sim.kit_gates_defined(built) == ""


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        sim.kit_gates_defined(tmp_path / "nothing.spice")


class AlignmentBench:
    """Stands in for the bench: each alignment probe gets feedback edges from first_fb on, 20 ns apart."""

    def __init__(self, folder, first_fb):
        self.folder, self.first_fb, self.vdd, self.ref_rise = folder, first_fb, 1.71, 1e-9
        self.probes = []

    def run(self, name, body, control, tag, minutes=30):
        if name != "alignment":
            raise StopIteration(name)

    def waves(self, stop):
        time = numpy.arange(0, stop, 0.1e-9)
        square = lambda first: ((time >= first) & (((time - first) % 20e-9) < 10e-9)).astype(float) * self.vdd
        return {"time": time, "ref_clk": square(3.1e-9), "fb_clk": square(self.first_fb)}


def run_alignment(monkeypatch, tmp_path, first_fb):
    bench = AlignmentBench(tmp_path, first_fb)
    stops = iter(loop_bench.PROBES)
    monkeypatch.setattr(loop_bench, "pll_deck", lambda bench, band, vctrl, edges, enable, stop: ("", ""))
    monkeypatch.setattr(sim, "read_wrdata", lambda path, names: bench.waves(next(stops)))
    loop_bench.transistor_run(bench, 25, 0.85)


def test_alignment_takes_the_longer_probe_when_the_third_feedback_edge_falls_past_the_short_one(monkeypatch, tmp_path):
    with pytest.raises(StopIteration, match="ten cycles from lock"):
        run_alignment(monkeypatch, tmp_path, 21.1e-9)


def test_alignment_fails_when_the_longer_probe_holds_fewer_than_three_feedback_edges(monkeypatch, tmp_path):
    with pytest.raises(ValueError, match="alignment: 2 feedback and 5 reference edges in 100 ns"):
        run_alignment(monkeypatch, tmp_path, 61.1e-9)
