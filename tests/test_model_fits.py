import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import fits  # noqa: E402
from model.fits import FitError  # noqa: E402
from model.parameters import nominal_parameters  # noqa: E402


def close(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


# pump charge table

def pump_table(gain=70e-6, offset=3e-15, outer_gain=78e-6):
    """Charge per cycle: gain near zero, outer_gain past 0.4 ns, as source-node tails give."""
    width = numpy.linspace(-1e-9, 1e-9, 21)
    extra = (outer_gain - gain) * numpy.sign(width) * numpy.clip(numpy.abs(width) - 0.4e-9, 0, None)
    return width, offset + gain * width + extra


def test_pump_gain_and_offset():
    width, charge = pump_table()
    result = fits.fit_pump(width, charge)
    assert result["pump_gain_a"] == close(70e-6, 1e-6)
    assert result["pump_offset_c"] == pytest.approx(3e-15, rel=0, abs=1e-20)
    assert result["pump_width_s"] == list(width)


def test_pump_order_does_not_matter_and_swapped_edges_show():
    width, charge = pump_table()
    shuffled = numpy.random.default_rng(3).permutation(width.size)
    assert fits.fit_pump(width[shuffled], charge[shuffled])["pump_gain_a"] == close(70e-6, 1e-6)
    swapped = fits.fit_pump(-width, charge)
    assert swapped["pump_gain_a"] == close(-70e-6, 1e-6)


def test_pump_rejects_garbled_tables():
    width, charge = pump_table()
    with pytest.raises(FitError):
        fits.fit_pump(width, charge[:-1])
    with pytest.raises(FitError):
        fits.fit_pump(width, numpy.where(width == 0, numpy.nan, charge))
    with pytest.raises(FitError):
        fits.fit_pump(width[width > 0], charge[width > 0])
    with pytest.raises(FitError):
        fits.fit_pump(numpy.concatenate((width, width[:1])), numpy.concatenate((charge, charge[:1])))
    with pytest.raises(FitError):
        fits.fit_pump([], [])


# vctrl node

def node_impedance(r, c1, c2, frequency):
    s = 2j * math.pi * frequency
    return 1 / (s * c2 + 1 / (r + 1 / (s * c1)) + 1e-12)


FREQUENCY = numpy.geomspace(10e3, 1e9, 60)


@pytest.mark.parametrize("values", [(16e3, 36e-12, 1.7e-12), (18e3, 40e-12, 1.5e-12)])
def test_node_recovers_r_c1_c2(values):
    r, c1, c2 = values
    result = fits.fit_vctrl_node(FREQUENCY, node_impedance(r, c1, c2, FREQUENCY))
    assert result["r_ohm"] == close(r, 1e-3)
    assert result["c1_f"] == close(c1, 1e-3)
    assert result["c2_f"] == close(c2, 1e-3)


def test_node_rejects_other_networks_and_garbled_input():
    s = 2j * math.pi * FREQUENCY
    with pytest.raises(FitError):
        fits.fit_vctrl_node(FREQUENCY, 1 / (s * 2e-12))
    with pytest.raises(FitError):
        fits.fit_vctrl_node(FREQUENCY, 1e4 + 0 * s)
    impedance = node_impedance(16e3, 36e-12, 1.5e-12, FREQUENCY)
    with pytest.raises(FitError):
        fits.fit_vctrl_node(FREQUENCY[::-1], impedance[::-1])
    with pytest.raises(FitError):
        fits.fit_vctrl_node(FREQUENCY, impedance[:-1])
    with pytest.raises(FitError):
        fits.fit_vctrl_node(FREQUENCY, numpy.where(FREQUENCY > 1e6, numpy.nan, impedance))


# oscillator points

TEMPERATURES = (-40.0, 27.0, 125.0)
TUNING = (4, 16)


def truth(temperature, band, vctrl, bank):
    """Known oscillator: 3.2% per band, Kvco/f and curvature by temperature, unequal unit steps."""
    gain = 0.15 + 0.0002 * temperature
    curvature = -0.03
    offset = vctrl - 0.9
    base = 490e6 * 1.033**band * (1 - 0.0005 * (temperature - 27))
    units = bank - 24
    step = 0.011 if units < 0 else 0.0095
    return base * (1 - step) ** units * (1 + gain * offset + curvature * offset**2)


def oscillator_points(anchors=(0, 8, 16, 24, 31), codes=(0, 48), drop=None):
    rows = []
    for temperature in TEMPERATURES:
        for band in sorted(set(anchors) | set(TUNING)):
            rows.append((temperature, band, 0.9, 24))
        for band in TUNING:
            for vctrl in (0.45, 1.35):
                rows.append((temperature, band, vctrl, 24))
            for bank in codes:
                rows.append((temperature, band, 0.9, bank))
    rows = [row for row in rows if row != drop]
    columns = numpy.array(rows).T
    return (*columns, numpy.array([truth(*row) for row in rows]))


def test_oscillator_recovers_known_tuning():
    result = fits.fit_oscillator(*oscillator_points(), vmid_v=0.9)
    assert result["temperatures_c"] == list(TEMPERATURES)
    for index, temperature in enumerate(TEMPERATURES):
        assert result["tuning_band"][index] == list(TUNING)
        assert result["kvco_over_f_per_v"][index] == [close(0.15 + 0.0002 * temperature, 1e-9)] * 2
        assert result["tuning_curvature_per_v2"][index] == [close(-0.03, 1e-9)] * 2
        assert result["unit_step_below"][index] == [close(0.011, 1e-9)] * 2
        assert result["unit_step_above"][index] == [close(0.0095, 1e-9)] * 2
        table = result["band_f_hz"][index]
        assert len(table) == 32
        for band in range(32):
            assert table[band] == close(truth(temperature, band, 0.9, 24), 1e-3)


def test_oscillator_fit_loads_into_the_model():
    fitted = fits.fit_oscillator(*oscillator_points(), vmid_v=0.9)
    params = nominal_parameters().replace(**fitted)
    assert params.band_f_hz[1][16] == close(truth(27.0, 16, 0.9, 24), 1e-9)


def test_oscillator_rejects_missing_points():
    with pytest.raises(FitError, match="bands 0 and 31"):
        fits.fit_oscillator(*oscillator_points(anchors=(0, 8, 16, 24)), vmid_v=0.9)
    with pytest.raises(FitError, match="both sides"):
        fits.fit_oscillator(*oscillator_points(codes=(48,)), vmid_v=0.9)
    with pytest.raises(FitError, match="same number"):
        fits.fit_oscillator(*oscillator_points(drop=(125.0, 16, 1.35, 24)), vmid_v=0.9)
    columns = oscillator_points()
    with pytest.raises(FitError):
        fits.fit_oscillator(*columns[:4], columns[4][:-1], vmid_v=0.9)
    with pytest.raises(FitError):
        fits.fit_oscillator(*columns[:4], -columns[4], vmid_v=0.9)


# preset, pole and leakage

@pytest.mark.parametrize("start", [0.0, 1.8])
def test_preset_time_constant(start):
    time = numpy.linspace(0, 1e-6, 2001)
    vctrl = 0.9 + (start - 0.9) * numpy.exp(-time / 120e-9)
    assert fits.fit_preset(time, vctrl, 0.9)["preset_tau_s"] == close(120e-9, 1e-3)


def test_preset_takes_the_slow_share():
    time = numpy.linspace(0, 2e-6, 4001)
    gap = 0.6 * numpy.exp(-time / 120e-9) + 0.3 * numpy.exp(-time / 15e-9)
    assert fits.fit_preset(time, 0.9 - gap, 0.9)["preset_tau_s"] == close(120e-9, 1e-3)


def test_preset_fails_when_it_never_settles():
    time = numpy.linspace(0, 1e-6, 101)
    with pytest.raises(FitError):
        fits.fit_preset(time, numpy.zeros_like(time), 0.9)
    with pytest.raises(FitError):
        fits.fit_preset(time, numpy.full_like(time, 0.9), 0.9)
    with pytest.raises(FitError):
        fits.fit_preset(time, 0.9 - 0.9 * numpy.exp(time / 200e-9), 0.9)


def test_pole_of_first_order_lag():
    frequency = numpy.geomspace(1e6, 1e9, 300)
    transfer = 2.5e8 / (1 + 1j * frequency / 80e6)
    assert fits.fit_pole(frequency, transfer)["pole_hz"] == close(80e6, 2e-3)
    with pytest.raises(FitError):
        fits.fit_pole(frequency[:50], transfer[:50])


def test_leakage_picks_the_largest_in_both_orders():
    assert fits.fit_leakage([0.45, 1.35], [1e-9, -5e-9]) == -5e-9
    assert fits.fit_leakage([0.45, 1.35], [-5e-9, 1e-9]) == -5e-9
    assert fits.fit_leakage([0.45, 1.35], [7e-9, -5e-9]) == 7e-9
    with pytest.raises(FitError):
        fits.fit_leakage([0.45, 1.35], [1e-9])
