import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.linear import LinearLoop, loop_figures, minus_3db_hz, phase_margin_deg  # noqa: E402
from model.oscillator import Oscillator  # noqa: E402
from model.parameters import nominal_parameters  # noqa: E402

FN = 100e3


def textbook(zeta, frequency):
    """Type-2 second-order loop: open loop and closed loop at natural frequency FN."""
    s = 2j * math.pi * frequency
    wn = 2 * math.pi * FN
    open_loop = wn**2 * (1 + 2 * zeta * s / wn) / s**2
    return open_loop, open_loop / (1 + open_loop)


def closed_form_bandwidth(zeta):
    a = 1 + 2 * zeta**2
    return FN * math.sqrt(a + math.sqrt(a**2 + 1))


GRID = numpy.geomspace(1e3, 10e6, 3000)


# textbook second-order loop

def test_textbook_bandwidth_is_2_06_fn():
    _, closed = textbook(1 / math.sqrt(2), GRID)
    assert minus_3db_hz(GRID, closed) / FN == pytest.approx(2.058, abs=0.005)


@pytest.mark.parametrize("zeta", [0.5, 1.0, 2.0])
def test_textbook_bandwidth_closed_form(zeta):
    _, closed = textbook(zeta, GRID)
    assert minus_3db_hz(GRID, closed) == pytest.approx(closed_form_bandwidth(zeta), rel=2e-3)


def test_textbook_margin_and_crossover():
    zeta = 1 / math.sqrt(2)
    open_loop, _ = textbook(zeta, GRID)
    margin, crossover = phase_margin_deg(GRID, open_loop)
    x = math.sqrt(2 * zeta**2 + math.sqrt(4 * zeta**4 + 1))
    assert crossover / FN == pytest.approx(x, rel=2e-3)
    assert margin == pytest.approx(math.degrees(math.atan(2 * zeta * x)), abs=0.1)
    # the crossover is not the bandwidth
    assert crossover < 0.8 * closed_form_bandwidth(zeta)


def test_margin_reads_negative_past_minus_180():
    open_loop, _ = textbook(1 / math.sqrt(2), GRID)
    delayed = open_loop * numpy.exp(-2j * math.pi * GRID * 2.5e-6)
    margin, _ = phase_margin_deg(GRID, delayed)
    assert margin < 0


def test_bandwidth_and_margin_reject_bad_input():
    _, closed = textbook(0.7, GRID)
    with pytest.raises(ValueError):
        minus_3db_hz(GRID[::-1], closed[::-1])
    with pytest.raises(ValueError):
        minus_3db_hz(GRID, numpy.where(GRID > 1e5, numpy.nan, closed))
    with pytest.raises(ValueError):
        minus_3db_hz(GRID[:1000], closed[:1001])
    with pytest.raises(ValueError, match="no -3 dB"):
        minus_3db_hz(GRID[GRID < 50e3], closed[GRID < 50e3])
    with pytest.raises(ValueError, match="unity-gain"):
        phase_margin_deg(GRID[GRID < 50e3], textbook(0.7, GRID[GRID < 50e3])[0])


# the model's own linear loop

def second_order_parameters(zeta, natural_hz):
    """The plan's pump and Kvco/f with R and C1 set for natural_hz and zeta, C2 and the pole negligible.

    natural_hz is kept far below f_ref, because the sampled loop's proportional path lags by half
    a reference period once C2 no longer smooths it, which moves the bandwidth by 1% at 100 kHz.
    """
    p = nominal_parameters()
    gain = p.pump_gain_a[0] * p.f_ref_hz * 0.15
    wn = 2 * math.pi * natural_hz
    c1 = gain / wn**2
    return p.replace(c1_f=c1, r_ohm=2 * zeta * wn / gain, c2_f=c1 * 1e-5, pole_hz=[1e12],
                     divider_delay_s=1e-15, preset_tau_s=1e-3)


def test_model_reads_textbook_bandwidth():
    natural = 20e3
    linear = LinearLoop(second_order_parameters(1 / math.sqrt(2), natural), 20, vctrl_v=0.9)
    assert linear.kvco_over_f == pytest.approx(0.15)
    figures = linear.figures(low_hz=100.0)
    assert figures["bandwidth_hz"] / natural == pytest.approx(2.058, rel=0.004)
    assert figures["margin_deg"] == pytest.approx(65.5, abs=0.2)


