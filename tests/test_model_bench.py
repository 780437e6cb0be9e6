"""Stimulus and file helpers of the model bench, no simulation."""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_bench  # noqa: E402

DELAYS = {"reference_path_s": 0.54e-9, "feedback_path_s": 0.09e-9}


def test_clock_edges_and_overlap():
    text = model_bench.clock_pwl([10e-9, 30e-9], 5e-9, 1e-9, 1.8)
    values = [float(word) for word in text.split()]
    times, volts = values[0::2], values[1::2]
    assert times[:5] == pytest.approx([0, 10e-9, 11e-9, 15e-9, 16e-9])
    assert volts[:5] == [0, 0, 1.8, 1.8, 0]
    with pytest.raises(ValueError):
        model_bench.clock_pwl([10e-9, 12e-9], 5e-9, 1e-9, 1.8)


def test_feedback_arrives_by_the_error_after_its_path():
    holds = [("pump", 0.9, -1e-9), ("pump", 0.9, 0.2e-9), ("settle", 0.45, 0.0), ("pump", 0.45, 0.5e-9)]
    lead = model_bench.feedback_lead(DELAYS)
    ref, fb, steps, starts, stop = model_bench.pump_stimulus(holds, lead)
    arrive_ref = numpy.array(ref[:len(fb)]) + model_bench.REF_RISE / 2 + DELAYS["reference_path_s"]
    arrive_fb = numpy.array(fb) + model_bench.FB_RISE / 2 + DELAYS["feedback_path_s"]
    errors = [0.0] * model_bench.WARM_UP_CYCLES + [error for _, _, error in holds]
    assert arrive_fb - arrive_ref == pytest.approx(errors, abs=1e-15)
    assert len(ref) == len(fb) + 1 and stop > ref[-1]
    assert starts == pytest.approx(ref[model_bench.WARM_UP_CYCLES:-1])

    # vhold moves once, inside the settle cycle and after its pulse
    assert len(steps) == 2 and steps[1][1] == 0.45
    assert steps[1][0] == pytest.approx(starts[2] + 8e-9)


def test_window_samples_sit_between_pulses():
    holds = [("window", 0.9, 7.8e-9), ("window", 0.9, -7.2e-9), ("window", 0.9, -7.8e-9)]
    starts = [10e-9, 30e-9, 50e-9]
    moments = model_bench.window_samples(holds, starts)
    assert starts[0] + 7.8e-9 + 1e-9 < moments[0] < starts[1] - 7.2e-9
    assert starts[1] + 1e-9 < moments[1] < starts[2] - 7.8e-9
    assert starts[2] + 1e-9 < moments[2] < starts[2] + 20e-9
    with pytest.raises(ValueError):
        model_bench.window_samples([("window", 0.9, 7.8e-9), ("window", 0.9, -7.8e-9)], [10e-9, 30e-9])


def test_ac_columns():
    data = numpy.array([[1e4, 1.0, 1e4, -2.0], [1e5, 3.0, 1e5, -4.0], [1e6, 5.0, 1e6, -6.0]])
    frequency, values = model_bench.ac_columns(data, "node.txt")
    assert list(frequency) == [1e4, 1e5, 1e6]
    assert list(values) == [1 - 2j, 3 - 4j, 5 - 6j]
    with pytest.raises(ValueError):
        model_bench.ac_columns(data[:, :3], "node.txt")
    shifted = data.copy()
    shifted[1, 2] = 2e5
    with pytest.raises(ValueError):
        model_bench.ac_columns(shifted, "node.txt")


def test_divider_code():
    assert model_bench.divider_code(13) == ([1, 0, 1, 0], 1)
    assert model_bench.divider_code(20) == ([0, 0, 1, 0], 0)
    with pytest.raises(ValueError):
        model_bench.divider_code(12)


def test_flattened_names():
    lines = model_bench.flattened("band_f_hz", [[1e9, 2e9], [3e9, 4e9]])
    assert lines == ["band_f_hz_0_0 = 1e+09", "band_f_hz_0_1 = 2e+09", "band_f_hz_1_0 = 3e+09", "band_f_hz_1_1 = 4e+09"]
    assert model_bench.flattened("corner", "tt") == []
    assert model_bench.flattened("icp_a", 7.2e-5) == ["icp_a = 7.2e-05"]


