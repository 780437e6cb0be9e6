import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import runs  # noqa: E402
from model.linear import LinearLoop  # noqa: E402
from model.loop import SampledLoop  # noqa: E402
from model.oscillator import Oscillator  # noqa: E402
from model.parameters import nominal_parameters  # noqa: E402

P = nominal_parameters()
PERIOD = P.period_s


def close(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


def open_loop(params=P, n=20, **where):
    """Pump off and PFD held, as during the band search."""
    loop = SampledLoop(params, n=n, **where)
    loop.cp_en = False
    loop.pfd_rst = True
    return loop


def pump_tables(gains, vctrl=(0.45, 0.9, 1.35)):
    """Straight pump tables of the given gains near zero, on unequal width grids."""
    widths = [[-1e-9, -0.2e-9, 0.0, 0.2e-9, 1e-9], [w * 1e-10 for w in range(-10, 11)],
              [-1e-9, -0.3e-9, 0.0, 0.3e-9, 1e-9]][:len(gains)]
    return {"pump_vctrl_v": list(vctrl[:len(gains)]), "pump_width_s": widths,
            "pump_charge_c": [[gain * w for w in table] for gain, table in zip(gains, widths)],
            "pump_gain_a": list(gains), "pump_offset_c": [0.0] * len(gains)}


# against the linearisation

VARIANTS = {
    "plan": P,
    "pump by vctrl": P.replace(**pump_tables((50e-6, 60e-6, 90e-6))),
    "delay": P.replace(vtoi_delay_s=[8e-9]),
    "doublets": P.replace(vtoi_doublet_ratio=[[1.13, 1.027]], vtoi_doublet_tau_s=[[38e-6, 0.28e-6]]),
    # N = 20 locks in band 22, between these two
    "by band": P.replace(vtoi_band=[16, 28], pole_hz=[40e6, 80e6], vtoi_delay_s=[4e-9, 0.0],
                         vtoi_doublet_ratio=[[1.13, 1.0], [1.05, 1.027]],
                         vtoi_doublet_tau_s=[[38e-6, 0.28e-6], [32e-6, 0.28e-6]]),
}


@pytest.mark.parametrize("name", VARIANTS)
@pytest.mark.parametrize("start", [-20e-12, 20e-12])
def test_small_step_follows_the_linear_loop(start, name):
    params = VARIANTS[name]
    sampled = runs.phase_step(params, 20, start, 150)
    loop = runs.locked_loop(params, 20)
    linear = LinearLoop(params, 20, vctrl_v=loop.vctrl_v).step_response(start, 150)
    assert sampled[0] == close(start, 1e-3)
    assert numpy.max(numpy.abs(sampled - linear)) < 0.01 * abs(start)

    # the variant moves the response by more than the tolerance
    if name != "plan":
        plan = LinearLoop(P, 20, vctrl_v=loop.vctrl_v).step_response(start, 150)
        assert numpy.max(numpy.abs(sampled - plan)) > 0.03 * abs(start)


def test_charge_follows_vctrl_between_tables():
    params = P.replace(**pump_tables((60e-6, 72e-6)))
    loop = SampledLoop(params, n=20)
    expected = {0.3: 60e-6, 0.45: 60e-6, 0.675: 66e-6, 0.9: 72e-6, 1.2: 72e-6}
    for vctrl, gain in expected.items():
        loop.set_state(vctrl_v=vctrl)
        for width in (-0.5e-9, -0.1e-9, 0.15e-9, 0.7e-9):
            assert loop.charge(width) == close(gain * width, 1e-9)

    # past every table the measured current continues it
    loop.set_state(vctrl_v=0.675)
    assert loop.charge(1.5e-9) == close(66e-6 * 1e-9 + P.icp_a * 0.5e-9, 1e-9)
    loop.icp_trim = 3
    assert loop.charge(0.15e-9) == close(1.5 * 66e-6 * 0.15e-9, 1e-9)


@pytest.mark.parametrize("start", [-8e-9, -2e-9, 2e-9, 8e-9])
def test_lock_from_a_large_step(start):
    sampled = runs.phase_step(P, 20, start, 400)
    assert numpy.all(numpy.abs(sampled[200:]) < 5e-12)
    if abs(start) <= 2e-9:
        loop = runs.locked_loop(P, 20)
        linear = LinearLoop(P, 20, vctrl_v=loop.vctrl_v).step_response(start, 400)
        assert numpy.max(numpy.abs(sampled - linear)) < 0.02 * abs(start)


def test_trim_code_scales_the_first_correction():
    corrections = []
    for code in (1, 3):
        loop = runs.locked_loop(P, 20)
        loop.icp_trim = code
        loop.shift_reference(-1e-9)
        loop.step()
        errors = []
        for _ in range(2):
            loop.step()
            errors.append(loop.error_s)
        corrections.append(errors[0] - errors[1])
    assert corrections[1] / corrections[0] == close(1.5, 0.02)


def test_lock_from_every_start_phase():
    for n in (13, 20):
        result = runs.worst_start_phase(P, n, phases=16)
        assert None not in result["cycles"]
        assert result["worst_cycles"] <= 150


def test_static_error_balances_offset_and_leakage():
    offset = 7.2e-15
    leakage = 50e-9
    params = P.replace(pump_charge_c=[[q + offset for q in P.pump_charge_c[0]]], pump_offset_c=[offset],
                       leakage_enabled_a=leakage)
    loop = runs.locked_loop(params, 20, settle_cycles=2000)
    expected = -(offset + leakage * PERIOD) / P.pump_gain_a[0]
    assert loop.error_s == close(expected, 0.02)


# bank step

def test_bank_step_sign_and_size():
    up = runs.bank_step(P, 20, units=1)
    down = runs.bank_step(P, 20, units=-1)
    assert 0.5e-9 < up["peak_s"] < 2e-9
    assert -2e-9 < down["peak_s"] < -0.5e-9
    assert not (up["win_hi"] or up["win_lo"] or up["ph_out"])
    small = runs.bank_step(nominal_parameters(unit_step=0.009), 20)
    large = runs.bank_step(nominal_parameters(unit_step=0.016), 20)
    assert large["peak_s"] / small["peak_s"] == close(0.016 / 0.009, 0.05)


# reference stopped, preset, power-down

def test_reference_stopped_with_pump_off_leaves_leakage_only():
    params = P.replace(leakage_disabled_a=10e-9)
    loop = runs.locked_loop(params, 20)
    loop.cp_en = False
    start = P.c1_f * loop.v1 + P.c2_f * loop.vctrl_v
    counts = 0
    for _ in range(100):
        loop.step(reference=False)
        counts += loop.fb_count
    charge = P.c1_f * loop.v1 + P.c2_f * loop.vctrl_v - start
    assert charge == close(10e-9 * 100 * PERIOD, 1e-3)
    assert counts == pytest.approx(100, abs=1)


def test_reference_stopped_with_pump_on_pulls_vctrl_down():
    loop = runs.locked_loop(P, 20)
    start = loop.vctrl_v
    for _ in range(20):
        loop.step(reference=False)
    assert loop.vctrl_v < start - 0.1
    assert loop.error_s < -100e-9
    assert loop.ph_out and not loop.ph_in


def test_preset_time_constant():
    loop = open_loop(vctrl_v=0.0)
    loop.preset = True
    cycles = round(P.preset_tau_s / PERIOD)
    gaps = []
    for _ in range(4):
        for _ in range(cycles):
            loop.step()
        gaps.append(P.vmid_v - loop.vctrl_v)
    assert gaps[3] / gaps[2] == close(math.exp(-1), 0.01)
    assert 0 < gaps[0] < P.vmid_v
    for _ in range(20 * cycles):
        loop.step()
    assert loop.vctrl_v == pytest.approx(P.vmid_v, abs=1e-5)


def test_power_down():
    loop = runs.locked_loop(P, 20)
    loop.pd = True
    loop.step()
    assert loop.frequency_hz == 0 and loop.fb_count == 0
    assert not (loop.win_hi or loop.win_lo or loop.ph_in or loop.ph_out)


# what the logic reads

@pytest.mark.parametrize("band", [0, 12, 31])
def test_count_over_64_cycles_in_search(band):
    loop = open_loop(n=16, band=band)
    loop.preset = True
    count = 0
    for _ in range(64):
        loop.step()
        count += loop.fb_count
    expected = Oscillator(P).base_hz(band, 24, 27.0) * 64 * PERIOD / 16
    assert abs(count - expected) <= 1
    assert all(0 <= edge < PERIOD for edge in loop.fb_edges)


def test_feedback_edge_times_follow_the_phase():
    loop = open_loop(n=20)
    loop.set_state(error_s=3e-9)
    loop.step()
    assert loop.fb_count == 1
    assert loop.fb_edges[0] == close(3e-9, 1e-6)


@pytest.mark.parametrize("error, ph_in, ph_out", [(1e-9, True, False), (3e-9, False, False),
                                                  (7e-9, False, True), (-1e-9, True, False),
                                                  (-7e-9, False, True)])
def test_phase_window(error, ph_in, ph_out):
    loop = SampledLoop(P, n=20)
    loop.cp_en = False
    loop.set_state(error_s=error)
    loop.step()
    assert loop.error_s == close(error, 1e-6)
    assert (loop.ph_in, loop.ph_out) == (ph_in, ph_out)


NARROW_LEAD = {"phwin_in_lag_s": 1.6e-9, "phwin_in_lead_s": 1.1e-9, "phwin_out_lag_s": 6.5e-9,
               "phwin_out_lead_s": 5.0e-9}
NARROW_LAG = {"phwin_in_lag_s": 1.1e-9, "phwin_in_lead_s": 1.6e-9, "phwin_out_lag_s": 5.0e-9,
              "phwin_out_lead_s": 6.5e-9}


@pytest.mark.parametrize("thresholds, lagging, leading", [
    (NARROW_LEAD, (True, False), (False, True)),
    (NARROW_LAG, (False, True), (True, False)),
])
def test_phase_window_per_sign(thresholds, lagging, leading):
    params = P.replace(**thresholds)
    flags = {}
    for sign in (1, -1):
        found = []
        for magnitude in (1.3e-9, 5.5e-9):
            loop = SampledLoop(params, n=20)
            loop.cp_en = False
            loop.set_state(error_s=sign * magnitude)
            loop.step()
            found.append(loop.ph_in if magnitude < 2e-9 else loop.ph_out)
        flags[sign] = tuple(found)
    assert flags[1] == lagging
    assert flags[-1] == leading


def test_window_comparators_with_hysteresis():
    loop = open_loop()
    states = []
    for vctrl in (0.9, 1.16, 1.14, 1.12, 0.64, 0.66, 0.68):
        loop.set_state(vctrl_v=vctrl)
        loop.step()
        states.append((loop.win_hi, loop.win_lo))
    assert states == [(False, False), (True, False), (True, False), (False, False),
                      (False, True), (False, True), (False, False)]


@pytest.mark.parametrize("share", [0.022, -0.042, 0.5])
@pytest.mark.parametrize("bypass", [True, False])
@pytest.mark.parametrize("bands", [(10, 11), (11, 10)])
def test_slow_share_follows_a_band_change_with_filt_byp_low(bands, bypass, share):
    params = P.replace(band_step_slow_share=share)
    loop = open_loop(params, band=bands[0])
    loop.filt_byp = bypass
    loop.step()
    before = loop.frequency_hz
    loop.band = bands[1]
    loop.step()
    ratio = Oscillator(P).base_hz(bands[1], 24, 27.0) / Oscillator(P).base_hz(bands[0], 24, 27.0)
    held = 0.0 if bypass else share
    assert math.log(loop.frequency_hz / before) == close((1 - held) * math.log(ratio), 1e-3)

    # after one time constant a share of 1/e of the slow part is still missing
    for _ in range(round(P.fixed_filter_tau_s / PERIOD) - 1):
        loop.step()
    assert math.log(loop.frequency_hz / before) == close((1 - held / math.e) * math.log(ratio), 2e-3)
    for _ in range(round(4 * P.fixed_filter_tau_s / PERIOD)):
        loop.step()
    assert loop.frequency_hz / before == close(ratio, 0.01 * abs(ratio - 1))


def test_filt_byp_rising_ends_the_slow_share_at_once():
    params = P.replace(band_step_slow_share=0.5)
    loop = open_loop(params, band=10)
    loop.filt_byp = False
    loop.step()
    loop.band = 11
    loop.step()
    loop.filt_byp = True
    loop.step()
    loop.step()
    assert loop.frequency_hz == close(Oscillator(P).frequency_hz(11, 24, 27.0, loop.vctrl_v), 1e-6)


@pytest.mark.parametrize("ratio, tau", [(1.15, 30e-6), (0.87, 30e-6), (1.15, 2e-6)])
def test_doublet_takes_a_vctrl_step_at_once_in_part(ratio, tau):
    params = P.replace(vtoi_doublet_ratio=[[ratio]], vtoi_doublet_tau_s=[[tau]], leakage_disabled_a=0.0,
                       leakage_enabled_a=0.0)
    loop = open_loop(params, vctrl_v=0.9)
    loop.step()
    before = loop.frequency_hz
    after = Oscillator(params).frequency_hz(loop.band, loop.bank, 27.0, 0.95)

    # vctrl and C1 moved together, so only vf and the doublet's lag move
    loop.v1 = loop.vctrl_v = 0.95
    steps = 10
    for _ in range(steps):
        loop.step()
    change = after - before
    elapsed = (steps - 1) * PERIOD
    expected = change * (1 - (1 - 1 / ratio) * math.exp(-elapsed / tau))
    assert loop.frequency_hz - before == close(expected, 1e-3)

    # then it settles with the doublet's time constant
    for _ in range(round(tau / PERIOD)):
        loop.step()
    elapsed += round(tau / PERIOD) * PERIOD
    expected = change * (1 - (1 - 1 / ratio) * math.exp(-elapsed / tau))
    assert loop.frequency_hz - before == close(expected, 1e-3)
    for _ in range(round(6 * tau / PERIOD)):
        loop.step()
    assert loop.frequency_hz == close(after, 1e-3 * (after - before) / after)


@pytest.mark.parametrize("start, end, ratio", [(4, 16, 1.0), (16, 4, 1.15)])
def test_band_change_takes_the_new_bands_doublet(start, end, ratio):
    # band 16 shows no doublet, which the model holds as a ratio of 1
    params = P.replace(vtoi_band=[4, 16], pole_hz=[80e6, 80e6], vtoi_delay_s=[0.0, 0.0],
                       vtoi_doublet_ratio=[[1.15], [1.0]], vtoi_doublet_tau_s=[[30e-6], [30e-6]],
                       leakage_disabled_a=0.0, leakage_enabled_a=0.0)
    loop = open_loop(params, band=start, vctrl_v=0.9)
    loop.filt_byp = True
    loop.band = end
    loop.step()
    before = loop.frequency_hz
    after = Oscillator(params).frequency_hz(end, loop.bank, 27.0, 0.95)
    loop.v1 = loop.vctrl_v = 0.95
    for _ in range(10):
        loop.step()
    expected = (after - before) * (1 - (1 - 1 / ratio) * math.exp(-9 * PERIOD / 30e-6))
    assert loop.frequency_hz - before == close(expected, 1e-3)


def test_band_change_keeps_the_phase_through_a_new_delay():
    params = P.replace(vtoi_band=[4, 16], pole_hz=[80e6, 80e6], vtoi_delay_s=[4e-9, 0.5e-9],
                       vtoi_doublet_ratio=[[], []], vtoi_doublet_tau_s=[[], []])
    direct = open_loop(params, band=16, vctrl_v=0.9)
    changed = open_loop(params, band=4, vctrl_v=0.9)
    changed.filt_byp = True
    changed.band = 16
    for _ in range(50):
        direct.step()
        changed.step()
        assert changed.fb_edges == pytest.approx(direct.fb_edges, abs=1e-15)


# oscillator tables

def test_temperature_interpolation_is_exact_on_a_quadratic():
    temperatures = [-40.0, 27.0, 125.0]

    def quadratic(t):
        return 1 - 4e-4 * (t - 27) + 2e-6 * (t - 27) ** 2

    base = P.band_f_hz[1]
    params = P.replace(band_f_hz=[[f * quadratic(t) for f in base] for t in temperatures])
    oscillator = Oscillator(params)
    for temperature in (-40.0, 0.0, 27.0, 80.0, 125.0):
        expected = base[7] * quadratic(temperature)
        assert oscillator.base_hz(7, 24, temperature) == close(expected, 2e-4)
    assert oscillator.base_hz(7, 24, 150.0) == oscillator.base_hz(7, 24, 125.0)


def test_bank_codes_scale_by_the_unit_steps():
    params = P.replace(unit_step_below=[[0.011, 0.011]] * 3, unit_step_above=[[0.009, 0.009]] * 3)
    oscillator = Oscillator(params)
    mid = oscillator.base_hz(16, 24, 27.0)
    assert oscillator.base_hz(16, 48, 27.0) / mid == close(0.991**24, 1e-9)
    assert oscillator.base_hz(16, 0, 27.0) / mid == close(0.989**-24, 1e-9)
    assert oscillator.base_hz(16, 25, 27.0) < mid < oscillator.base_hz(16, 23, 27.0)
