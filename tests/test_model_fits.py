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
    result = fits.fit_pump(0.9, width, charge)
    assert result["pump_vctrl_v"] == [0.9]
    assert result["pump_gain_a"] == [close(70e-6, 1e-6)]
    assert result["pump_offset_c"] == [pytest.approx(3e-15, rel=0, abs=1e-20)]
    assert result["pump_width_s"] == [list(width)]
    assert nominal_parameters().replace(**result).pump_gain_at(1.2) == close(70e-6, 1e-6)


def tables_by_vctrl(gains):
    """Columns of three tables, 5 widths at the ends and 21 at 0.9 V as the model bench takes them."""
    rows = []
    for vctrl, gain in zip((0.45, 0.9, 1.35), gains):
        width, charge = pump_table(gain=gain, outer_gain=gain * 1.1)
        if vctrl != 0.9:
            keep = numpy.isin(numpy.round(width * 1e10), (-10, -2, 0, 2, 10))
            width, charge = width[keep], charge[keep]
        rows += [(vctrl, w, q) for w, q in zip(width, charge)]
    order = numpy.random.default_rng(5).permutation(len(rows))
    return numpy.array(rows)[order].T


@pytest.mark.parametrize("gains", [(60e-6, 70e-6, 84e-6), (84e-6, 70e-6, 60e-6)])
def test_pump_tables_by_vctrl(gains):
    result = fits.fit_pump(*tables_by_vctrl(gains))
    assert result["pump_vctrl_v"] == [0.45, 0.9, 1.35]
    assert result["pump_gain_a"] == [close(gain, 1e-6) for gain in gains]
    assert [len(table) for table in result["pump_width_s"]] == [5, 21, 5]
    params = nominal_parameters().replace(**result)
    assert params.pump_gain_at(0.675) == close(0.5 * (gains[0] + gains[1]), 1e-6)
    assert params.pump_gain_at(0.3) == close(gains[0], 1e-6)
    assert params.pump_gain_at(1.5) == close(gains[2], 1e-6)


def test_pump_two_tables():
    vctrl, width, charge = tables_by_vctrl((60e-6, 70e-6, 84e-6))
    ends = vctrl != 0.9
    result = fits.fit_pump(vctrl[ends], width[ends], charge[ends])
    assert result["pump_vctrl_v"] == [0.45, 1.35]
    assert result["pump_gain_a"] == [close(60e-6, 1e-6), close(84e-6, 1e-6)]


def test_pump_order_does_not_matter_and_swapped_edges_fail():
    width, charge = pump_table()
    shuffled = numpy.random.default_rng(3).permutation(width.size)
    assert fits.fit_pump(0.9, width[shuffled], charge[shuffled])["pump_gain_a"] == [close(70e-6, 1e-6)]
    with pytest.raises(FitError, match="falls"):
        fits.fit_pump(0.9, -width, charge)


def test_pump_rejects_garbled_tables():
    width, charge = pump_table()
    with pytest.raises(FitError):
        fits.fit_pump(0.9, width, charge[:-1])
    with pytest.raises(FitError):
        fits.fit_pump(0.9, width, numpy.where(width == 0, numpy.nan, charge))
    with pytest.raises(FitError):
        fits.fit_pump(0.9, width[width > 0], charge[width > 0])
    with pytest.raises(FitError):
        fits.fit_pump(0.9, numpy.concatenate((width, width[:1])), numpy.concatenate((charge, charge[:1])))
    with pytest.raises(FitError):
        fits.fit_pump(0.9, [], [])
    with pytest.raises(FitError):
        fits.fit_pump(numpy.full(width.size - 1, 0.9), width, charge)
    vctrl, width, charge = tables_by_vctrl((60e-6, 70e-6, 84e-6))
    short = ~((vctrl == 1.35) & (numpy.abs(width) > 0.5e-9))
    with pytest.raises(FitError, match="at 1.35 V"):
        fits.fit_pump(vctrl[short], width[short], charge[short])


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
TUNING_VCTRL = (0.45, 0.65, 1.15, 1.35)


def ring(vctrl, temperature=27.0):
    """A known tuning curve, f = a + b v + c v^3 over its value at 0.9 V, steeper when cold."""
    b = 0.1 - 0.0001 * (temperature - 27)

    def f(v):
        return 0.87 + b * v + 0.05 * v**3

    return f(vctrl) / f(0.9)


