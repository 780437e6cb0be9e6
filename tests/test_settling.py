"""The settling run's behavioural oscillator and divider: its law, and its edges in ngspice."""

import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import settling  # noqa: E402
import sim  # noqa: E402
from model.oscillator import Oscillator  # noqa: E402
from model.parameters import nominal_parameters  # noqa: E402

POINTS_V = (0.45, 0.65, 0.8, 0.9, 1.0, 1.15, 1.35)


def ring_hz(vctrl):
    """A known ring law, f = a + b v + c v^3."""
    return 1.0e9 * (0.87 + 0.1 * numpy.asarray(vctrl) + 0.05 * numpy.asarray(vctrl) ** 3) / 0.99645


LAW = settling.Law(POINTS_V, ring_hz(POINTS_V), 0.4, 1.4)
N = 20
F_REF = 50e6
ORIGIN = 15e-9
POLE = 200e6
DELAY = 0.5e-9
DIVIDER = 0.3e-9


# the law

def test_law_runs_through_the_points_and_follows_the_curve_between_them():
    for vctrl in POINTS_V:
        assert LAW.frequency(vctrl) == pytest.approx(ring_hz(vctrl), rel=1e-12)
    for vctrl in numpy.linspace(0.46, 1.34, 45):
        assert LAW.frequency(vctrl) == pytest.approx(ring_hz(vctrl), rel=2e-4)
        exact = (0.1 + 0.15 * vctrl**2) / (0.87 + 0.1 * vctrl + 0.05 * vctrl**3)
        assert LAW.kvco_over_f(vctrl) == pytest.approx(exact, rel=0.03)
    grid = numpy.linspace(0.3, 1.5, 601)
    assert numpy.all(numpy.diff(LAW.frequency(grid[(grid > 0.4) & (grid < 1.4)])) > 0)


def test_law_is_straight_beyond_the_points_and_held_outside_the_range():
    end = LAW.frequency(1.35)
    assert LAW.frequency(1.39) - end == pytest.approx(4 * (LAW.frequency(1.36) - end), rel=1e-9)
    assert LAW.frequency(0.41) - LAW.frequency(0.45) == pytest.approx(
        4 * (LAW.frequency(0.44) - LAW.frequency(0.45)), rel=1e-9)
    assert LAW.frequency(1.6) == LAW.frequency(1.4)
    assert LAW.frequency(0.1) == LAW.frequency(0.4)
    assert LAW.kvco_over_f(1.45) == 0.0


def test_a_straight_law_gives_its_gain():
    law = settling.Law((0.5, 0.9, 1.3), 1e9 * (1 + 0.15 * (numpy.array([0.5, 0.9, 1.3]) - 0.9)), 0.45, 1.35)
    assert law.kvco_over_f(0.9) == pytest.approx(0.15, rel=1e-12)
    assert law.frequency(1.0) == pytest.approx(1.015e9, rel=1e-12)


def test_law_comes_from_the_points_of_its_band_and_bank():
    rows = [(125.0, 18, v, 24, float(ring_hz(v))) for v in POINTS_V]
    rows += [(125.0, 18, 0.9, 23, 1.02e9), (125.0, 17, 0.9, 24, 0.97e9), (125.0, 17, 1.0, 24, 0.99e9)]
    law = settling.measured_law(rows[::-1], 18, 24, 0.4, 1.4)
    assert law.vctrl_v.tolist() == list(POINTS_V)
    assert law.frequency(0.8) == pytest.approx(ring_hz(0.8), rel=1e-12)
    with pytest.raises(ValueError, match="three"):
        settling.measured_law(rows, 17, 24, 0.4, 1.4)
    with pytest.raises(ValueError, match="temperature"):
        settling.measured_law(rows + [(27.0, 18, 1.2, 24, 1.05e9)], 18, 24, 0.4, 1.4)