def test_netlist_text_follows_own_includes_only(tmp_path):
    (tmp_path / "leaf.spice").write_text(".subckt leaf a b\n.ends\n")
    top = tmp_path / "top.spice"
    top.write_text(f".include {tmp_path / 'leaf.spice'}\n.include {model_bench.sim.PDK_ROOT / 'nokit.spice'}\n")
    text = model_bench.netlist_text(top)
    assert ".subckt leaf a b" in text
    assert "nokit" not in text


def ideal_record(holds, lag_thresholds, lead_thresholds, reset=0.3e-9, delay=0.5e-9, icp=72e-6):
    """Waveforms of an ideal PFD, pump and phase window driven by the bench's own stimulus.

    Each threshold pair is (ph_in below, ph_out above) for one sign of the error.
    """
    _, _, _, starts, stop = model_bench.pump_stimulus(holds, 0.0)
    period = model_bench.PERIOD
    errors = [0.0] * model_bench.WARM_UP_CYCLES + [error for _, _, error in holds]
    first = starts[0] - model_bench.WARM_UP_CYCLES * period
    ref_edges = first + delay + period * numpy.arange(len(errors) + 1)
    time = numpy.arange(0.0, stop, 5e-12)
    ref = numpy.zeros_like(time)
    fb = numpy.zeros_like(time)
    up = numpy.zeros_like(time)
    dn = numpy.zeros_like(time)
    ph_in = numpy.zeros_like(time)
    ph_out = numpy.zeros_like(time)
    reset_net = numpy.full_like(time, 1.8)
    for edge, error in zip(ref_edges, errors + [0.0]):
        ref[(time >= edge) & (time < edge + period / 2)] = 1.8
        fb[(time >= edge + error) & (time < edge + error + period / 4)] = 1.8
        end = edge + max(error, 0.0) + reset
        up[(time >= edge) & (time < end)] = 1.8
        dn[(time >= edge + error) & (time < end)] = 1.8
        reset_net[(time >= edge + max(error, 0.0) + 0.05e-9) & (time < end - 0.05e-9)] = 0.0
        inside, outside = lag_thresholds if error > 0 else lead_thresholds
        later = time >= end + 0.2e-9
        ph_in[later] = 1.8 * (abs(error) < inside)
        ph_out[later] = 1.8 * (abs(error) > outside)
    hold = icp * (up - dn) / 1.8
    data = {"time": time, "ref_clk": ref, "fb_clk": fb, "up": up, "dn": dn, "ph_in": ph_in, "ph_out": ph_out,
            "reset": reset_net, "hold": hold}
    return data, starts


def test_pump_and_window_results_of_an_ideal_loop():
    holds = model_bench.pump_schedule()
    data, starts = ideal_record(holds, (1.4e-9, 6.2e-9), (1.7e-9, 5.5e-9))
    pump = model_bench.pump_results(data, starts, holds, 0.9)
    table = pump["pump"]["0p90"]
    assert table["width_s"] == pytest.approx(model_bench.PUMP_WIDTHS, abs=6e-12)
    assert table["charge_c"] == pytest.approx([72e-6 * width for width in model_bench.PUMP_WIDTHS], abs=0.5e-15)
    assert sorted(pump["pump"]) == ["0p45", "0p90", "1p35"]
    assert pump["pfd_reset_s"] == pytest.approx(0.2e-9, abs=6e-12)
    assert pump["pfd_overlap_min_s"] == pytest.approx(0.3e-9, abs=6e-12)

    window = model_bench.window_results(data, starts, holds, 0.9)
    assert window["ph_in_lag_s"] == pytest.approx(1.425e-9, abs=6e-12)
    assert window["ph_in_lead_s"] == pytest.approx(1.725e-9, abs=6e-12)
    assert window["ph_out_lag_s"] == pytest.approx(6.3e-9, abs=6e-12)
    assert window["ph_out_lead_s"] == pytest.approx(5.7e-9, abs=6e-12)


def test_window_results_fail_when_a_flag_never_moves():
    holds = model_bench.pump_schedule()
    data, starts = ideal_record(holds, (1.4e-9, 6.2e-9), (1.7e-9, 5.5e-9))
    data["ph_out"] = numpy.zeros_like(data["time"])
    with pytest.raises(ValueError, match="never"):
        model_bench.window_results(data, starts, holds, 0.9)