def ring_slope(vctrl, temperature=27.0):
    b = 0.1 - 0.0001 * (temperature - 27)
    return (b + 0.15 * vctrl**2) / (0.87 + b * vctrl + 0.05 * vctrl**3)


def truth(temperature, band, vctrl, bank):
    """Known oscillator: 3.2% per band, the ring's tuning by temperature, unequal unit steps."""
    base = 490e6 * 1.033**band * (1 - 0.0005 * (temperature - 27))
    units = bank - 24
    step = 0.011 if units < 0 else 0.0095
    return base * (1 - step) ** units * ring(vctrl, temperature)


def oscillator_points(anchors=(0, 8, 16, 24, 31), codes=(0, 48), drop=None, tuning_vctrl=TUNING_VCTRL):
    rows = []
    for temperature in TEMPERATURES:
        for band in sorted(set(anchors) | set(TUNING)):
            rows.append((temperature, band, 0.9, 24))
        for band in TUNING:
            for vctrl in tuning_vctrl:
                rows.append((temperature, band, vctrl, 24))
            for bank in codes:
                rows.append((temperature, band, 0.9, bank))
    rows = [row for row in rows if row != drop]
    columns = numpy.array(rows).T
    return (*columns, numpy.array([truth(*row) for row in rows]))


def fitted_oscillator(low=0.45, high=1.35, **changes):
    from model.oscillator import Oscillator

    params = nominal_parameters().replace(**fits.fit_oscillator(*oscillator_points(**changes), vmid_v=0.9),
                                          tuning_low_v=low, tuning_high_v=high)
    return params, Oscillator(params)


def test_oscillator_recovers_known_tuning():
    result = fits.fit_oscillator(*oscillator_points(), vmid_v=0.9)
    assert result["temperatures_c"] == list(TEMPERATURES)
    assert result["tuning_vctrl_v"] == [0.45, 0.65, 0.9, 1.15, 1.35]
    for index, temperature in enumerate(TEMPERATURES):
        assert result["tuning_band"][index] == list(TUNING)
        expected = [close(ring(v, temperature), 1e-12) for v in result["tuning_vctrl_v"]]
        assert result["tuning_ratio"][index] == [expected] * 2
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


@pytest.mark.parametrize("temperature", TEMPERATURES)
def test_local_slope_of_the_fit_on_a_known_curve(temperature):
    # the measured points themselves, and Kvco/f at vmid, vwl and vwh within 1.5% and 2.5%
    params, oscillator = fitted_oscillator()
    for band in TUNING:
        base = oscillator.base_hz(band, 24, temperature)
        for vctrl in params.tuning_vctrl_v:
            assert oscillator.frequency_hz(band, 24, temperature, vctrl) == close(
                truth(temperature, band, vctrl, 24), 1e-9)
        for vctrl, tolerance in ((0.9, 0.015), (0.65, 0.025), (1.15, 0.025)):
            exact = ring_slope(vctrl, temperature)
            assert oscillator.kvco_over_f(band, temperature, vctrl) == close(exact, tolerance)
            # a bank code scales f and leaves Kvco/f
            law = oscillator.law(band, 30, temperature)
            value, slope = law.at(vctrl)
            assert slope / value == close(oscillator.kvco_over_f(band, temperature, vctrl), 1e-12)
        assert oscillator.law(band, 30, temperature).at(0.9)[0] == close(base * 0.9905**6, 1e-9)


def test_the_slope_tolerance_catches_a_factor_of_two():
    # the pinned quadratic through the same points misses vmid by more than the fit, and a curve
    # twice as steep misses by far more than the tolerance
    params, oscillator = fitted_oscillator()
    offset = numpy.array(TUNING_VCTRL) - 0.9
    design = numpy.column_stack((offset, offset**2))
    (gain, _), *_ = numpy.linalg.lstsq(design, ring(numpy.array(TUNING_VCTRL)) - 1, rcond=None)
    exact = ring_slope(0.9)
    fitted = oscillator.kvco_over_f(16, 27.0, 0.9)
    assert abs(fitted / exact - 1) < 0.015 < abs(gain / exact - 1)
    steep = params.replace(tuning_ratio=[[[1 + 2 * (r - 1) for r in curve] for curve in row]
                                         for row in params.tuning_ratio])
    from model.oscillator import Oscillator

    assert Oscillator(steep).kvco_over_f(16, 27.0, 0.9) == close(2 * fitted, 0.03)


