"""Known-answer tests of the quadrature benches' measurements and of the quad bench's band and vctrl search."""

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import blocks_quad  # noqa: E402
import osc  # noqa: E402
import qdiv_alone  # noqa: E402
import quad  # noqa: E402
import quadpath  # noqa: E402
import sim  # noqa: E402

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
def test_outputs_that_do_not_halve_the_clock_read_180(divide):
    run = outputs(numpy.arange(0, 20e-9, 1e-12), divide=divide, iq_deg=91.0)
    assert quadpath.division_failure(run, VDD)
    figures = quadpath.output_figures(run, VDD, 4)
    assert figures["iq_error_deg"] == quadpath.NOT_HALVED_DEG == 180
    # the pins still toggle evenly, so their duty and frequency can be read
    assert figures["duty_error_pct"] == pytest.approx(0, abs=0.01)
    assert figures["output_mhz"] == pytest.approx(1000 / divide, rel=1e-4)
    assert "iq_rise_deg" not in figures


def test_uneven_division_leaves_out_what_it_cannot_read(time):
    # clk_i rises on ck edges 0, 1, 4, 5, 8, ...: one and three clock cycles in turn
    run = outputs(time)
    rises = numpy.concatenate([[start, start + CLOCK] for start in numpy.arange(0, 14e-9, 4 * CLOCK)]) + 0.4e-9
    run["clk_i"] = sum(numpy.interp(time, [moment - 30e-12, moment + 30e-12, moment + 0.47e-9, moment + 0.53e-9],
                                    [0, VDD, VDD, 0], left=0, right=0) for moment in rises)
    assert "[1, 3]" in quadpath.division_failure(run, VDD)
    figures = quadpath.output_figures(run, VDD, 4)
    assert figures["iq_error_deg"] == 180
    assert "duty_q_pct" in figures and "duty_i_pct" not in figures
    assert "duty_error_pct" not in figures and "output_mhz" not in figures


def test_a_flat_pin_reads_180_and_a_missing_pin_fails(time):
    run = outputs(time)
    run["clk_q"] = numpy.zeros_like(time)
    assert quadpath.output_figures(run, VDD, 4)["iq_error_deg"] == 180
    run = outputs(time)
    del run["clk_qb"]
    with pytest.raises(KeyError):
        quadpath.output_figures(run, VDD, 4)


def test_settled_falls_back_to_the_time_window_for_a_stuck_output(time):
    run = outputs(time)
    run["clk_i"] = numpy.full_like(time, VDD)
    with pytest.raises(quadpath.DivisionError):
        quadpath.whole_cycles(run, 2e-9, 3, VDD)
    window, figures, failure = quadpath.settled(run, 2e-9, 12e-9, 3, VDD)
    assert window["time"][0] == pytest.approx(2e-9) and window["time"][-1] == pytest.approx(12e-9)
    assert figures["iq_error_deg"] == 180
    assert "clk_i has" in failure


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


# whole bench measurements on synthetic runs of qdiv_alone's schedule and the quad bench's final run

CK_FIRST = 3.12e-9
CK_TO_I = 0.3e-9


def pulses(time, first, period, duty=0.5, edge=60e-12):
    """Clock from first on, low before it, crossing mid-rail at first and high for duty of the period."""
    starts = numpy.arange(first, time[-1] + period, period)
    corners = numpy.column_stack([starts - edge / 2, starts + edge / 2,
                                  starts + duty * period - edge / 2, starts + duty * period + edge / 2]).ravel()
    return numpy.interp(time, corners, numpy.tile([0.0, VDD, VDD, 0.0], len(starts)), left=0.0, right=0.0)


def divider_run(time, iq_deg=90.0, ibqb_deg=90.0, duty=(0.5, 0.5, 0.5, 0.5), divide=2):
    """ck at 1 GHz from CK_FIRST, each pin its share of a period after the I edge, CK_TO_I after a ck rise."""
    period = divide * CLOCK
    waves = {"time": time, "ck": pulses(time, CK_FIRST, CLOCK)}
    waves["ckb"] = numpy.where(time < CK_FIRST, VDD, VDD - waves["ck"])
    offsets = {"clk_i": 0.0, "clk_q": iq_deg, "clk_ib": 180.0, "clk_qb": 180.0 + ibqb_deg}
    for (name, offset), share in zip(offsets.items(), duty):
        waves[name] = pulses(time, CK_FIRST + CK_TO_I + period * offset / 360, period, share)
        waves[name[4:]] = waves[name]
    return waves


def qdiv_alone_waves(**shape):
    times = qdiv_alone.schedule()
    time = numpy.arange(0, times["stop"], 1e-12)
    waves = divider_run(time, **shape)
    waves.update(vck=numpy.zeros_like(time), vckb=numpy.zeros_like(time), vqdiv=numpy.full_like(time, -0.5e-3),
                 vobuf=numpy.full_like(time, -1e-3))
    return waves, times