def test_op_values(tmp_path):
    path = tmp_path / "bias.txt"
    path.write_text(" 0 0.89 0 0.65 0 1.15\n")
    assert model_bench.op_values(path, 3) == pytest.approx([0.89, 0.65, 1.15])
    with pytest.raises(ValueError):
        model_bench.op_values(path, 2)
    path.write_text(" 0 0.89 0 0.65 0 1.15\n 1 0.9 1 0.6 1 1.1\n")
    with pytest.raises(ValueError):
        model_bench.op_values(path, 3)


# the model's rows

def test_worst_n_picks_the_largest_total_in_either_order():
    assert model_bench.worst_n({13: {"total": 4e-12}, 20: {"total": 3e-12}}) == 13
    assert model_bench.worst_n({13: {"total": 3e-12}, 20: {"total": 4e-12}}) == 20
    assert model_bench.worst_n({20: {"total": 4e-12}, 13: {"total": 3e-12}}) == 20
    assert model_bench.worst_n({20: {"total": 3e-12}, 13: {"total": 4e-12}}) == 13


@pytest.mark.parametrize("by_n", [{}, {13: {}}, {13: {"total": float("nan")}}, {13: {"total": -1e-12}},
                                  {13: {"total": 3e-12}, 20: {"total": None}}])
def test_worst_n_fails_on_missing_or_garbled_totals(by_n):
    with pytest.raises(ValueError):
        model_bench.worst_n(by_n)


def test_loop_rows_name_the_worst_rows(monkeypatch):
    from model import linear, parameters

    params = parameters.nominal_parameters()
    rows = [{"n": 13, "vctrl_v": params.vwl_v, "bandwidth_hz": 2.6e6, "margin_deg": 61.0, "kvco_over_f_per_v": 0.16},
            {"n": 13, "vctrl_v": params.vmid_v, "bandwidth_hz": 2.4e6, "margin_deg": 58.0, "kvco_over_f_per_v": 0.15},
            {"n": 20, "vctrl_v": params.vmid_v, "bandwidth_hz": 1.7e6, "margin_deg": 63.0, "kvco_over_f_per_v": 0.13}]
    for order in (rows, rows[::-1]):
        found = {"bw_min_mhz": 1.7, "bw_max_mhz": 2.6, "pm_min_deg": 58.0, "rows": order}
        monkeypatch.setattr(linear, "loop_figures", lambda _, found=found: found)
        figures = model_bench.loop_rows(params)
        assert (figures["bw_min_mhz"], figures["bw_max_mhz"], figures["pm_min_deg"]) == (1.7, 2.6, 58.0)
        assert (figures["bw_min_n"], figures["bw_max_n"], figures["pm_min_n"]) == (20, 13, 13)
        assert figures["bw_max_vctrl_v"] == params.vwl_v and figures["pm_min_vctrl_v"] == params.vmid_v
        assert figures["kvco_over_f_n13_per_v"] == 0.15 and figures["kvco_over_f_n20_per_v"] == 0.13


def test_lock_points_meet_n_f_ref():
    from model import parameters
    from model.oscillator import Oscillator

    params = parameters.nominal_parameters()
    oscillator = Oscillator(params)
    points = model_bench.lock_points(params, (13, 20))
    assert sorted(points) == [13, 20]
    for n, (band, vctrl, frequency) in points.items():
        assert frequency == n * 50e6
        assert band == oscillator.search_band(n, params.temperature_c)
        reached = oscillator.frequency_hz(band, params.bank_mid, params.temperature_c, vctrl)
        assert reached == pytest.approx(n * 50e6, rel=1e-6)
    assert points[13][0] < points[20][0]


def test_lock_points_fail_where_the_band_cannot_reach():
    from model import parameters

    params = parameters.nominal_parameters()
    narrow = params.replace(tuning_low_v=params.vmid_v - 1e-4, tuning_high_v=params.vmid_v + 1e-4)
    with pytest.raises(ValueError, match="does not reach"):
        model_bench.lock_points(narrow, (13,))


def flat_source(name, path, level, unit, carrier=None):
    offsets = model_bench.oscnoise.OFFSETS
    return {"name": name, "path": path, "frequency_hz": offsets.tolist(), "psd": [level] * len(offsets),
            "unit": unit, "carrier_hz": carrier}