def test_the_fitted_curve_rises_and_is_straight_beyond_the_points():
    params, oscillator = fitted_oscillator(low=0.3, high=1.5)
    grid = numpy.linspace(0.3, 1.5, 1201)
    for temperature in (-40.0, 0.0, 27.0, 80.0, 125.0):
        for band in (0, 4, 10, 16, 31):
            values = [oscillator.frequency_hz(band, 24, temperature, v) for v in grid]
            assert numpy.all(numpy.diff(values) > 0)
    law = oscillator.law(16, 24, 27.0)
    end = law.at(1.35)[1]
    assert law.at(1.4)[0] - law.at(1.35)[0] == close(0.05 * end, 1e-9)

    # held outside the tuning range with no slope
    _, narrow = fitted_oscillator(low=0.5, high=1.3)
    held = narrow.law(16, 24, 27.0)
    assert held.at(1.4) == (held.at(1.3)[0], 0.0)
    assert held.at(0.4) == (held.at(0.5)[0], 0.0)
    assert narrow.kvco_over_f(16, 27.0, 1.3) == 0.0 < narrow.kvco_over_f(16, 27.0, 1.29)


def test_monotone_slopes_match_scipy_pchip():
    from scipy.interpolate import PchipInterpolator

    from model.oscillator import TuningCurve, monotone_slopes

    # unequal steps, one flat stretch and one turn, so every branch of the slope rule runs
    x = [0.45, 0.65, 0.849, 1.15, 1.35, 1.5]
    for y in ([0.91, 0.95, 1.0, 1.06, 1.09, 1.1], [0.9, 0.95, 0.95, 1.1, 1.3, 1.2], [1.0, 0.5, 0.45, 0.44, 0.2, 0.1]):
        reference = PchipInterpolator(x, y)
        assert monotone_slopes(x, y) == pytest.approx(reference.derivative()(x).tolist(), abs=1e-12)
        curve = TuningCurve(x, y, 0.0, 2.0)
        for v in numpy.linspace(0.45, 1.5, 97):
            value, slope = curve.at(v)
            assert value == pytest.approx(float(reference(v)), abs=1e-12)
            assert slope == pytest.approx(float(reference.derivative()(v)), abs=1e-9)
    assert monotone_slopes([0.0, 1.0], [1.0, 3.0]) == [2.0, 2.0]
    with pytest.raises(ValueError):
        monotone_slopes([0.0, 1.0, 1.0], [1.0, 2.0, 3.0])


def test_a_straight_law_keeps_its_slope():
    # three points on a line, as the plan's set holds, give exactly its gain
    from model.oscillator import Oscillator

    p = nominal_parameters()
    oscillator = Oscillator(p)
    assert oscillator.kvco_over_f(16, 27.0, 0.9) == close(0.15, 1e-12)
    assert oscillator.kvco_over_f(16, 27.0, 0.65) == close(0.15 / (1 - 0.15 * 0.25), 1e-12)


def test_oscillator_rejects_missing_points():
    with pytest.raises(FitError, match="bands 0 and 31"):
        fits.fit_oscillator(*oscillator_points(anchors=(0, 8, 16, 24)), vmid_v=0.9)
    with pytest.raises(FitError, match="both sides"):
        fits.fit_oscillator(*oscillator_points(codes=(48,)), vmid_v=0.9)
    wide = (0.45, 0.65, 0.8, 1.0, 1.15, 1.35)
    fits.fit_oscillator(*oscillator_points(tuning_vctrl=wide), vmid_v=0.9)
    with pytest.raises(FitError, match="not at"):
        fits.fit_oscillator(*oscillator_points(drop=(125.0, 16, 1.35, 24), tuning_vctrl=wide), vmid_v=0.9)
    with pytest.raises(FitError, match="two or more"):
        fits.fit_oscillator(*oscillator_points(drop=(27.0, 4, 0.65, 24)), vmid_v=0.9)
    with pytest.raises(FitError, match="two or more"):
        fits.fit_oscillator(*oscillator_points(tuning_vctrl=(0.45, 0.65, 1.35)), vmid_v=0.9)
    columns = oscillator_points()
    with pytest.raises(FitError):
        fits.fit_oscillator(*columns[:4], columns[4][:-1], vmid_v=0.9)
    with pytest.raises(FitError):
        fits.fit_oscillator(*columns[:4], -columns[4], vmid_v=0.9)