def test_the_points_law_differs_from_a_model_that_misfits_them():
    # the model from a fit twice as steep as the points: the law the settling run uses keeps to the points
    from model import fits
    from model.oscillator import Oscillator

    params = nominal_parameters()
    rows = []
    for band in (0, 16, 31):
        rows.append((27.0, band, 0.9, 24, params.band_f_hz[1][band]))
    for vctrl in set(POINTS_V) - {0.9}:
        rows.append((27.0, 16, vctrl, 24, params.band_f_hz[1][16] * float(ring_hz(vctrl) / ring_hz(0.9))))
    rows += [(27.0, 16, 0.9, 23, params.band_f_hz[1][16] * 1.012), (27.0, 16, 0.9, 25, params.band_f_hz[1][16] / 1.012)]
    fitted = params.replace(**fits.fit_oscillator(*zip(*rows), vmid_v=0.9))
    steep = fitted.replace(tuning_ratio=[[[1 + 2 * (r - 1) for r in curve] for curve in row]
                                         for row in fitted.tuning_ratio])
    law = settling.measured_law(rows, 16, 24, params.tuning_low_v, params.tuning_high_v)
    for vctrl in (0.7, 0.9, 1.1):
        good = Oscillator(fitted).kvco_over_f(16, 27.0, vctrl)
        wrong = Oscillator(steep).kvco_over_f(16, 27.0, vctrl)
        assert law.kvco_over_f(vctrl) == pytest.approx(good, rel=0.01)
        assert wrong > 1.8 * law.kvco_over_f(vctrl)


@pytest.mark.parametrize("points, frequencies, low, high", [
    ((0.5, 0.9, 1.3), (1.1e9, 1.0e9, 1.2e9), 0.45, 1.35),
    ((0.5, 0.9, 0.9), (0.9e9, 1.0e9, 1.1e9), 0.45, 1.35),
    ((0.5, 0.9), (0.9e9, 1.0e9), 0.45, 1.35),
    ((0.5, 0.9, 1.3), (0.0, 1.0e9, 1.1e9), 0.45, 1.35),
    ((0.5, 0.9, 1.3), (0.9e9, math.nan, 1.1e9), 0.45, 1.35),
    ((0.5, 0.9, 1.3), (0.9e9, 1.0e9, 1.1e9), 1.35, 0.45),
    ((0.5, 0.9, 1.3), (0.9e9, 1.0e9), 0.45, 1.35)])
def test_an_unusable_law_fails(points, frequencies, low, high):
    with pytest.raises(ValueError):
        settling.Law(points, frequencies, low, high)


def test_the_ngspice_expression_is_the_law(tmp_path):
    deck = "\n".join(["* the law as a B source", "vctrl vctrl 0 0.9", f"bf f 0 v={LAW.expression('vctrl')}",
                      ".control", "dc vctrl 0.3 1.5 0.005", "wrdata law.txt v(f)", ".endc", ".end", ""])
    sim.run(deck, tmp_path, "law", minutes=2)
    data = numpy.loadtxt(tmp_path / "law.txt")
    assert data.shape[0] == 241
    assert numpy.max(numpy.abs(data[:, 1] / LAW.frequency(data[:, 0]) - 1)) < 1e-9


@pytest.mark.parametrize("change", [{"pole_hz": -1.0}, {"delay_s": -1e-12}, {"divider_s": math.nan}, {"n": 0},
                                    {"doublets": [(1.1, -1e-6)]}, {"doublets": [(math.nan, 1e-6)]}])
def test_an_unusable_core_fails(change):
    arguments = dict(name="osc_divider", law=LAW, n=N, f_ref=F_REF, pole_hz=POLE, delay_s=DELAY, divider_s=DIVIDER,
                     origin_s=ORIGIN, vdd=1.8) | change
    with pytest.raises(ValueError):
        settling.core(**arguments)


# the core in ngspice, vctrl from a source

def run_core(folder, vctrl, delay=DELAY, stop=1.2e-6):
    text = settling.core("osc_divider", LAW, N, F_REF, POLE, delay, DIVIDER, ORIGIN, 1.8)
    deck = "\n".join(["* behavioural oscillator and divider", text, f"vctrl vctrl 0 {vctrl}",
                      "xosc vctrl fb_src osc_divider", ".ic v(xosc.tau)=0", ".options method=trap", ".control",
                      f"tran 10p {stop:g} 0 {settling.EDGE_RAMP / 2:g}", "wrdata core.txt v(fb_src)", ".endc", ".end", ""])
    sim.run(deck, folder, "core", minutes=2)
    data = sim.read_wrdata(Path(folder) / "core.txt", ["fb"])
    return measure.crossings(data["time"], data["fb"], 0.9, "rise")