def noise_results(levels):
    """Oscillator noise at each N (one flat source each) and a quiet set of loop sources."""
    oscillator = {n: {"figures": {"frequency_mhz": n * 50.0},
                      "sources": [flat_source("oscillator_ring", "oscillator", level, "dBc/Hz", n * 50e6)]}
                  for n, level in levels.items()}
    offsets = model_bench.oscnoise.OFFSETS
    blocks = {name: {"variance": 1e-28, "flicker": [1e-40] * len(offsets)}
              for name in ("refbuf", "divider", "pfd", "qdiv", "obuf")}
    loop = {"blocks": blocks, "pump": flat_source("pump", "pump", 1e-26, "A^2/Hz"),
            "resistor": flat_source("resistor", "resistor", 1e-17, "V^2/Hz")}
    return oscillator, loop


def test_jitter_rows_follow_the_model_and_pick_the_worst_n():
    from model import parameters
    from model.jitter import NoiseSource, jitter_by_source

    params = parameters.nominal_parameters()
    points = model_bench.lock_points(params, (13, 20))
    for levels, worst in (({13: -80.0, 20: -90.0}, 13), ({13: -90.0, 20: -80.0}, 20)):
        oscillator, loop = noise_results(levels)
        figures = model_bench.jitter_rows(params, points, oscillator, loop)
        assert figures["jitter_worst_n"] == worst
        vctrl = points[worst][1]
        listed = oscillator[worst]["sources"] + model_bench.oscnoise.loop_source_list(loop, worst * 50e6)
        expected = jitter_by_source(params, worst, [NoiseSource(**source) for source in listed], vctrl_v=vctrl)
        assert figures["jitter_ps"] == pytest.approx(expected["total"] * 1e12, rel=1e-9)
        assert figures["jitter_oscillator_ring_ps"] == pytest.approx(expected["oscillator_ring"] * 1e12, rel=1e-9)
        assert figures["jitter_ps"] == max(figures["jitter_n13_ps"], figures["jitter_n20_ps"])


def test_jitter_rows_fail_on_missing_or_garbled_sources():
    from model import parameters

    params = parameters.nominal_parameters()
    points = model_bench.lock_points(params, (13, 20))
    oscillator, loop = noise_results({13: -90.0})
    with pytest.raises(KeyError):
        model_bench.jitter_rows(params, points, oscillator, loop)
    oscillator, loop = noise_results({13: -90.0, 20: -90.0})
    oscillator[20]["sources"][0]["unit"] = "A^2/Hz"
    with pytest.raises(ValueError):
        model_bench.jitter_rows(params, points, oscillator, loop)


def test_phase_noise_rows_by_n_and_a_missing_figure():
    names = ("band", "vctrl_v", "frequency_mhz", "ring_dbc", "fixed_dbc", "v_to_i_dbc", "switches_dbc", "total_dbc",
             "total_dbc_at_1ghz", "tail_current_ma", "tail_noise_fixed_pa", "tail_noise_v_to_i_pa",
             "tail_noise_switches_pa", "tail_noise_pa", "df_di_mhz_per_ma")
    oscillator = {20: {"figures": {name: float(index) for index, name in enumerate(names)}},
                  13: {"figures": {name: -float(index) for index, name in enumerate(names)}}}
    figures = model_bench.phase_noise_rows(oscillator)
    assert figures["n20_v_to_i_dbc"] == 5.0 and figures["n13_v_to_i_dbc"] == -5.0
    assert figures["n20_tail_noise_pa"] == 13.0
    assert list(figures)[0].startswith("n13_")
    del oscillator[13]["figures"]["total_dbc"]
    with pytest.raises(KeyError, match="total_dbc"):
        model_bench.phase_noise_rows(oscillator)


def test_steps_list_a_failure_and_go_on():
    steps = model_bench.Steps()
    assert steps.run("first", lambda: 3) == 3

    def broken():
        raise ValueError("no crossing")

    assert steps.run("second", broken) is None
    assert steps.failures == ["second: no crossing"]
    assert set(steps.cpu_s) == {"first", "second"}
    with pytest.raises(TypeError):
        steps.run("third", lambda: None + 1)