def test_a_curve_that_does_not_rise_fails():
    *columns, frequency = oscillator_points()
    temperature, band, vctrl, bank = columns
    swapped = frequency.copy()
    low = numpy.flatnonzero((temperature == 27) & (band == 16) & (vctrl == 0.65) & (bank == 24))[0]
    high = numpy.flatnonzero((temperature == 27) & (band == 16) & (vctrl == 1.15) & (bank == 24))[0]
    swapped[[low, high]] = swapped[[high, low]]
    with pytest.raises(FitError, match="does not rise"):
        fits.fit_oscillator(*columns, swapped, vmid_v=0.9)

    # a dip below vmid's own frequency just above it
    dipped = frequency.copy()
    dipped[high] = frequency[numpy.flatnonzero((temperature == 27) & (band == 16) & (vctrl == 0.9)
                                               & (bank == 24))[0]] * 0.999
    with pytest.raises(FitError, match="does not rise"):
        fits.fit_oscillator(*columns, dipped, vmid_v=0.9)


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
    result = fits.fit_pole(frequency, transfer)
    assert result["pole_hz"] == close(80e6, 2e-3)
    assert result["vtoi_delay_s"] == pytest.approx(0, abs=2e-12)
    with pytest.raises(FitError):
        fits.fit_pole(frequency[:50], transfer[:50])


# the model bench's grid: 10 points a decade from 1 MHz to 3 GHz
BENCH_GRID = numpy.geomspace(1e6, 3e9, round(10 * math.log10(3e3)) + 1)


def lag_with_delay(frequency, pole, delay, gain=2.4e-5):
    s = 2j * math.pi * frequency
    return gain * numpy.exp(-s * delay) / (1 + s / (2 * math.pi * pole))


@pytest.mark.parametrize("grid", [BENCH_GRID, numpy.geomspace(1e5, 3e9, 400)])
@pytest.mark.parametrize("pole, delay", [(87e6, 0.8e-9), (87e6, 0.4e-9), (150e6, 1.6e-9)])
def test_pole_and_excess_delay(grid, pole, delay):
    result = fits.fit_pole(grid, lag_with_delay(grid, pole, delay))
    assert result["pole_hz"] == close(pole, 0.01)
    assert result["vtoi_delay_s"] == close(delay, 0.03)


def test_measured_phase_at_1p27_mhz():
    # -1.2 deg at 1.27 MHz with the -3 dB point at 87 MHz is about 0.8 ns beyond the pole
    transfer = lag_with_delay(BENCH_GRID, 87e6, 0.8e-9)
    index = numpy.argmin(numpy.abs(BENCH_GRID - 1.27e6))
    assert math.degrees(numpy.angle(transfer[index])) == pytest.approx(-1.2, abs=0.05)
    assert fits.fit_pole(BENCH_GRID, transfer)["vtoi_delay_s"] == close(0.8e-9, 0.03)


def test_pole_sign_of_gain_and_phase():
    transfer = lag_with_delay(BENCH_GRID, 87e6, 0.8e-9)
    inverted = fits.fit_pole(BENCH_GRID, -transfer)
    assert inverted["vtoi_delay_s"] == close(0.8e-9, 0.03)
    with pytest.raises(FitError, match="leads"):
        fits.fit_pole(BENCH_GRID, numpy.conj(transfer))


def test_pole_rejects_other_shapes_and_garbled_input():
    s = 2j * math.pi * BENCH_GRID
    notch = lag_with_delay(BENCH_GRID, 87e6, 0) * (1 + s / (2 * math.pi * 3e6)) / (1 + s / (2 * math.pi * 2e6))
    with pytest.raises(FitError, match="miss"):
        fits.fit_pole(BENCH_GRID, notch)
    transfer = lag_with_delay(BENCH_GRID, 87e6, 0.8e-9)
    with pytest.raises(FitError, match="not near zero"):
        fits.fit_pole(BENCH_GRID, 1j * transfer)
    with pytest.raises(FitError):
        fits.fit_pole(BENCH_GRID, numpy.where(BENCH_GRID > 1e8, numpy.nan, transfer))
    with pytest.raises(FitError):
        fits.fit_pole(BENCH_GRID[:-1], transfer)
    with pytest.raises(FitError, match="3 or more"):
        fits.fit_pole(BENCH_GRID[BENCH_GRID > 4e6], transfer[BENCH_GRID > 4e6])


