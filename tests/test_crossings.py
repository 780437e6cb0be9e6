"""What the crossings target runs, and how it reads and judges a bench's output."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossings  # noqa: E402


def test_every_crossing_gets_every_block_and_the_model_and_the_loop_only_at_the_supply_crossings():
    pairs = crossings.plan(["ss_cold", "ff_hot_low", "ss_rc_low", "ff_rc_high"])
    loop = sorted(crossing for crossing, job in pairs if job.name == "loop")
    assert loop == ["ff_hot_low", "ss_cold"]
    for crossing in ("ss_rc_low", "ff_rc_high"):
        assert {job.name for name, job in pairs if name == crossing} == {
            "chain", "divpfd", "phwin", "pump", "osc", "model", "qdiv"}


def test_a_crossing_or_bench_that_does_not_exist_is_refused():
    with pytest.raises(crossings.CrossingError, match="nokit"):
        crossings.plan(["nokit"])
    with pytest.raises(crossings.CrossingError, match="nobench"):
        crossings.plan(["ss_cold"], ["nobench"])


def test_status_is_read_and_a_missing_or_garbled_one_fails(tmp_path):
    (tmp_path / "osc.rc").write_text("1\n")
    assert crossings.read_status(tmp_path, "osc") == 1
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.read_status(tmp_path, "pump")
    (tmp_path / "qdiv.rc").write_text("")
    with pytest.raises(crossings.CrossingError, match="not an exit status"):
        crossings.read_status(tmp_path, "qdiv")


@pytest.mark.parametrize("status, stderr, expected", [
    (0, "", None),
    (0, "note: fine\n", None),
    (1, "FAIL pfd_reset_max_ps = 512 outside [200.0, 500.0]\n", "exit status 1: FAIL pfd_reset_max_ps"),
    (1, "", "exit status 1"),
    (0, "loop bench failed: settling run: no lock\n", "exit status 0 with failures: loop bench failed"),
    (1, "Traceback (most recent call last):\n", "exit status 1: Traceback"),
])
def test_judge(status, stderr, expected):
    reason = crossings.judge(status, stderr)
    if expected is None:
        assert reason is None
    else:
        assert reason.startswith(expected)


def test_a_needed_figure_that_is_not_printed_is_a_miss():
    needs = ("locked", "step_error_pct")
    assert crossings.judge(0, "", "locked = 1\nstep_error_pct = 2.9\n", needs) is None
    reason = crossings.judge(0, "", "locked = 1\nnote: V-to-I fit: no fit\n", needs)
    assert reason == "exit status 0 with no step_error_pct printed"
    assert crossings.judge(0, "", "step_error_pct = 2.9\n", needs) == "exit status 0 with no locked printed"
    assert crossings.judge(0, "", "", needs) == "exit status 0 with no locked, step_error_pct printed"
    assert crossings.judge(1, "", "", needs) == "exit status 1"


def test_the_model_rows_are_the_bandwidth_and_margin_limits():
    limits = {row["figure"]: row for row in crossings.rows("model")}
    assert limits["bw_min_mhz"]["min"] == 1.5
    assert limits["bw_max_mhz"]["max"] == 3.0
    assert limits["pm_min_deg"]["min"] == 55
    assert crossings.rows("osc") == []


def test_a_row_without_a_figure_or_limit_is_refused(tmp_path):
    path = tmp_path / "rows.toml"
    path.write_text('[[row]]\nbench = "model"\nfigure = "bw_min_mhz"\n')
    with pytest.raises(crossings.CrossingError, match="no figure or limit"):
        crossings.rows("model", path)


LOOP_ROWS = crossings.rows("model")


@pytest.mark.parametrize("stdout, expected", [
    ("bw_min_mhz = 1.61\nbw_max_mhz = 2.46\npm_min_deg = 62.8\n", []),
    ("bw_min_mhz = 1.28016\nbw_max_mhz = 2.55\npm_min_deg = 60.6\n", ["bw_min_mhz = 1.28016 under 1.5"]),
    ("bw_min_mhz = 1.7\nbw_max_mhz = 3.2\npm_min_deg = 54\n", ["bw_max_mhz = 3.2 over 3", "pm_min_deg = 54 under 55"]),
    ("bw_min_mhz = nan\nbw_max_mhz = 2.2\npm_min_deg = 60\n", ["bw_min_mhz = nan under 1.5"]),
    ("bw_min_mhz = fast\nbw_max_mhz = 2.2\npm_min_deg = 60\n", ["bw_min_mhz = fast is not a number"]),
    ("bw_min_mhz = 1.61\n", ["bw_max_mhz not printed", "pm_min_deg not printed"]),
])
def test_a_figure_outside_its_row_is_a_miss(stdout, expected):
    assert crossings.misses(stdout, LOOP_ROWS) == expected


def test_judge_names_the_row_missed_and_a_row_not_printed():
    needs = ("bw_min_mhz", "bw_max_mhz", "pm_min_deg")
    stdout = "bw_min_mhz = 1.28\nbw_max_mhz = 2.55\npm_min_deg = 60.6\n"
    assert crossings.judge(0, "", stdout, needs, LOOP_ROWS) == "exit status 0 with bw_min_mhz = 1.28 under 1.5"
    assert crossings.judge(0, "", "bw_max_mhz = 2.55\n", needs, LOOP_ROWS) == \
        "exit status 0 with no bw_min_mhz, pm_min_deg printed"
    assert crossings.judge(0, "", stdout.replace("1.28", "1.52"), needs, LOOP_ROWS) is None
    assert crossings.judge(0, "", "bw_min_mhz = 1.61\nbw_max_mhz = 2.2\n", (), LOOP_ROWS) == \
        "exit status 0 with pm_min_deg not printed"


def write_job(folder, name, status, stdout, stderr):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.rc").write_text(f"{status}\n")
    (folder / f"{name}.out").write_text(stdout)
    (folder / f"{name}.err").write_text(stderr)
    (folder / f"{name}.json").write_text(json.dumps(
        {"command": f"python benches/{name}.py", "started": "then", "wall_min": 1.0, "cpu_min": 2.5}))


def test_record_keeps_a_failing_bench_and_names_every_miss(tmp_path):
    folder = tmp_path / "ss_rc_low"
    write_job(folder, "osc", 0, "osc_low = 420\n", "")
    write_job(folder, "pump", 1, "pump_leak_na = 200\n", "FAIL pump_leak_na = 200 outside [None, 10]\n")
    text, failures = crossings.record("ss_rc_low", tmp_path, {"osc"})
    assert "DITRA_CORNER=ss_rc_low: ss, 125 C, 1.71 V, resistors low, capacitors low" in text
    assert "pump_leak_na = 200" in text
    assert "| osc | bias and vco over the bands | pass | 2.5 | then, this run |" in text
    assert "| pump | cp, lf and winc | FAIL | 2.5 | then, kept from an earlier run |" in text
    assert any(failure.startswith("ss_rc_low pump: exit status 1: FAIL pump_leak_na") for failure in failures)
    missing = {"chain", "divpfd", "phwin", "model", "qdiv"}
    assert {failure.split()[1].rstrip(":") for failure in failures} == missing | {"pump"}
    assert "| loop |" not in text


def test_records_only_runs_nothing_and_records_what_is_missing(tmp_path):
    status = crossings.main(["--records-only", "--crossing", "ff_rc_high", "--output", str(tmp_path / "out"),
                             "--records", str(tmp_path / "records")])
    assert status == 1
    text = (tmp_path / "records/crossings_ff_rc_high.txt").read_text()
    assert "| osc | bias and vco over the bands | not run | | |" in text
    assert not (tmp_path / "out/ff_rc_high").exists()


def test_a_record_reads_back_into_the_outputs_it_was_written_from(tmp_path):
    folder = tmp_path / "out" / "ss_rc_low"
    write_job(folder, "osc", 0, "f_low_mhz = 554.8\nband_n20 = 13\n", "osc bench CPU 324 s\n")
    write_job(folder, "pump", 1, "pump_leak_na = 200\n", "FAIL pump_leak_na = 200 outside [None, 10]\n")
    text, _ = crossings.record("ss_rc_low", tmp_path / "out", {"osc"})
    (tmp_path / "records").mkdir()
    (tmp_path / "records/crossings_ss_rc_low.txt").write_text(text)
    rebuilt = tmp_path / "rebuilt"
    assert sorted(crossings.import_record("ss_rc_low", tmp_path / "records", rebuilt)) == ["osc", "pump"]
    for name in ("osc", "pump"):
        for suffix in ("out", "err", "rc"):
            assert (rebuilt / "ss_rc_low" / f"{name}.{suffix}").read_text() == (folder / f"{name}.{suffix}").read_text()
    again, _ = crossings.record("ss_rc_low", rebuilt, set())
    same = lambda record, where: record.replace("kept from an earlier run", "this run").replace(str(where), "OUT")
    assert same(again, rebuilt) == same(text, tmp_path / "out")


def test_a_record_section_that_does_not_read_back_fails(tmp_path):
    folder = tmp_path / "out" / "ss_cold"
    write_job(folder, "osc", 0, "f_low_mhz = 372\n", "")
    text, _ = crossings.record("ss_cold", tmp_path / "out", {"osc"})
    (tmp_path / "crossings_ss_cold.txt").write_text(text.replace("exit status 0", "exit status zero"))
    with pytest.raises(crossings.CrossingError, match="osc section does not read back"):
        crossings.import_record("ss_cold", tmp_path, tmp_path / "rebuilt")