def test_pump_results_fail_when_reset_pulses_are_missing():
    holds = model_bench.pump_schedule()
    data, starts = ideal_record(holds, (1.4e-9, 6.2e-9), (1.7e-9, 5.5e-9))
    data["reset"] = numpy.full_like(data["time"], 1.8)
    with pytest.raises(ValueError, match="reset"):
        model_bench.pump_results(data, starts, holds, 0.9)


# leakage, trim and window comparators

def dc_columns(up=72e-6, dn=-70e-6):
    start, stop, step = model_bench.LEAK_SWEEP
    sweep = numpy.arange(start, stop + step / 2, step)
    leak = 1e-10 * (sweep - 0.9)
    return {"time": sweep, "enabled": leak, "disabled": 2 * leak, "up": numpy.full_like(sweep, up),
            "dn": numpy.full_like(sweep, dn), "lf": -leak}


def test_dc_results_of_known_currents():
    found = model_bench.dc_results(dc_columns(), [0.9, 0.65, 1.15])
    assert found["icp_mismatch_pct"] == pytest.approx(200 * 2e-6 / 142e-6)
    assert model_bench.dc_results(dc_columns(70e-6, -72e-6), [0.9, 0.65, 1.15])["icp_mismatch_pct"] == pytest.approx(
        -200 * 2e-6 / 142e-6)
    assert found["leakage"]["disabled_a"][0] == pytest.approx(2 * found["leakage"]["enabled_a"][0])
    assert (found["vmid_v"], found["vwl_bias_v"], found["vwh_bias_v"]) == (0.9, 0.65, 1.15)


def test_dc_results_fail_on_a_short_sweep_or_swapped_currents():
    short = {name: values[:-1] for name, values in dc_columns().items()}
    with pytest.raises(ValueError, match="sweep"):
        model_bench.dc_results(short, [0.9, 0.65, 1.15])
    with pytest.raises(ValueError, match="current"):
        model_bench.dc_results(dc_columns(-70e-6, 72e-6), [0.9, 0.65, 1.15])


def test_trim_results_of_known_currents():
    values = [current * sign for current in (54e-6, 72e-6, 90e-6, 108e-6) for sign in (1, -1)]
    found = model_bench.trim_results(values)
    assert found["icp_a"] == pytest.approx(72e-6)
    assert found["icp_trim_ratio"] == pytest.approx([0.75, 1.0, 1.25, 1.5])
    doubled = model_bench.trim_results([2 * value if index < 2 else value for index, value in enumerate(values)])
    assert doubled["icp_trim_ratio"][0] == pytest.approx(1.5)


def test_trim_results_fail_on_missing_or_swapped_currents():
    values = [current * sign for current in (54e-6, 72e-6, 90e-6, 108e-6) for sign in (1, -1)]
    with pytest.raises(ValueError):
        model_bench.trim_results(values[:-1])
    with pytest.raises(ValueError):
        model_bench.trim_results([-value for value in values])


def comparator_run(vwl=0.65, vwh=1.15, hysteresis=0.02, steps=40001):
    """The window run's vctrl path and ideal comparators with the given trips and hysteresis."""
    path = model_bench.window_path(vwl, vwh)
    time = numpy.linspace(0.0, path[-1][0], steps)
    vctrl = numpy.interp(time, *zip(*path))
    lo = numpy.zeros_like(time)
    hi = numpy.zeros_like(time)
    low_state = high_state = False
    for index, value in enumerate(vctrl):
        low_state = value < vwl or (low_state and value < vwl + hysteresis)
        high_state = value > vwh or (high_state and value > vwh - hysteresis)
        lo[index], hi[index] = 1.8 * low_state, 1.8 * high_state
    return {"time": time, "vctrl": vctrl, "lo": lo, "hi": hi, "supply": numpy.full_like(time, -20e-6)}


def test_window_trips_of_ideal_comparators():
    found = model_bench.window_trips(comparator_run(), 0.9)
    assert found["vwl_v"] == pytest.approx(0.65, abs=1e-4)
    assert found["vwh_v"] == pytest.approx(1.15, abs=1e-4)
    assert found["vwl_hysteresis_v"] == pytest.approx(0.02, abs=2e-4)
    assert found["vwh_hysteresis_v"] == pytest.approx(0.02, abs=2e-4)
    assert found["winc_supply_a"] == pytest.approx(20e-6)
    wider = model_bench.window_trips(comparator_run(hysteresis=0.04), 0.9)
    assert wider["window_hysteresis_v"] == pytest.approx(0.04, abs=2e-4)