# V-to-I doublets, pole and delay

# the benches' grid: 10 points a decade from 10 Hz to 3 GHz
AC_GRID = numpy.geomspace(10, 3e9, round(10 * math.log10(3e8)) + 1)

# about the chain at ss_hot in band 25
SLOW, FAST = (1.13, 38e-6), (1.027, 0.28e-6)


def vtoi(frequency, doublets=(), pole=140e6, delay=1.0e-9, gain=2.8e-4):
    s = 2j * math.pi * frequency
    response = lag_with_delay(frequency, pole, delay, gain)
    for ratio, tau in doublets:
        response = response * (1 + s * tau / ratio) / (1 + s * tau)
    return response


def assert_doublets(result, doublets):
    assert len(result["vtoi_doublet_ratio"]) == len(doublets)
    for ratio, tau, (expected_ratio, expected_tau) in zip(result["vtoi_doublet_ratio"], result["vtoi_doublet_tau_s"],
                                                          doublets):
        assert ratio - 1 == close(expected_ratio - 1, 0.03)
        assert tau == close(expected_tau, 0.03)


@pytest.mark.parametrize("doublets", [[SLOW, FAST], [SLOW], [(1.05, 30e-6)], [(0.87, 30e-6)], [(1.1, 2e-6)]])
def test_vtoi_doublets_pole_and_delay(doublets):
    result = fits.fit_vtoi(AC_GRID, vtoi(AC_GRID, doublets))
    assert_doublets(result, doublets)
    assert result["pole_hz"] == close(140e6, 0.01)
    assert result["vtoi_delay_s"] == close(1.0e-9, 0.03)


def test_vtoi_without_a_doublet_fits_none():
    result = fits.fit_vtoi(AC_GRID, vtoi(AC_GRID, [], pole=87e6, delay=0.8e-9))
    assert (result["vtoi_doublet_ratio"], result["vtoi_doublet_tau_s"]) == ([], [])
    assert result["pole_hz"] == close(87e6, 0.01)
    assert result["vtoi_delay_s"] == close(0.8e-9, 0.03)


def test_vtoi_doublets_are_given_slowest_first_in_either_order():
    assert_doublets(fits.fit_vtoi(AC_GRID, vtoi(AC_GRID, [FAST, SLOW])), [SLOW, FAST])


def test_vtoi_sign_of_gain_and_phase():
    transfer = vtoi(AC_GRID, [SLOW])
    assert_doublets(fits.fit_vtoi(AC_GRID, -transfer), [SLOW])
    with pytest.raises(FitError):
        fits.fit_vtoi(AC_GRID, numpy.conj(transfer))


def test_vtoi_fails_without_the_doublet_in_view():
    # from 100 kHz the slow doublet's DC end is out of view; from 50 Hz a 300 Hz doublet is too close
    transfer = vtoi(AC_GRID, [SLOW, FAST])
    above = AC_GRID >= 1e5
    with pytest.raises(FitError, match="not in view"):
        fits.fit_vtoi(AC_GRID[above], transfer[above])
    grid = AC_GRID[AC_GRID >= 50]
    with pytest.raises(FitError):
        fits.fit_vtoi(grid, vtoi(grid, [(1.13, 1 / (2 * math.pi * 300))]))


def test_vtoi_fails_on_more_doublets_than_allowed_or_garbled_input():
    # doublets at 4.2 kHz, 60 kHz and 900 kHz; two that lie closer would pass as one
    spread = [SLOW, (1.1, 2.65e-6), (1.1, 0.177e-6)]
    three = vtoi(AC_GRID, spread)
    with pytest.raises(FitError, match="no fit with up to 2 doublets"):
        fits.fit_vtoi(AC_GRID, three)
    assert_doublets(fits.fit_vtoi(AC_GRID, three, most=3), spread)
    transfer = vtoi(AC_GRID, [SLOW])
    with pytest.raises(FitError):
        fits.fit_vtoi(AC_GRID, numpy.where(AC_GRID > 1e3, numpy.nan, transfer))
    with pytest.raises(FitError):
        fits.fit_vtoi(AC_GRID[:-1], transfer)
    with pytest.raises(FitError):
        fits.fit_vtoi(AC_GRID[::-1], transfer[::-1])
    with pytest.raises(FitError):
        fits.fit_vtoi(AC_GRID, numpy.zeros_like(transfer))