def test_constant_vctrl_gives_n_periods_of_the_law(tmp_path):
    vctrl = 0.95
    edges = run_core(tmp_path, vctrl)

    # the divided clock gains 1 - f / (N f_ref) a second, its divider delay shifting it by that times the delay
    slope = 1 - LAW.frequency(vctrl) / (N * F_REF)
    index = numpy.arange(edges.size)
    expected = (ORIGIN + index / F_REF - slope * DIVIDER) / (1 - slope)
    assert edges.size == 60
    assert numpy.max(numpy.abs(edges - expected)) < 0.05e-12
    assert numpy.mean(numpy.diff(edges)) == pytest.approx(N / LAW.frequency(vctrl), rel=1e-9)


def test_at_the_lock_point_the_edges_stay_on_the_reference_grid(tmp_path):
    vctrl = 0.9
    edges = run_core(tmp_path, vctrl, stop=0.4e-6)
    assert numpy.max(numpy.abs(edges - (ORIGIN + numpy.arange(edges.size) / F_REF))) < 0.05e-12


def step_edges(folder, text, moment, before, after, stop):
    """Rising edges of the divided clock of a behavioural core whose vctrl steps at moment."""
    deck = "\n".join(["* behavioural oscillator and divider, vctrl step", text,
                      f"vctrl vctrl 0 pwl(0 {before} {moment} {before} {moment + 1e-12} {after})",
                      "xosc vctrl fb_src osc_divider", ".ic v(xosc.tau)=0", ".options method=trap", ".control",
                      f"tran 10p {stop} 0 {settling.EDGE_RAMP / 2:g}", "wrdata core.txt v(fb_src)", ".endc", ".end", ""])
    sim.run(deck, folder, "step", minutes=2)
    data = sim.read_wrdata(folder / "core.txt", ["fb"])
    return measure.crossings(data["time"], data["fb"], 0.9, "rise")


@pytest.mark.parametrize("delay", [DELAY, 0.0])
def test_a_vctrl_step_lags_by_the_pole_and_the_delay(tmp_path, delay):
    # 50 mV at 200 ns: far after the step the divided clock runs fast, late by both time constants
    moment, before, after = 200e-9, 0.9, 0.95
    text = settling.core("osc_divider", LAW, N, F_REF, POLE, delay, DIVIDER, ORIGIN, 1.8)
    edges = step_edges(tmp_path, text, moment, before, after, "1.2u")
    slope = 1 - LAW.frequency(after) / (N * F_REF)
    lag = 1 / (2 * math.pi * POLE) + delay
    index = numpy.arange(edges.size)
    expected = (ORIGIN + index / F_REF - slope * (DIVIDER + moment + lag)) / (1 - slope)
    late = edges > moment + 40e-9
    assert late.sum() > 40
    assert numpy.max(numpy.abs(edges[late] - expected[late])) < 0.2e-12
    assert numpy.max(numpy.abs(edges[edges < moment] - (ORIGIN + index[edges < moment] / F_REF))) < 0.05e-12


@pytest.mark.parametrize("ratio, tau", [(1.25, 300e-9), (0.8, 300e-9), (1.25, 150e-9)])
def test_a_vctrl_step_through_a_doublet(tmp_path, ratio, tau):
    # 50 mV at 100 ns: the frequency moves 1 / ratio of the way at once, then the rest with tau
    moment, before, after = 100e-9, 0.9, 0.95
    text = settling.core("osc_divider", LAW, N, F_REF, POLE, DELAY, DIVIDER, ORIGIN, 1.8, doublets=[(ratio, tau)])
    edges = step_edges(tmp_path, text, moment, before, after, "1.5u")
    middles = (edges[1:] + edges[:-1]) / 2
    frequency = N / numpy.diff(edges)
    late = middles > moment + 40e-9
    assert late.sum() > 50
    change = LAW.frequency(after) - LAW.frequency(before)
    since = middles[late] - moment - 1 / (2 * math.pi * POLE) - DELAY
    expected = LAW.frequency(before + (after - before) * (1 - (1 - 1 / ratio) * numpy.exp(-since / tau)))
    assert numpy.max(numpy.abs(frequency[late] - expected)) < 0.01 * abs(change)