def continuous_open_loop(p, frequency, kvco_over_f):
    """The plan's loop in continuous time, with the pole, the V-to-I delay and the divider delay."""
    s = 2j * math.pi * frequency
    node = 1 / (s * p.c2_f + 1 / (p.r_ohm + 1 / (s * p.c1_f)))
    return (p.pump_gain_a[0] * p.f_ref_hz * kvco_over_f * node / (1 + s / (2 * math.pi * p.pole_hz[0]))
            * numpy.exp(-s * (p.divider_delay_s + p.vtoi_delay_s[0])) / s)


@pytest.mark.parametrize("delay", [0.0, 0.8e-9, 5e-9])
def test_model_matches_continuous_loop_below_crossover(delay):
    p = nominal_parameters().replace(vtoi_delay_s=[delay])
    linear = LinearLoop(p, 20, vctrl_v=0.9)
    frequency = numpy.geomspace(1e4, 2e6, 50)
    ratio = linear.open_loop(frequency) / continuous_open_loop(p, frequency, 0.15)
    assert numpy.abs(ratio) == pytest.approx(1, abs=0.01)
    assert numpy.degrees(numpy.angle(ratio)) == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("delay", [0.0, 0.8e-9, 5e-9])
def test_sampled_loop_is_the_alias_sum_of_the_continuous_one(delay):
    """Charge impulses sampled at the reference edges: L(z) = Kq f_ref sum over m of G(s + j m w_ref)."""
    p = nominal_parameters().replace(vtoi_delay_s=[delay])
    linear = LinearLoop(p, 20, vctrl_v=0.9)
    frequency = numpy.array([1e5, 1.3e6, 5e6, 20e6])
    images = numpy.arange(-4000, 4001)
    s = 2j * math.pi * (frequency[:, None] + images[None, :] * p.f_ref_hz)
    node = 1 / (s * p.c2_f + 1 / (p.r_ohm + 1 / (s * p.c1_f)))
    each = (node / (1 + s / (2 * math.pi * p.pole_hz[0])) * numpy.exp(-s * (p.divider_delay_s + delay))
            * linear.kvco_over_f / s)
    expected = linear.pump_gain_a * p.f_ref_hz * each.sum(axis=1)
    assert linear.open_loop(frequency) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("delay", [2e-9, 5e-9])
def test_vtoi_delay_costs_margin(delay):
    # the delay's phase at crossover, less a little that the images give back
    p = nominal_parameters()
    base = LinearLoop(p, 20).figures()
    delayed = LinearLoop(p.replace(vtoi_delay_s=[delay]), 20).figures()
    share = (base["margin_deg"] - delayed["margin_deg"]) / (360 * base["crossover_hz"] * delay)
    assert 0.7 < share < 1.05


def test_noise_transfers_carry_the_vtoi_delay():
    p = nominal_parameters()
    frequency = numpy.array([20e6])
    for name in ("current_to_output", "resistor_to_output"):
        base = getattr(LinearLoop(p, 20), name)(frequency)
        delayed_loop = LinearLoop(p.replace(vtoi_delay_s=[5e-9]), 20)
        delayed = getattr(delayed_loop, name)(frequency)
        own = numpy.exp(-2j * math.pi * frequency * 5e-9) * delayed_loop.error_transfer(frequency)
        expected = base / LinearLoop(p, 20).error_transfer(frequency) * own
        assert delayed == pytest.approx(expected, rel=1e-9)


# about the chain at ss_hot in band 25: 4.2 kHz and 570 kHz
DOUBLETS = {"vtoi_doublet_ratio": [[1.13, 1.027]], "vtoi_doublet_tau_s": [[38e-6, 0.28e-6]]}


@pytest.mark.parametrize("ratios", [[1.13], [0.87], [1.13, 1.027]])
def test_doublets_lower_the_gain_above_them_by_their_ratio(ratios):
    p = nominal_parameters()
    doublet = p.replace(vtoi_doublet_ratio=[ratios], vtoi_doublet_tau_s=[[38e-6, 0.28e-6][:len(ratios)]])
    plain, slowed = LinearLoop(p, 20), LinearLoop(doublet, 20)
    high = numpy.array([1.5e7, 2.4e7])
    assert slowed.open_loop(high) * math.prod(ratios) == pytest.approx(plain.open_loop(high), rel=2e-3)

    # far below the slowest the gain is the oscillator points' own
    low = numpy.array([20.0])
    assert slowed.open_loop(low) == pytest.approx(plain.open_loop(low), rel=2e-3)


# band 4 as ss_hot's band 25, band 16 as its band 16 with the fast doublet absent
BY_BAND = {"vtoi_band": [4, 16], "pole_hz": [80e6, 80e6], "vtoi_delay_s": [0.0, 0.0],
           "vtoi_doublet_ratio": [[1.13, 1.027], [1.05, 1.0]], "vtoi_doublet_tau_s": [[38e-6, 0.28e-6], [32e-6, 0.28e-6]]}