def test_window_trips_fail_on_swapped_or_stuck_outputs():
    run = comparator_run()
    swapped = dict(run, lo=run["hi"], hi=run["lo"])
    with pytest.raises(ValueError):
        model_bench.window_trips(swapped, 0.9)
    with pytest.raises(ValueError):
        model_bench.window_trips(dict(run, hi=numpy.zeros_like(run["time"])), 0.9)


# summary figures

def test_summary_reads_the_pole_and_the_tail_span():
    # the slow doublet's gain step lies below 100 kHz, where the tail pole is not read
    frequency = numpy.logspace(1, 10, 91)
    s = 2j * numpy.pi * frequency
    transfer = 3e-4 / (1 + 1j * frequency / 2e8) * (1 + s * 35e-6 / 1.15) / (1 + s * 35e-6)
    vctrl = numpy.linspace(0.0, 1.8, 37)
    raw = {"pole": {"frequency_hz": frequency.tolist(), "transfer_re": transfer.real.tolist(),
                    "transfer_im": transfer.imag.tolist(), "vctrl_v": vctrl.tolist(),
                    "tail_a": (1e-3 + 4e-4 * vctrl).tolist()},
           "preset": {"settle_s": 8e-7}, "icp_a": 72e-6}
    figures = model_bench.summary(raw)
    assert "fixed_share" not in figures
    figures = model_bench.summary(dict(raw, vmid_v=0.9))
    assert figures["fixed_share"] == pytest.approx(1e-3 / (1e-3 + 4e-4 * 0.9))
    assert figures["tail_pole_hz"] == pytest.approx(2e8, rel=0.01)
    assert figures["tail_a_at_vmid"] == pytest.approx(1e-3 + 4e-4 * model_bench.VMID)
    assert figures["vtoi_span_a"] == pytest.approx(4e-4 * 0.9)
    assert (figures["preset_settle_s"], figures["icp_a"]) == (8e-7, 72e-6)
    raw["pole"]["transfer_re"] = raw["pole"]["transfer_re"][:-1]
    with pytest.raises(ValueError):
        model_bench.summary(raw)


# rows from the runs with the logic in the loop

RAMP_RUN = {"kind": "ramp", "locked": True, "n": 13, "start_c": 125.0, "start_vctrl_v": 0.8741,
            "start_settled_v": 0.8722, "start_band": 10, "start_bank": 24}


def rtl_found(**changes):
    found = {"lock_time_us": 12.5, "lock_time_n": 14, "lock_time_phase": 5, "lock_time_phases": 16,
             "ramp_lol_flags": 0, "ramp_vctrl_min_v": 0.66, "ramp_vctrl_max_v": 1.1, "bank_step_peak_ns": 0.9,
             "ramp_start_gap_mv": -2.5, "misses": [], "runs": [RAMP_RUN, {"kind": "bank_step", "locked": True}]}
    found.update(changes)
    return found


def test_rtl_rows_give_every_row_when_every_run_locked(monkeypatch, capsys):
    import rtl_loop

    monkeypatch.setattr(rtl_loop, "rtl_loop_figures", lambda params, folder, workers: rtl_found())
    assert model_bench.rtl_rows(None, "folder") == {"lock_time_us": 12.5, "ramp_lol_flags": 0.0,
                                                    "ramp_vctrl_min_v": 0.66, "ramp_vctrl_max_v": 1.1,
                                                    "bank_step_peak_ns": 0.9, "ramp_start_gap_mv": -2.5}
    assert capsys.readouterr().out.splitlines() == [
        "lock_time worst at N 14, phase 5/16",
        "ramp N 13 from 125 C: vctrl at lock 0.8741 V against 0.8722 V settled, band 10, bank 24"]


def test_ramp_start_lines_say_when_no_settled_value_exists():
    runs = [dict(RAMP_RUN, start_settled_v=None), {"kind": "ramp", "locked": False, "miss": "no lock"}]
    assert model_bench.ramp_start_lines(runs) == [
        "ramp N 13 from 125 C: vctrl at lock 0.8741 V against no settled value inside the tuning range, "
        "band 10, bank 24"]
    with pytest.raises(KeyError):
        model_bench.ramp_start_lines([{"kind": "ramp", "locked": True, "n": 13}])