def test_qdiv_alone_reads_a_dividing_circuit():
    # clk_qb high 49.7%, so its fall comes 1.08 degrees early: IB to QB falls at 88.42
    waves, times = qdiv_alone_waves(iq_deg=91.2, ibqb_deg=89.5, duty=(0.5, 0.5, 0.5, 0.497))
    notes = []
    figures = qdiv_alone.measure(waves, times, VDD, notes)
    assert not notes
    assert figures["iq_rise_deg"] == pytest.approx(91.2, abs=0.01)
    assert figures["ibqb_fall_deg"] == pytest.approx(88.42, abs=0.01)
    assert figures["iq_error_deg"] == pytest.approx(1.58, abs=0.01)
    assert figures["duty_error_pct"] == pytest.approx(0.3, abs=0.01)
    assert figures["output_mhz"] == pytest.approx(500, rel=1e-4)
    assert figures["ck_to_i_delay_ps"] == pytest.approx(300, abs=0.1)
    assert figures["qdiv_current_ma"] == pytest.approx(0.5, rel=1e-6)
    # in order from the first I edge at 3.42 ns, one ck rise (3.12 ns) after the release at 3.05
    assert figures["startup_ck_cycles"] == 1
    assert figures["iq_supply_deg_per_v"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("divide", [1, 3])
def test_qdiv_alone_reads_180_where_the_outputs_do_not_halve(divide):
    waves, times = qdiv_alone_waves(divide=divide)
    notes = []
    figures = qdiv_alone.measure(waves, times, VDD, notes)
    assert figures["iq_error_deg"] == 180
    assert "not exactly 2" in notes[0]
    # the settled window by time, 7 to 19.5 ns, so ck rises 3.12 to 19.12 ns
    assert figures["startup_ck_cycles"] == 17
    assert figures["ck_duty_pct"] == pytest.approx(50, abs=0.01)
    assert "iq_supply_deg_per_v" not in figures


def test_qdiv_alone_reads_180_where_an_output_sticks():
    waves, times = qdiv_alone_waves()
    waves["clk_i"] = numpy.where(waves["time"] > 5e-9, VDD, 0.0)
    figures = qdiv_alone.measure(waves, times, VDD)
    assert figures["iq_error_deg"] == 180
    # the window is the settled one by time, 7 to 19.5 ns, so ck rises 3.12 to 19.12 ns
    assert figures["startup_ck_cycles"] == 17


def test_qdiv_alone_counts_the_run_where_order_never_comes():
    # Q at 94 degrees is outside the 3 degree start-up tolerance on every cycle
    waves, times = qdiv_alone_waves(iq_deg=94.0)
    notes = []
    figures = qdiv_alone.measure(waves, times, VDD, notes)
    assert figures["iq_error_deg"] == pytest.approx(4.0, abs=0.01)
    # the settled window ends at 17.42 - 0.25 ns, so ck rises 3.12 to 17.12 ns
    assert figures["startup_ck_cycles"] == 15
    assert "never come into quadrature order" in notes[0]
    assert figures["iq_supply_deg_per_v"] == pytest.approx(0, abs=0.01)


def test_qdiv_alone_fails_on_a_missing_or_garbled_waves_file(tmp_path):
    with pytest.raises(sim.SimulationError):
        qdiv_alone.read(tmp_path)
    names = len(qdiv_alone.PROBES) + len(qdiv_alone.CURRENTS)
    waves = tmp_path / "waves.txt"
    waves.write_text(" ".join(["1e-12"] * 2 * names) + "\n" + " ".join(["2e-12"] * (2 * names - 3)) + "\n")
    with pytest.raises(sim.SimulationError):
        qdiv_alone.read(tmp_path)
    waves.write_text(" ".join(["1e-12"] * 2 * names) + "\n" + " ".join(["nan"] * 2 * names) + "\n")
    with pytest.raises(sim.SimulationError):
        qdiv_alone.read(tmp_path)
    waves.write_text("")
    with pytest.raises(sim.SimulationError):
        qdiv_alone.read(tmp_path)
    waves.write_text(" ".join(["1e-12"] * (2 * names - 2)) + "\n")
    with pytest.raises(sim.SimulationError):
        qdiv_alone.read(tmp_path)


def quad_waves(**shape):
    time = numpy.arange(0, quad.SETTLE + (quad.CYCLES + 2.25) * 2 * CLOCK, 1e-12)
    run = divider_run(time, **shape)
    waves = {"time": time, "v(ckd)": run["ck"]}
    waves.update({f"v({net})": run[net] for net in ("ck", "ckb", "clk_i", "clk_ib", "clk_q", "clk_qb")})
    waves.update({f"i({name})": numpy.full_like(time, -1e-3) for name in quad.SUPPLIES})
    return waves


def test_quad_reads_a_dividing_circuit():
    figures = quad.measure(quad_waves(iq_deg=88.8, ibqb_deg=90.4, duty=(0.506, 0.5, 0.5, 0.5)), VDD)
    # clk_i high 50.6%, so the I-to-Q falls come 2.16 degrees later than the rises: 86.64
    assert figures["iq_fall_deg"] == pytest.approx(86.64, abs=0.01)
    assert figures["iq_error_deg"] == pytest.approx(3.36, abs=0.01)
    assert figures["duty_error_pct"] == pytest.approx(0.6, abs=0.01)
    assert figures["ring_mhz"] == pytest.approx(1000, rel=1e-4)


def test_quad_reads_180_where_the_outputs_do_not_halve():
    notes = []
    figures = quad.measure(quad_waves(divide=1), VDD, notes)
    assert figures["iq_error_deg"] == 180
    assert "not exactly 2" in notes[0]
    assert figures["ring_mhz"] == pytest.approx(1000, rel=1e-4)


def test_block_check_lists_outputs_that_do_not_halve():
    found = blocks_quad.failures({"iq_error_deg": 180.0, "pd_output_max_v": 0.0}, "_seed2", "tt", VDD)
    assert "outputs_seed2 do not halve the clock" in found
    assert "duty_error_pct_seed2 could not be measured" in found