def high_gain(params, band):
    return abs(LinearLoop(params, 20, vctrl_v=0.9, band=band).open_loop(numpy.array([1.5e7]))[0])


@pytest.mark.parametrize("swap", [False, True])
def test_gain_between_two_bands_lies_between_theirs(swap):
    rows = {key: value[::-1] if swap and key != "vtoi_band" else value for key, value in BY_BAND.items()}
    p = nominal_parameters().replace(**rows)
    plain = high_gain(nominal_parameters(), 10)
    ends = sorted(high_gain(p, band) for band in (4, 16))
    assert ends[0] < high_gain(p, 10) < ends[1]
    assert ends[1] / ends[0] == pytest.approx(1.13 * 1.027 / 1.05, rel=3e-3)

    # halfway, each doublet's ratio is the mean of the two bands'
    assert high_gain(p, 10) * 1.09 * 1.0135 == pytest.approx(plain, rel=3e-3)


def test_gain_outside_the_bands_is_held():
    p = nominal_parameters().replace(**BY_BAND)
    assert high_gain(p, 0) == pytest.approx(high_gain(p, 4), rel=1e-12)
    assert high_gain(p, 31) == pytest.approx(high_gain(p, 16), rel=1e-12)
    assert high_gain(p, 0) != pytest.approx(high_gain(p, 31), rel=0.05)


def test_pole_and_delay_follow_the_band():
    p = nominal_parameters().replace(**{**BY_BAND, "pole_hz": [140e6, 280e6], "vtoi_delay_s": [1.2e-9, 0.4e-9]})
    assert p.vtoi_at(7)[:2] == (pytest.approx(175e6), pytest.approx(1.0e-9))
    assert p.vtoi_at(2)[:2] == (pytest.approx(140e6), pytest.approx(1.2e-9))
    assert p.vtoi_at(20)[:2] == (pytest.approx(280e6), pytest.approx(0.4e-9))
    margins = [LinearLoop(p, 20, band=band).figures()["margin_deg"] for band in (4, 10, 16)]
    assert margins[0] < margins[1] < margins[2]


def test_doublets_follow_the_continuous_loop():
    p = nominal_parameters().replace(**DOUBLETS)
    linear = LinearLoop(p, 20, vctrl_v=0.9)
    frequency = numpy.geomspace(1e3, 2e6, 50)
    s = 2j * math.pi * frequency
    doublets = (1 + s * 38e-6 / 1.13) / (1 + s * 38e-6) * (1 + s * 0.28e-6 / 1.027) / (1 + s * 0.28e-6)
    ratio = linear.open_loop(frequency) / (continuous_open_loop(p, frequency, 0.15) * doublets)
    assert numpy.abs(ratio) == pytest.approx(1, abs=0.01)
    assert numpy.degrees(numpy.angle(ratio)) == pytest.approx(0, abs=0.5)


def test_doublets_slow_the_loop_and_reach_the_noise_transfers():
    p = nominal_parameters()
    base = LinearLoop(p, 20).figures()
    slowed = LinearLoop(p.replace(**DOUBLETS), 20).figures()
    assert slowed["bandwidth_hz"] < 0.9 * base["bandwidth_hz"]
    frequency = numpy.array([20e6])
    for name in ("current_to_output", "resistor_to_output"):
        plain_loop, doublet_loop = LinearLoop(p, 20), LinearLoop(p.replace(**DOUBLETS), 20)
        expected = (getattr(plain_loop, name)(frequency) / plain_loop.error_transfer(frequency)
                    * doublet_loop.error_transfer(frequency) / (1.13 * 1.027))
        assert getattr(doublet_loop, name)(frequency) == pytest.approx(expected, rel=1e-3)


def test_plan_loop_bandwidth_and_margin():
    p = nominal_parameters()
    figures = LinearLoop(p, 20, vctrl_v=0.9).figures()
    reference_gain = continuous_open_loop(p, GRID, 0.15)
    margin, crossover = phase_margin_deg(GRID, reference_gain)
    bandwidth = minus_3db_hz(GRID, reference_gain / (1 + reference_gain))

    # against the continuous loop
    assert figures["bandwidth_hz"] == pytest.approx(bandwidth, rel=0.02)
    assert figures["margin_deg"] == pytest.approx(margin, abs=1.0)

    # against the plan's figures: crossover 1.3 MHz, bandwidth 2.1 MHz, margin about 60 deg
    assert figures["crossover_hz"] == pytest.approx(1.3e6, rel=0.05)
    assert figures["bandwidth_hz"] == pytest.approx(2.1e6, rel=0.1)
    assert 55 <= figures["margin_deg"] <= 70