def test_rtl_rows_leave_out_rows_of_runs_that_never_locked(monkeypatch, capsys):
    import math

    import rtl_loop

    found = rtl_found(lock_time_us=math.inf, ramp_lol_flags=2, ramp_vctrl_min_v=None, ramp_vctrl_max_v=None,
                      ramp_start_gap_mv=None, misses=["N 13: no filter state, cal_fail set"], runs=[])
    monkeypatch.setattr(rtl_loop, "rtl_loop_figures", lambda params, folder, workers: found)
    assert model_bench.rtl_rows(None, "folder") == {"ramp_lol_flags": 2.0, "bank_step_peak_ns": 0.9}
    printed = capsys.readouterr().out
    assert "note: rtl loop miss: N 13: no filter state, cal_fail set" in printed
    for name in ("lock_time_us", "ramp_vctrl_min_v", "ramp_vctrl_max_v"):
        assert f"note: {name} not given" in printed
    assert "lock_time worst at N 14, phase 5/16" in printed
    assert " = " not in printed


def test_rtl_rows_fail_on_a_missing_row(monkeypatch):
    import rtl_loop

    found = rtl_found()
    del found["bank_step_peak_ns"]
    monkeypatch.setattr(rtl_loop, "rtl_loop_figures", lambda params, folder, workers: found)
    with pytest.raises(KeyError):
        model_bench.rtl_rows(None, "folder")


# V-to-I pole

def tail_transfer(delay=0.5e-9, doublet=None, peak=None):
    """Tail current per vctrl volt on the bench's grid: a 200 MHz pole and a delay, with an optional
    doublet (ratio, tau) and an optional second-order bump (q of its zeros, q of its poles) at 3 MHz."""
    frequency = numpy.logspace(1, numpy.log10(3e9), 85)
    s = 2j * numpy.pi * frequency
    transfer = 3e-4 / (1 + s / (2 * numpy.pi * 2e8)) * numpy.exp(-s * delay)
    if doublet:
        ratio, tau = doublet
        transfer = transfer * (1 + s * tau / ratio) / (1 + s * tau)
    if peak:
        w = 2 * numpy.pi * 3e6
        transfer = transfer * (s**2 / w**2 + s / (w * peak[0]) + 1) / (s**2 / w**2 + s / (w * peak[1]) + 1)
    return frequency, transfer


def test_pole_fields_of_a_pole_and_a_delay():
    for delay in (0.5e-9, 1e-9):
        found, misses = model_bench.pole_fields(*tail_transfer(delay))
        assert found["pole_hz"] == pytest.approx(2e8, rel=0.01)
        assert found["vtoi_delay_s"] == pytest.approx(delay, rel=0.02)
        assert found["vtoi_doublet_ratio"] == []
        assert misses == []


def test_pole_fields_of_a_slow_doublet():
    found, misses = model_bench.pole_fields(*tail_transfer(doublet=(1.15, 35e-6)))
    assert found["vtoi_doublet_ratio"] == [pytest.approx(1.15, rel=0.005)]
    assert found["vtoi_doublet_tau_s"] == [pytest.approx(35e-6, rel=0.03)]
    assert found["pole_hz"] == pytest.approx(2e8, rel=0.01)
    assert misses == []


def test_pole_fields_of_a_bump_void_the_margin_or_fail():
    found, misses = model_bench.pole_fields(*tail_transfer(peak=(1, 1.1)))
    assert found["pole_hz"] == pytest.approx(2e8, rel=0.25)
    assert len(misses) == 1 and "phase margin is not given" in misses[0]
    with pytest.raises(ValueError, match="no fit"):
        model_bench.pole_fields(*tail_transfer(peak=(1, 2)))
    frequency, transfer = tail_transfer()
    with pytest.raises(ValueError):
        model_bench.pole_fields(frequency[:-1], transfer)


# the V-to-I's bands

TUNING = {"-40": [10, 21], "27": [12, 23], "125": [14, 25]}


@pytest.mark.parametrize("temperature, bands", [(125.0, [14, 25]), (-40.0, [10, 21]), (27.0, [12, 23]),
                                                (100.0, [14, 25]), (0.0, [12, 23])])
