"""The coupling of the logic and the loop model: packing, measures, harness edges and the benches."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches", ROOT / "benches" / "cosim", ROOT / "tests" / "cosim"):
    sys.path.insert(0, str(folder))

import logic_bench  # noqa: E402
import rtl_loop  # noqa: E402
import simulate  # noqa: E402
from coupling import (BATCH_MAX, ENTRY_BITS, Controls, LoopCoupling, TemperatureRamp,  # noqa: E402
                      pack_entry, pack_plan, unpack_entry)
from measures import (Extremes, gray_steps, interval_us, longest_stand, rises, signed_peak,  # noqa: E402
                      toward, worst)

PYTHON = sys.executable


# measures

def test_interval_us_known_answer():
    assert interval_us(1_000_000, 11_219_000) == pytest.approx(10.219)
    assert interval_us(5, 5) == 0


@pytest.mark.parametrize("start, end", [(10, 5), (None, 5), (0, math.nan), ("0", 7)])
def test_interval_us_refuses_reversed_or_garbled_times(start, end):
    with pytest.raises(ValueError):
        interval_us(start, end)


def test_worst_picks_the_largest_in_both_orders():
    assert worst([3.0, 7.5, 1.0]) == (7.5, 1)
    assert worst([1.0, 7.5, 3.0][::-1]) == (7.5, 1)
    assert worst([9.9, 1.0]) == (9.9, 0)
    assert worst([1.0, 9.9]) == (9.9, 1)


def test_worst_counts_a_run_that_never_ended_as_worst():
    assert worst([3.0, None, 9.0]) == (None, 1)
    assert worst([None, 3.0]) == (None, 0)


@pytest.mark.parametrize("values", [[], ["x"], [math.nan], [1.0, math.inf], [True]])
def test_worst_refuses_empty_or_garbled_values(values):
    with pytest.raises(ValueError):
        worst(values)


def test_toward_picks_the_side_of_the_drift_in_both_orders():
    values = [0.85, 0.97, 0.80]
    assert toward(values, 0.9, 1) == 1
    assert toward(values, 0.9, -1) == 2
    assert toward(values[::-1], 0.9, 1) == 1
    assert toward(values[::-1], 0.9, -1) == 0


@pytest.mark.parametrize("values, direction", [([0.9], 0), ([0.9], 2), ([], 1), ([None], 1), (["a"], -1)])
def test_toward_refuses_a_bad_direction_or_values(values, direction):
    with pytest.raises(ValueError):
        toward(values, 0.9, direction)


def test_signed_peak_keeps_the_sign_in_both_orders():
    assert signed_peak([0.1, -0.5, 0.3]) == -0.5
    assert signed_peak([0.3, -0.5, 0.1]) == -0.5
    assert signed_peak([0.1, 0.6, -0.5]) == 0.6
    assert signed_peak([0.1, -0.5, 0.3], offset=0.2) == pytest.approx(-0.7)


@pytest.mark.parametrize("values", [[], ["a"], [math.nan]])
def test_signed_peak_refuses_empty_or_garbled_values(values):
    with pytest.raises(ValueError):
        signed_peak(values)


def test_rises_counts_false_to_true_steps():
    assert rises([False, True, True, False, True]) == 2
    assert rises([True]) == 1
    assert rises([False, False]) == 0
    with pytest.raises(ValueError):
        rises([False, 1])


def test_extremes_in_both_orders():
    for values in ([0.7, 1.2, 0.5], [0.5, 1.2, 0.7]):
        extremes = Extremes()
        for value in values:
            extremes.add(value)
        assert extremes.result() == (0.5, 1.2)
    with pytest.raises(ValueError):
        Extremes().result()
    with pytest.raises(ValueError):
        Extremes().add(math.nan)


def test_gray_steps_known_answers():
    assert gray_steps([0b00, 0b01, 0b11, 0b10, 0b00]) == [1, 1, 1, 1]
    assert gray_steps([0b00, 0b00, 0b11, 0b10]) == [0, 2, 1]
    assert gray_steps([0b01, 0b00]) == [3]
    assert gray_steps([0, 1, 0], bits=1) == [1, 1]
    assert gray_steps([0b000, 0b001, 0b011, 0b010, 0b110], bits=3) == [1, 1, 1, 1]


@pytest.mark.parametrize("samples, bits", [([0b00], 2), ([0b00, 0b100], 2), ([0, -1], 2), ([0, None], 2),
                                           ([True, False], 1), ([0, 1], 0)])
def test_gray_steps_refuse_short_or_garbled_samples(samples, bits):
    with pytest.raises(ValueError):
        gray_steps(samples, bits)


def test_longest_stand_in_both_orders():
    samples = [1, 1, 0, 0, 0, 1, 2, 2]
    assert longest_stand(samples) == 3
    assert longest_stand(samples[::-1]) == 3
    assert longest_stand([3, 3, 1, 1, 1, 1]) == 4
    assert longest_stand([1, 1, 1, 1, 3, 3]) == 4
    assert longest_stand([2]) == 1
    with pytest.raises(ValueError):
        longest_stand([])


# plan and control words

def test_pack_entry_one_edge_with_skew():
    word = pack_entry([1.234e-9], 20e-9, (True, False, False, True), True, 20e-9, 2e-9)
    assert unpack_entry(word) == {"reference": True, "flags": (True, False, False, True),
                                  "interval_ps": 20000, "rises_ps": [3234], "falls_ps": [8234]}


def test_pack_entry_two_edges_keep_their_order_and_spacing():
    word = pack_entry([0.5e-9, 8.1e-9], 7.6e-9, (False, True, True, False), False, 27.5e-9, 0.0)
    assert unpack_entry(word) == {"reference": False, "flags": (False, True, True, False),
                                  "interval_ps": 27500, "rises_ps": [500, 8100], "falls_ps": [4300, 11900]}


def test_pack_entry_without_edges():
    assert unpack_entry(pack_entry([], 0.0, (False,) * 4, True, 20e-9, 0.0))["rises_ps"] == []


@pytest.mark.parametrize("edges, spacing, interval, skew", [
    ([1e-9, 2e-9, 3e-9, 4e-9], 1e-9, 20e-9, 0.0),
    ([1e-9], 20e-9, 70e-9, 0.0),
    ([1e-9], 20e-9, 10e-9, 0.0),
    ([1e-9], 20e-9, 20e-9, -2e-9),
    ([1e-9], 0.0, 20e-9, 0.0),
    ([62e-9], 20e-9, 20e-9, 0.0),
])
def test_pack_entry_refuses_what_the_plan_cannot_hold(edges, spacing, interval, skew):
    with pytest.raises(ValueError):
        pack_entry(edges, spacing, (True,) * 4, True, interval, skew)


def test_pack_plan_places_entries_length_and_sequence():
    first = pack_entry([1e-9], 20e-9, (True,) * 4, True, 20e-9, 0.0)
    second = pack_entry([], 0.0, (False,) * 4, False, 30e-9, 0.0)
    word = pack_plan([first, second], 261)
    mask = (1 << ENTRY_BITS) - 1
    assert word & mask == first
    assert (word >> ENTRY_BITS) & mask == second
    assert (word >> (BATCH_MAX * ENTRY_BITS)) & 0xFF == 2
    assert (word >> (BATCH_MAX * ENTRY_BITS + 8)) & 0xFF == 5
    with pytest.raises(ValueError):
        pack_plan([], 1)
    with pytest.raises(ValueError):
        pack_plan([first] * (BATCH_MAX + 1), 1)


def control_word(band=0, bank=0, bank_ok=1, div_p=0, div_ext=0, cp_en=0, pfd_rst=0, preset=0,
                 filt_byp=0, icp_trim=0, pd=0, lock=0, lol=0, reg_rdata=0):
    return (band | bank << 5 | bank_ok << 11 | div_p << 12 | div_ext << 16 | cp_en << 17 | pfd_rst << 18
            | preset << 19 | filt_byp << 20 | icp_trim << 21 | pd << 23 | lock << 24 | lol << 25
            | reg_rdata << 26)


def test_controls_unpack_fields_and_divider_ratio():
    controls = Controls.unpack(control_word(band=9, bank=23, div_p=5, div_ext=1, cp_en=1, icp_trim=2,
                                            lol=1, reg_rdata=0xA5))
    assert (controls.band, controls.bank, controls.n, controls.icp_trim) == (9, 23, 13, 2)
    assert controls.cp_en and controls.lol and controls.bank_ok
    assert not (controls.lock or controls.pd or controls.pfd_rst)
    assert controls.reg_rdata == 0xA5
    assert Controls.unpack(control_word(div_p=4)).n == 20
    assert not Controls.unpack(control_word(bank_ok=0)).bank_ok
    with pytest.raises(ValueError):
        Controls.unpack(1 << 34)


def test_temperature_ramp_at_ten_degrees_per_millisecond():
    ramp = TemperatureRamp.at_rate(-40.0, 125.0, 1e4, 20e-9)
    assert ramp.cycles == 825_000
    assert TemperatureRamp.at_rate(125.0, -40.0, 1e4, 20e-9).cycles == 825_000

    class Holder:
        temperature_c = None

    holder = Holder()
    short = TemperatureRamp(-40.0, 125.0, 4)
    seen = []
    for _ in range(5):
        short(holder)
        seen.append(holder.temperature_c)
    assert seen == [1.25, 42.5, 83.75, 125.0, 125.0]
    assert short.done
    with pytest.raises(ValueError):
        TemperatureRamp(0.0, 1.0, 0)


# figures for the model bench

def runs(lock_times, ramps, peaks, starts=((0.90, 0.90),)):
    """Run results as loop_runs writes them; a ramp or a peak given as None never locked.

    Lock runs take N 13, 14 and so on in turn, and every ramp starts from the (vctrl, settled) pairs.
    """
    unlocked = {"locked": False, "miss": "no lock"}
    return ([{"kind": "lock", "n": 13 + index, "phases": len(times), "times_us": times,
              "misses": ["no lock"] * times.count(None)} for index, times in enumerate(lock_times)]
            + [{"kind": "ramp", **unlocked} if ramp is None else
               {"kind": "ramp", "n": 13, "locked": True, "lol_flags": ramp[0], "vctrl_min_v": ramp[1],
                "vctrl_max_v": ramp[2], "residuals_v": [start[0] for start in starts],
                "settled_v": [start[1] for start in starts]}
               for ramp in ramps]
            + [{"kind": "bank_step", **unlocked} if peak is None else
               {"kind": "bank_step", "locked": True, "peak_ns": peak} for peak in peaks])


def test_figures_take_the_worst_of_every_run_in_both_orders():
    ramps = [(0, 0.61, 1.15), (2, 0.66, 1.21)]
    for order in (1, -1):
        result = rtl_loop.figures(runs([[10.2, 11.7][::order], [9.9, 10.4]], ramps[::order], [1.2, -1.3][::order]))
        assert result == {"lock_time_us": 11.7, "lock_time_n": 13, "lock_time_phase": 1 if order == 1 else 0,
                          "lock_time_phases": 2, "ramp_lol_flags": 2, "ramp_vctrl_min_v": 0.61,
                          "ramp_vctrl_max_v": 1.21, "bank_step_peak_ns": 1.3, "ramp_start_gap_mv": 0.0,
                          "misses": []}


def test_figures_name_the_n_and_phase_of_the_worst_lock_in_both_orders():
    times = [[10.2, 11.0, 9.8], [12.9, 16.1, 11.0], [9.0, 9.5, 15.0]]
    result = rtl_loop.figures(runs(times, [(0, 0.6, 1.2)], [1.0]))
    assert (result["lock_time_us"], result["lock_time_n"], result["lock_time_phase"]) == (16.1, 14, 1)
    result = rtl_loop.figures(runs(times[::-1], [(0, 0.6, 1.2)], [1.0]))
    assert (result["lock_time_us"], result["lock_time_n"], result["lock_time_phase"]) == (16.1, 14, 1)
    result = rtl_loop.figures(runs([[10.2, 11.0], [12.9, None]], [(0, 0.6, 1.2)], [1.0]))
    assert (result["lock_time_us"], result["lock_time_n"], result["lock_time_phase"]) == (math.inf, 14, 1)


def test_figures_refuse_a_lock_run_short_of_its_phases():
    broken = runs([[10.2, 11.0]], [(0, 0.6, 1.2)], [1.0])
    broken[0]["phases"] = 16
    with pytest.raises(ValueError, match="16 phases"):
        rtl_loop.figures(broken)


def test_figures_give_the_start_gap_with_its_sign_in_both_orders():
    starts = [(1.15, 0.87), (0.88, 0.87), (0.86, 0.87)]
    for order in (1, -1):
        result = rtl_loop.figures(runs([[10.0]], [(0, 0.6, 1.2)], [1.0], starts=starts[::order]))
        assert result["ramp_start_gap_mv"] == pytest.approx(280.0)
    result = rtl_loop.figures(runs([[10.0]], [(0, 0.6, 1.2)], [1.0], starts=[(0.87, 0.88), (0.875, 0.87)]))
    assert result["ramp_start_gap_mv"] == pytest.approx(-10.0)
    result = rtl_loop.figures(runs([[10.0]], [(0, 0.6, 1.2)], [1.0], starts=[(0.87, None)]))
    assert result["ramp_start_gap_mv"] is None
    broken = runs([[10.0]], [(0, 0.6, 1.2)], [1.0])
    broken[1]["settled_v"] = []
    with pytest.raises(ValueError):
        rtl_loop.figures(broken)


def test_figures_give_infinite_lock_time_when_a_phase_never_locked():
    result = rtl_loop.figures(runs([[10.2, None]], [(0, 0.6, 1.2)], [1.0]))
    assert result["lock_time_us"] == math.inf
    assert result["misses"] == ["no lock"]


def test_figures_count_a_ramp_without_lock_as_a_flag_and_give_no_extremes():
    for order in (1, -1):
        result = rtl_loop.figures(runs([[10.2]], [(2, 0.61, 1.15), None][::order], [1.2, None][::order]))
        assert result["ramp_lol_flags"] == 3
        assert result["ramp_vctrl_min_v"] is None and result["ramp_vctrl_max_v"] is None
        assert result["bank_step_peak_ns"] is None
        assert result["misses"] == ["no lock", "no lock"]
        assert result["lock_time_us"] == 10.2


def test_figures_refuse_a_garbled_lock_word():
    broken = runs([[10.0]], [(0, 0.6, 1.2)], [1.0])
    broken[1]["locked"] = "yes"
    with pytest.raises(ValueError):
        rtl_loop.figures(broken)
    del broken[1]["locked"]
    with pytest.raises(KeyError):
        rtl_loop.figures(broken)


@pytest.mark.parametrize("broken", [runs([], [(0, 0.6, 1.2)], [1.0]), runs([[10.0]], [], [1.0]),
                                    runs([[10.0]], [(0, 0.6, 1.2)], []), [{"kind": "lock"}]])
def test_figures_refuse_missing_runs_or_fields(broken):
    with pytest.raises((ValueError, KeyError)):
        rtl_loop.figures(broken)


def test_jobs_lock_at_every_n_with_sixteen_phases():
    grouped = rtl_loop.jobs()
    locks = [run for runs in grouped.values() for run in runs if run["kind"] == "lock"]
    assert sorted(run["n"] for run in locks) == list(range(13, 21))
    assert all(run["phases"] == 16 for run in locks)
    assert all(len(runs) <= 4 for name, runs in grouped.items() if name.startswith("lock"))


def test_jobs_cover_both_ratios_and_both_ramp_directions():
    grouped = rtl_loop.jobs()
    ramps = [run for runs in grouped.values() for run in runs if run["kind"] == "ramp"]
    assert sorted((run["n"], run["start_c"], run["stop_c"]) for run in ramps) == [
        (13, -40.0, 125.0), (13, 125.0, -40.0), (20, -40.0, 125.0), (20, 125.0, -40.0)]
    assert all(run["rate_c_per_s"] == 1e4 for run in ramps)


def test_stop_reference_splits_a_gap_into_windows_and_a_stretch():
    from model.parameters import nominal_parameters

    for seconds, windows, stretch_s in ((40e-9, 1, 0.0), (100e-9, 4, 0.0), (30e-9, 0, 10e-9),
                                        (1e-6, 49, 0.0), (65e-9, 2, 5e-9)):
        coupling = LoopCoupling(None, nominal_parameters())
        coupling.stop_reference(seconds)
        assert (coupling.gap_windows, coupling.shift_s) == (windows, pytest.approx(stretch_s))
    coupling = LoopCoupling(None, nominal_parameters())
    for seconds in (20e-9, 10e-9, -1e-6):
        with pytest.raises(ValueError):
            coupling.stop_reference(seconds)
    coupling.stop_reference(100e-9)
    with pytest.raises(ValueError):
        coupling.stop_reference(100e-9)


# reset test count

def test_reset_count_reads_its_one_line():
    assert logic_bench.reset_count("x\nreset_unknown_outputs = 3\n") == 3


@pytest.mark.parametrize("text", ["", "reset_unknown_outputs = \n", "reset_unknown_outputs = x\n",
                                  "reset_unknown_outputs = 0\nreset_unknown_outputs = 0\n"])
def test_reset_count_refuses_a_missing_or_garbled_line(text):
    with pytest.raises(simulate.SimulationError):
        logic_bench.reset_count(text)


# harness, in Icarus

WINDOW = {"edges_s": [], "spacing_s": 0.0, "flags": [False] * 4, "reference": True,
          "interval_s": 20e-9, "skew_s": 0.0}


def harness_run(tmp_path, job):
    icarus = simulate.build(tmp_path / "sim")
    return simulate.run(icarus, "harness_checks", tmp_path / "sim", tmp_path / "run", job)


def test_harness_places_edges_and_flags_where_the_plan_says(tmp_path):
    windows = [dict(WINDOW) for _ in range(4)]
    windows[1] = dict(WINDOW, edges_s=[3e-9, 11e-9], spacing_s=8e-9, flags=[True, False, False, False],
                      interval_s=30e-9, skew_s=1.5e-9)
    windows[2] = dict(WINDOW, reference=False, flags=[False, False, False, True])
    result = harness_run(tmp_path, {"windows": windows})
    moments = result["moments"]
    starts = [wake + 100 for wake in moments["wake"]]
    assert [later - earlier for earlier, later in zip(starts, starts[1:])] == [20000, 30000, 20000, 20000]
    assert moments["ref_clk"] == [starts[0], starts[1], starts[3]]
    assert moments["fb_clk"] == [starts[1] + 4500, starts[1] + 12500]
    assert moments["ph_in"] == [starts[1] + 10000]
    assert moments["win_lo"] == [starts[2] + 10000]

    # reset values, as the logic holds them during reset
    controls = result["controls"][-1]
    assert (controls["band"], controls["bank"], controls["bank_ok"]) == (16, 24, True)
    assert (controls["div_p"], controls["div_ext"], controls["icp_trim"]) == (0, False, 1)
    assert controls["pfd_rst"] and controls["preset"] and controls["filt_byp"]
    assert not (controls["cp_en"] or controls["pd"] or controls["lock"] or controls["lol"])


def race_run(tmp_path, rtl_dir=None, windows=4096, seed=1, offset_s=0.0):
    icarus = simulate.build(tmp_path / "sim", rtl_dir=rtl_dir)
    return simulate.run(icarus, "race_checks", tmp_path / "sim", tmp_path / "run",
                        {"windows": windows, "seed": seed, "offset_s": offset_s})


def test_gray_sample_with_coincident_edges(tmp_path):
    """Every edge races, so each sample is the count before or after its ref_clk edge.

    The sample then steps by 0, 1 or 2 a cycle (2 when an old value is followed by a new one) and
    never stands for more than two samples, so the 6-cycle watchdog stays quiet.
    """
    result = race_run(tmp_path)
    samples = result["samples"]
    steps = gray_steps(samples)
    assert len(samples) > 3000
    assert result["races"] >= len(samples)
    assert set(steps) == {0, 1, 2}
    assert longest_stand(samples) == 2
    assert abs(sum(steps) - len(steps)) <= 2
    assert result["lol_wakes"] == 0


def test_no_race_outside_100_ps(tmp_path):
    result = race_run(tmp_path, windows=1024, offset_s=150e-12)
    assert result["races"] == 0
    assert set(gray_steps(result["samples"])) == {1}


def test_race_just_inside_100_ps(tmp_path):
    result = race_run(tmp_path, windows=1024, offset_s=90e-12)
    assert result["races"] >= len(result["samples"])
    assert set(gray_steps(result["samples"])) == {0, 1, 2}


def test_toggle_bit_watchdog_fires_with_coincident_edges(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["git", "apply", "-p1", str(ROOT / "tests" / "faults" / "toggle_bit_watchdog.patch")],
                   cwd=copy, check=True)
    result = race_run(tmp_path, rtl_dir=copy / "rtl")
    assert longest_stand(result["samples"]) >= 6
    assert result["lol_wakes"] > 0


def test_harness_stops_when_a_wake_goes_unanswered(tmp_path):
    with pytest.raises(simulate.SimulationError):
        harness_run(tmp_path, {"windows": [dict(WINDOW)] * 4, "stall": 2})


# benches end to end

def bench(*arguments):
    return subprocess.run([PYTHON, str(ROOT / "benches" / "logic_bench.py"), *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


def test_logic_bench_prints_its_figures():
    result = bench("--cases", "cold_start_n20", "forced_count_two")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert "failures = 0" in lines
    assert "cases = 2" in lines
    assert "reset_unknown_outputs = 0" in lines


def test_logic_bench_fails_when_it_cannot_run(tmp_path):
    assert bench("--rtl", str(tmp_path)).returncode != 0
    result = bench("--cases", "nokit_case")
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_bank_step_with_the_logic_matches_the_model_alone(tmp_path):
    from model.parameters import nominal_parameters
    from model.runs import bank_step

    params = nominal_parameters()
    grouped = {"steps": [{"kind": "bank_step", "n": 20, "units": units} for units in (1, -1)],
               "lock": [{"kind": "lock", "n": 20, "phases": 2}]}
    results = rtl_loop.run_jobs(params, tmp_path, grouped)
    steps = {run["units"]: run for run in results if run["kind"] == "bank_step"}
    for units in (1, -1):
        alone = 1e9 * bank_step(params, 20, units=units)["peak_s"]
        assert steps[units]["peak_ns"] == pytest.approx(alone, rel=0.05)
        assert not steps[units]["lol"]
    assert steps[1]["peak_ns"] > 0 > steps[-1]["peak_ns"]
    lock = next(run for run in results if run["kind"] == "lock")
    assert 9.4 < lock["lock_time_us"] < 20.0


def test_lock_time_moves_with_the_phase_set_at_reset(tmp_path):
    # On the nominal set some phases at N = 14 meet a count tie, whose 200-cycle recount costs 4 us.
    from model.parameters import nominal_parameters

    results = rtl_loop.run_jobs(nominal_parameters(), tmp_path, {"lock": [{"kind": "lock", "n": 14, "phases": 16}]})
    lock = results[0]
    times = lock["times_us"]
    assert len(times) == 16 and not lock["misses"]
    assert any(abs(max(times) - time - 4.0) < 0.05 for time in times)
    assert lock["lock_time_us"] == max(times)
    assert times[lock["worst_phase"]] == max(times)
    assert len(set(lock["bands"])) == 1