def test_gain_and_delay_move_the_figures_the_right_way():
    p = nominal_parameters()
    base = LinearLoop(p, 20).figures()
    doubled = LinearLoop(p.replace(pump_gain_a=[2 * p.pump_gain_a[0]]), 20).figures()
    delayed = LinearLoop(p.replace(divider_delay_s=10e-9), 20).figures()
    slow_pole = LinearLoop(p.replace(pole_hz=[p.pole_hz[0] / (2 * math.pi)]), 20).figures()
    assert doubled["bandwidth_hz"] > 1.5 * base["bandwidth_hz"]
    assert delayed["margin_deg"] < base["margin_deg"] - 3
    assert slow_pole["margin_deg"] < base["margin_deg"] - 3


def test_loop_figures_pick_the_worst_in_both_orders():
    p = nominal_parameters()
    oscillator = Oscillator(p)
    bands = [oscillator.search_band(n, p.temperature_c) for n in (13, 20)]
    high, low = [0.18, 0.12], [0.12, 0.18]
    rows = {}
    for name, order in (("low20", high), ("low13", low)):
        q = p.replace(tuning_band=[list(bands) for _ in p.temperatures_c],
                      tuning_ratio=[[[1 - 0.45 * k, 1.0, 1 + 0.45 * k] for k in order] for _ in p.temperatures_c])
        rows[name] = loop_figures(q, n_values=(13, 20))
    for name, figures in rows.items():
        bandwidths = [row["bandwidth_hz"] for row in figures["rows"]]
        margins = [row["margin_deg"] for row in figures["rows"]]
        assert figures["bw_min_mhz"] == pytest.approx(min(bandwidths) / 1e6)
        assert figures["bw_max_mhz"] == pytest.approx(max(bandwidths) / 1e6)
        assert figures["pm_min_deg"] == pytest.approx(min(margins))
        assert figures["bw_max_mhz"] > 1.3 * figures["bw_min_mhz"]
        widest = max(figures["rows"], key=lambda row: row["bandwidth_hz"])
        assert widest["n"] == (20 if name == "low13" else 13)
    assert rows["low13"]["bw_max_mhz"] == pytest.approx(rows["low20"]["bw_max_mhz"], rel=0.02)


def pump_by_vctrl(p, gains):
    widths = [-1e-9, -0.2e-9, 0.0, 0.2e-9, 1e-9]
    return p.replace(pump_vctrl_v=[0.45, 0.9, 1.35], pump_width_s=[widths] * 3,
                     pump_charge_c=[[gain * w for w in widths] for gain in gains],
                     pump_gain_a=list(gains), pump_offset_c=[0.0] * 3)


@pytest.mark.parametrize("gains", [(50e-6, 72e-6, 100e-6), (100e-6, 72e-6, 50e-6)])
def test_rows_take_the_pump_gain_at_their_vctrl(gains):
    p = pump_by_vctrl(nominal_parameters(), gains)
    figures = loop_figures(p, n_values=(20,))
    by_vctrl = {row["vctrl_v"]: row for row in figures["rows"]}
    low, high = gains[0] + (gains[1] - gains[0]) * 0.2 / 0.45, gains[1] + (gains[2] - gains[1]) * 0.25 / 0.45
    assert by_vctrl[0.65]["pump_gain_a"] == pytest.approx(low, rel=1e-9)
    assert by_vctrl[0.9]["pump_gain_a"] == pytest.approx(72e-6, rel=1e-9)
    assert by_vctrl[1.15]["pump_gain_a"] == pytest.approx(high, rel=1e-9)

    # the gain against vctrl outweighs Kvco/f's own slope, so the widest row follows the gain
    widest = max(figures["rows"], key=lambda row: row["bandwidth_hz"])
    narrowest = min(figures["rows"], key=lambda row: row["bandwidth_hz"])
    assert (widest["vctrl_v"], narrowest["vctrl_v"]) == ((1.15, 0.65) if gains[2] > gains[0] else (0.65, 1.15))
    assert figures["bw_max_mhz"] == pytest.approx(widest["bandwidth_hz"] / 1e6)
    flat = loop_figures(nominal_parameters(), n_values=(20,))
    assert figures["bw_max_mhz"] > 1.08 * flat["bw_max_mhz"]


def test_step_response_settles_with_the_right_sign():
    linear = LinearLoop(nominal_parameters(), 20)
    errors = linear.step_response(1e-9, 400)
    assert errors[0] == 1e-9
    assert 0 < errors[1] < errors[0]
    assert abs(errors[-1]) < 1e-13
