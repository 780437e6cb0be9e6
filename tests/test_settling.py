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

LAW = settling.Law(1.0e9, 0.15, 0.05, 0.9, 0.45, 1.35)
N = 20
F_REF = 50e6
ORIGIN = 15e-9
POLE = 200e6
DELAY = 0.5e-9
DIVIDER = 0.3e-9


# the law

def test_law_at_vmid_slope_and_ends():
    assert LAW.frequency(0.9) == pytest.approx(1.0e9)
    assert LAW.frequency(1.0) == pytest.approx(1.0e9 * (1 + 0.015 + 0.0005))
    assert LAW.frequency(0.8) == pytest.approx(1.0e9 * (1 - 0.015 + 0.0005))
    assert LAW.frequency(1.6) == LAW.frequency(1.35)
    assert LAW.frequency(0.1) == LAW.frequency(0.45)


def test_law_is_the_models_own():
    params = nominal_parameters()
    oscillator = Oscillator(params)
    for band in (4, 16, 23):
        for bank in (20, 24, 30):
            law = settling.law_at(params, band, bank)
            for vctrl in (0.3, 0.65, 0.9, 1.2, 1.5):
                assert law.frequency(vctrl) == pytest.approx(
                    oscillator.frequency_hz(band, bank, params.temperature_c, vctrl), rel=1e-12)


@pytest.mark.parametrize("values", [(1e9, -0.15, 0.0, 0.9, 0.45, 1.35), (0.0, 0.15, 0.0, 0.9, 0.45, 1.35),
                                    (1e9, 0.15, 0.0, 1.5, 0.45, 1.35), (1e9, math.nan, 0.0, 0.9, 0.45, 1.35)])
def test_an_unusable_law_fails(values):
    with pytest.raises(ValueError):
        settling.Law(*values)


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