# V-to-I fits of several bands

def vtoi_fit(pole, delay, doublets):
    return {"pole_hz": pole, "vtoi_delay_s": delay, "vtoi_doublet_ratio": [d[0] for d in doublets],
            "vtoi_doublet_tau_s": [d[1] for d in doublets]}


def test_vtoi_by_band_fills_out_a_band_with_fewer_doublets():
    # ss_hot: band 16 shows the slow doublet only, band 25 both
    found = fits.vtoi_by_band([25, 16], [vtoi_fit(142e6, 0.99e-9, [SLOW, FAST]),
                                         vtoi_fit(141e6, 1.17e-9, [(1.05, 32e-6)])])
    assert found == {"vtoi_band": [16, 25], "pole_hz": [141e6, 142e6], "vtoi_delay_s": [1.17e-9, 0.99e-9],
                     "vtoi_doublet_ratio": [[1.05, 1.0], [1.13, 1.027]],
                     "vtoi_doublet_tau_s": [[32e-6, 0.28e-6], [38e-6, 0.28e-6]]}

    # a fast doublet alone takes the fast place
    found = fits.vtoi_by_band([16, 25], [vtoi_fit(141e6, 1e-9, [(1.02, 0.3e-6)]), vtoi_fit(142e6, 1e-9, [SLOW, FAST])])
    assert found["vtoi_doublet_ratio"][0] == [1.0, 1.02]
    assert found["vtoi_doublet_tau_s"][0] == [38e-6, 0.3e-6]

    # no doublet anywhere, and one band alone
    found = fits.vtoi_by_band([12, 18], [vtoi_fit(290e6, 0.07e-9, []), vtoi_fit(215e6, 0.5e-9, [])])
    assert found["vtoi_doublet_ratio"] == [[], []]
    assert fits.vtoi_by_band([18], [vtoi_fit(215e6, 0.5e-9, [SLOW])])["vtoi_doublet_tau_s"] == [[38e-6]]


def test_vtoi_by_band_takes_the_nearest_full_band():
    found = fits.vtoi_by_band([4, 16, 28], [vtoi_fit(1e8, 0.0, [(1.1, 50e-6), (1.02, 1e-6)]),
                                            vtoi_fit(1e8, 0.0, [(1.05, 30e-6)]),
                                            vtoi_fit(1e8, 0.0, [(1.1, 20e-6), (1.02, 0.2e-6)])])
    assert found["vtoi_doublet_tau_s"][1] == [30e-6, 1e-6]
    found = fits.vtoi_by_band([4, 18, 28], [vtoi_fit(1e8, 0.0, [(1.1, 50e-6), (1.02, 1e-6)]),
                                            vtoi_fit(1e8, 0.0, [(1.05, 30e-6)]),
                                            vtoi_fit(1e8, 0.0, [(1.1, 20e-6), (1.02, 0.2e-6)])])
    assert found["vtoi_doublet_tau_s"][1] == [30e-6, 0.2e-6]


@pytest.mark.parametrize("bands, fitted", [
    ([16], []),
    ([], []),
    ([16, 16], [vtoi_fit(1e8, 0.0, []), vtoi_fit(1e8, 0.0, [])]),
    ([32], [vtoi_fit(1e8, 0.0, [])]),
    ([16.5], [vtoi_fit(1e8, 0.0, [])]),
    ([16], [{"pole_hz": 1e8, "vtoi_delay_s": 0.0, "vtoi_doublet_ratio": []}]),
    ([16], [{**vtoi_fit(1e8, 0.0, [SLOW]), "vtoi_doublet_tau_s": []}]),
    ([16], [vtoi_fit(math.nan, 0.0, [])]),
    ([16], [vtoi_fit(-1e8, 0.0, [])]),
    ([16], [vtoi_fit(1e8, 0.0, [(1.1, -3e-5)])]),
    ([16], [{**vtoi_fit(1e8, 0.0, []), "pole_hz": "80M"}]),
    # two slow doublets that both match the slowest of three
    ([16, 25], [vtoi_fit(1e8, 0.0, [(1.1, 40e-6), (1.05, 30e-6)]),
                vtoi_fit(1e8, 0.0, [(1.1, 50e-6), (1.05, 5e-6), (1.02, 0.5e-6)])]),
])
def test_vtoi_by_band_garbled_fails(bands, fitted):
    with pytest.raises(FitError):
        fits.vtoi_by_band(bands, fitted)