def test_vtoi_bands_follow_the_corner_temperature(temperature, bands):
    assert model_bench.vtoi_bands(TUNING, temperature) == bands


def test_vtoi_bands_of_no_record_fail():
    with pytest.raises(ValueError):
        model_bench.vtoi_bands({}, 27.0)


# oscillator record and the held-out slope check, on a known ring law

def known_ring(temperature, band, vctrl, code):
    """f = a + b v + c v^3 per band, with a drift and a bank step."""
    scale = 420e6 * 1.035**band * (1 - 0.0005 * (temperature - 27)) * 0.99 ** (code - 24)
    return scale * (0.87 + 0.1 * vctrl + 0.05 * vctrl**3)


class StandIn:
    temperature = 125.0


def known_points(monkeypatch, law=known_ring):
    def points(bench, listed, temperature, tag):
        return {(point.band, point.vctrl, point.code): law(temperature, point.band, point.vctrl, point.code)
                for point in listed}

    monkeypatch.setattr(model_bench, "oscillator_points", points)
    return model_bench.measure_oscillator(StandIn(), 0.85, (0.604, 1.102))


def fitted_params(record):
    from model import fits
    from model.parameters import nominal_parameters

    columns = (record[key] for key in ("temperature_c", "band", "vctrl_v", "bank", "f_hz"))
    fields = fits.fit_oscillator(*columns, record["vmid_v"], bank_mid=model_bench.MID_CODE)
    return nominal_parameters().replace(**fields, vmid_v=0.85, temperature_c=125.0, tuning_low_v=0.3,
                                        tuning_high_v=1.5, vwl_v=0.604, vwh_v=1.102)


def test_oscillator_record_holds_the_tuning_and_the_held_out_points(monkeypatch):
    record = known_points(monkeypatch)
    tuned = [(band, vctrl) for temperature, band, vctrl, bank in
             zip(record["temperature_c"], record["band"], record["vctrl_v"], record["bank"])
             if temperature == 125 and bank == 24 and vctrl != 0.85]
    bands = record["tuning_band"]["125"]
    assert sorted({vctrl for band, vctrl in tuned if band == bands[0]}) == [0.45, 0.65, 0.75, 0.95, 1.15, 1.35]

    # the held-out points are at the corner's temperature only and never among the fitted ones
    held = {(band, vctrl) for band, vctrl, _ in record["slope_points"]}
    assert {band for band, _ in held} == set(bands)
    assert len(held) == 2 * 9 * len(bands)
    assert not held & set(tuned)


def test_slope_check_of_the_fit_on_a_known_ring(monkeypatch):
    record = known_points(monkeypatch)
    figures = model_bench.slope_check(fitted_params(record), record)
    band = record["tuning_band"]["125"][0]
    places = [figures[f"kvco_b{band}_p{index}_v"] for index in range(9)]
    assert places == [0.45, 0.604, 0.65, 0.75, 0.85, 0.95, 1.102, 1.15, 1.35]

    # the points' central difference follows the ring's own slope
    for index, place in enumerate(places):
        exact = (0.1 + 0.15 * place**2) / (0.87 + 0.1 * place + 0.05 * place**3)
        assert figures[f"kvco_b{band}_p{index}_points_per_v"] == pytest.approx(exact, rel=2e-3)
    assert abs(figures["kvco_miss_worst_pct"]) < 2.5
    assert figures["kvco_miss_worst_pct"] == max((figures[name] for name in figures if name.endswith("_miss_pct")),
                                                 key=abs)


def test_slope_check_catches_a_fit_twice_too_steep(monkeypatch):
    record = known_points(monkeypatch)
    params = fitted_params(record)
    steep = params.replace(tuning_ratio=[[[1 + 2 * (r - 1) for r in curve] for curve in row]
                                         for row in params.tuning_ratio])
    figures = model_bench.slope_check(steep, record)
    assert figures["kvco_miss_worst_pct"] > 80


def test_slope_check_fails_without_its_points(monkeypatch):
    record = known_points(monkeypatch)
    params = fitted_params(record)
    with pytest.raises(KeyError):
        model_bench.slope_check(params, record | {"slope_points": record["slope_points"][1:]})
    with pytest.raises(ValueError):
        model_bench.slope_check(params, record | {"slope_points": []})