# tuning range, fixed share and its filter

def softplus(x):
    return numpy.logaddexp(0, x)


def tail_curve(vctrl, low=0.40, high=1.42, width=0.03, gain=18e-6, base=1.9e-3):
    """Tail current whose slope is gain between two logistic edges, half of it at each."""
    return base + gain * width * (softplus((vctrl - low) / width) - softplus((vctrl - high) / width))


WIDE = numpy.arange(0.0, 1.8001, 0.005)


@pytest.mark.parametrize("low, high", [(0.40, 1.42), (0.52, 1.30)])
def test_tuning_range_from_the_tail_current(low, high):
    result = fits.fit_tuning_range(WIDE, tail_curve(WIDE, low, high), 0.9)
    assert result["tuning_low_v"] == pytest.approx(low, abs=0.005)
    assert result["tuning_high_v"] == pytest.approx(high, abs=0.005)
    reversed_order = fits.fit_tuning_range(WIDE[::-1], tail_curve(WIDE, low, high)[::-1], 0.9)
    assert reversed_order == result
    frequency = fits.fit_tuning_range(WIDE, 5e5 * tail_curve(WIDE, low, high), 0.9)
    assert frequency["tuning_low_v"] == pytest.approx(result["tuning_low_v"], abs=1e-9)
    assert nominal_parameters().replace(**result).tuning_high_v == result["tuning_high_v"]


def test_tuning_range_fails_on_a_falling_or_unflattened_curve():
    curve = tail_curve(WIDE)
    with pytest.raises(FitError, match="rise"):
        fits.fit_tuning_range(WIDE, -curve, 0.9)
    with pytest.raises(FitError, match="flatten"):
        fits.fit_tuning_range(WIDE, 1e-3 + 18e-6 * WIDE, 0.9)
    narrow = (WIDE >= 0.45) & (WIDE <= 1.35)
    with pytest.raises(FitError, match="flatten"):
        fits.fit_tuning_range(WIDE[narrow], curve[narrow], 0.9)
    with pytest.raises(FitError, match="vmid"):
        fits.fit_tuning_range(WIDE[WIDE < 0.8], curve[WIDE < 0.8], 0.9)
    with pytest.raises(FitError):
        fits.fit_tuning_range(WIDE, numpy.where(WIDE > 1.0, numpy.nan, curve), 0.9)
    with pytest.raises(FitError):
        fits.fit_tuning_range(WIDE, curve[:-1], 0.9)


def test_tuning_range_runs_to_a_rail_only_when_the_sweep_reaches_it():
    straight = 1e-3 + 18e-6 * WIDE
    result = fits.fit_tuning_range(WIDE, straight, 0.9, rails_v=(0.0, 1.8))
    assert result == {"tuning_low_v": 0.0, "tuning_high_v": 1.8}
    # flattens at the top, straight to the bottom rail
    curve = tail_curve(WIDE, low=-1.0, high=1.30)
    one_side = fits.fit_tuning_range(WIDE, curve, 0.9, rails_v=(0.0, 1.8))
    assert one_side["tuning_low_v"] == 0.0
    assert one_side["tuning_high_v"] == pytest.approx(1.30, abs=0.005)
    short = WIDE >= 0.2
    with pytest.raises(FitError, match="bottom"):
        fits.fit_tuning_range(WIDE[short], straight[short], 0.9, rails_v=(0.0, 1.8))


def test_pole_allows_a_small_doublet_and_refuses_a_large_one():
    s = 2j * math.pi * BENCH_GRID
    base = lag_with_delay(BENCH_GRID, 87e6, 0.8e-9)
    small = base * (1 + s / (2 * math.pi * 300e3)) / (1 + s / (2 * math.pi * 290e3))
    assert fits.fit_pole(BENCH_GRID, small)["pole_hz"] == close(87e6, 0.02)
    large = base * (1 + s / (2 * math.pi * 300e3)) / (1 + s / (2 * math.pi * 250e3))
    with pytest.raises(FitError, match="miss"):
        fits.fit_pole(BENCH_GRID, large)


def test_fixed_share():
    assert fits.fit_fixed_share(2.0e-3, 1.78e-3)["fixed_share"] == close(0.89, 1e-12)
    assert fits.fit_fixed_share(2.0e-3, 1.0e-3)["fixed_share"] == close(0.5, 1e-12)
    with pytest.raises(FitError, match="below"):
        fits.fit_fixed_share(1.78e-3, 2.0e-3)
    with pytest.raises(FitError, match="positive"):
        fits.fit_fixed_share(-2.0e-3, -1.78e-3)
    for garbled in (math.nan, None, "1.78m", True):
        with pytest.raises(FitError):
            fits.fit_fixed_share(2.0e-3, garbled)


def band_change(tau, share=0.89, ratio=1.032, change=1e-6, stop=None, points=4000):
    """Tail current through a band change at change: the V-to-I share at once, the fixed share with tau."""
    stop = change + 4 * tau if stop is None else stop
    time = numpy.linspace(0, stop, points)
    before = 2.0e-3
    after = before * ratio
    since = numpy.clip(time - change, 0, None)
    slow = share * (after - before) * (1 - numpy.exp(-since / tau))
    fast = (1 - share) * (after - before) * (1 - numpy.exp(-since / 3e-9))
    return time, before + fast + slow


@pytest.mark.parametrize("ratio", [1.032, 1 / 1.032])
@pytest.mark.parametrize("tau", [16e-6, 8e-6])
def test_fixed_filter_time_constant(tau, ratio):
    time, tail = band_change(tau, ratio=ratio)
    assert fits.fit_fixed_filter(time, tail, 1e-6)["fixed_filter_tau_s"] == close(tau, 1e-3)


@pytest.mark.parametrize("ratio", [1.032, 1 / 1.032])
@pytest.mark.parametrize("share", [0.022, -0.042, 0.5])
def test_fixed_filter_gives_the_slow_share_with_its_sign(share, ratio):
    time, tail = band_change(30e-6, share=share, ratio=ratio)
    found = fits.fit_fixed_filter(time, tail, 1e-6, skip_s=5e-6)
    assert found["band_step_slow_share"] == close(share, 0.01)
    assert found["fixed_filter_tau_s"] == close(30e-6, 1e-3)


def test_fixed_filter_refuses_a_change_without_a_step():
    time = numpy.linspace(0, 130e-6, 4000)
    since = numpy.clip(time - 1e-6, 0, None)
    bump = 2.0e-3 + 1e-5 * numpy.exp(-since / 30e-6) * (time > 1e-6)
    with pytest.raises(FitError, match="no share"):
        fits.fit_fixed_filter(time, bump, 1e-6)
    time, tail = band_change(30e-6, share=-1.5)
    with pytest.raises(FitError, match="no share"):
        fits.fit_fixed_filter(time, tail, 1e-6)


def test_fixed_filter_fails_on_short_or_garbled_records():
    time, tail = band_change(16e-6, stop=1e-6 + 20e-6)
    with pytest.raises(FitError, match="three"):
        fits.fit_fixed_filter(time, tail, 1e-6)
    time, tail = band_change(16e-6)
    with pytest.raises(FitError, match="outside"):
        fits.fit_fixed_filter(time, tail, 2 * time[-1])
    with pytest.raises(FitError):
        fits.fit_fixed_filter(time, numpy.where(time > 5e-6, numpy.nan, tail), 1e-6)
    with pytest.raises(FitError):
        fits.fit_fixed_filter(time, tail[:-1], 1e-6)
    with pytest.raises(FitError, match="does not move"):
        fits.fit_fixed_filter(time, numpy.full_like(time, 2e-3), 1e-6)
    with pytest.raises(FitError):
        fits.fit_fixed_filter(time, 2e-3 + 1e-6 * numpy.sin(time / 5e-6), 1e-6)


def test_leakage_picks_the_largest_in_both_orders():
    assert fits.fit_leakage([0.45, 1.35], [1e-9, -5e-9]) == -5e-9
    assert fits.fit_leakage([0.45, 1.35], [-5e-9, 1e-9]) == -5e-9
    assert fits.fit_leakage([0.45, 1.35], [7e-9, -5e-9]) == 7e-9
    with pytest.raises(FitError):
        fits.fit_leakage([0.45, 1.35], [1e-9])
