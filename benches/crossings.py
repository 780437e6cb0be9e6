#!/usr/bin/env python3
"""Each block's shortest bench and the model bench's loop rows at every crossing of benches/crossings.toml, and
the loop bench at the supply crossings, with one record per crossing in doc/records."""

import argparse
import datetime
import json
import os
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

PYTHON = os.environ.get("PYTHON", ".venv/bin/python")
OUTPUT = sim.ROOT / "build/crossings"
RECORDS = sim.ROOT / "doc/records"
SUPPLY_CROSSINGS = ("ss_cold", "ff_hot_low")


class Job:
    def __init__(self, name, blocks, arguments, crossings=None, needs=()):
        self.name, self.blocks, self.arguments, self.crossings = name, blocks, arguments, crossings
        self.needs = needs

    def command(self):
        return [PYTHON, *self.arguments]


JOBS = (
    Job("chain", "bias and vco_dac start-up after a supply ramp", ["benches/blocks_chain.py", "--startup", "--band", "18"]),
    Job("divpfd", "refbuf, pfd, the TSPC cell, the divider at N = 13 and 20",
        ["benches/blocks_divpfd.py", "refbuf", "pfd", "tspc", "ends"]),
    Job("phwin", "phase window from the pfd into the pump", ["benches/blocks_phwin.py"]),
    Job("pump", "cp, lf and winc", ["benches/blocks_pump.py", "--jobs", "2"]),
    Job("osc", "bias and vco over the bands", ["benches/osc.py"]),
    Job("model", "block measurements and the loop model's bandwidth and margin", ["benches/model_bench.py"],
        needs=("bw_min_mhz", "bw_max_mhz", "pm_min_deg")),
    Job("qdiv", "extracted qdiv and four obuf", ["benches/qdiv_alone.py"]),
    Job("loop", "settling run and ten cycles on transistors", ["benches/loop_bench.py"], SUPPLY_CROSSINGS,
        needs=("locked", "step_error_pct", "spur_dbc", "power_mw")),
)


class CrossingError(RuntimeError):
    pass


def plan(crossings, only=None):
    """(crossing, job) pairs to run, crossings in the file's order."""
    known = sim.crossing_names()
    unknown = [name for name in crossings if name not in known]
    if unknown:
        raise CrossingError(f"no crossing {', '.join(unknown)} in {sim.CROSSINGS.name} ({', '.join(known)})")
    names = [job.name for job in JOBS]
    wrong = [name for name in (only or ()) if name not in names]
    if wrong:
        raise CrossingError(f"no bench {', '.join(wrong)} ({', '.join(names)})")
    return [(crossing, job) for crossing in known if crossing in crossings for job in JOBS
            if (not only or job.name in only) and (job.crossings is None or crossing in job.crossings)]


def rows(bench, path=None):
    """The [[row]] limits of benches/crossings.toml on one bench's figures."""
    with open(path or sim.CROSSINGS, "rb") as handle:
        found = [row for row in tomllib.load(handle).get("row", []) if row.get("bench") == bench]
    for row in found:
        if "figure" not in row or not ("min" in row or "max" in row):
            raise CrossingError(f"a row of {bench} in {Path(path or sim.CROSSINGS).name} has no figure or limit")
    return found


def misses(stdout, limits):
    """Each row whose figure stdout leaves out, prints outside its limit, or prints as something not a number."""
    printed = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            printed[name.strip()] = value.strip()
    found = []
    for row in limits:
        name = row["figure"]
        if name not in printed:
            found.append(f"{name} not printed")
            continue
        try:
            value = float(printed[name])
        except ValueError:
            found.append(f"{name} = {printed[name]} is not a number")
            continue
        if "min" in row and not value >= row["min"]:
            found.append(f"{name} = {value:g} under {row['min']:g}")
        elif "max" in row and not value <= row["max"]:
            found.append(f"{name} = {value:g} over {row['max']:g}")
    return found


def read_status(folder, name):
    """A finished job's exit status; a missing or garbled file is an error, never a pass."""
    path = Path(folder) / f"{name}.rc"
    if not path.is_file():
        raise CrossingError(f"{path} is missing: the bench did not finish")
    text = path.read_text().strip()
    try:
        return int(text)
    except ValueError:
        raise CrossingError(f"{path} holds {text!r}, not an exit status") from None


def failure_lines(stderr):
    """The lines in which a bench names what failed."""
    return [line.strip() for line in stderr.splitlines()
            if line.startswith("FAIL ") or " failed" in line or line.startswith("Traceback")]


def judge(status, stderr, stdout="", needs=(), limits=()):
    """None for a pass, else the reason. A figure in needs that stdout does not print is a miss, since the
    loop bench leaves out a figure it could not measure and says so only in a note; so is a figure outside
    its row in limits."""
    lines = failure_lines(stderr)
    printed = {line.split(" = ")[0].strip() for line in stdout.splitlines() if " = " in line}
    missing = [name for name in needs if name not in printed]
    outside = misses(stdout, limits)
    if status == 0 and not lines and not missing and not outside:
        return None
    if status == 0 and not lines and missing:
        return f"exit status 0 with no {', '.join(missing)} printed"
    if status == 0 and not lines:
        return f"exit status 0 with {'; '.join(outside)}"
    if status == 0:
        return f"exit status 0 with failures: {lines[0]}"
    return f"exit status {status}" + (f": {lines[0]}" if lines else "")


def run_job(crossing, job, output, lock):
    folder = Path(output) / crossing
    folder.mkdir(parents=True, exist_ok=True)
    for suffix in ("rc", "json"):
        (folder / f"{job.name}.{suffix}").unlink(missing_ok=True)
    environment = dict(os.environ, DITRA_CORNER=crossing)
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_VDD",
                     "SIGNOFF_TEMP"):
        environment.pop(variable, None)
    began = time.time()
    with lock:
        print(f"start {crossing} {job.name}: {' '.join(job.command())}", flush=True)
    with open(folder / f"{job.name}.out", "w") as out, open(folder / f"{job.name}.err", "w") as err:
        process = subprocess.Popen(job.command(), cwd=sim.ROOT, env=environment, stdout=out, stderr=err)
        _, wait_status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(wait_status)
    meta = {"command": " ".join(job.command()), "started": datetime.datetime.fromtimestamp(began, datetime.timezone.utc)
            .strftime("%Y-%m-%d %H:%M UTC"), "wall_min": (time.time() - began) / 60,
            "cpu_min": (usage.ru_utime + usage.ru_stime) / 60}
    (folder / f"{job.name}.json").write_text(json.dumps(meta))
    (folder / f"{job.name}.rc").write_text(f"{process.returncode}\n")
    with lock:
        print(f"done {crossing} {job.name}: exit {process.returncode}, {meta['cpu_min']:.1f} CPU min", flush=True)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=sim.ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=sim.ROOT,
                           capture_output=True, text=True)
    if head.returncode != 0:
        return "an unknown commit (git failed)"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def corner_line(crossing):
    corner = sim.corners()[crossing]
    return (f"{corner['process']}, {corner['temp']:g} C, {corner['vdd']:g} V, resistors {corner.get('res', 'nom')}, "
            f"capacitors {corner.get('cap', 'nom')}")


def record(crossing, output, ran=(), made_on=None):
    """The record of one crossing, and the failures in it; a bench not in ran was kept from an earlier run."""
    folder = Path(output) / crossing
    failures, table, sections = [], [], []
    for name, job in [(job.name, job) for _, job in plan([crossing])]:
        try:
            status = read_status(folder, name)
            stdout = (folder / f"{name}.out").read_text()
            stderr = (folder / f"{name}.err").read_text()
            meta = json.loads((folder / f"{name}.json").read_text())
        except (CrossingError, OSError, ValueError) as error:
            failures.append(f"{crossing} {name}: {error}")
            table.append(f"| {name} | {job.blocks} | not run | | |")
            continue
        reason = judge(status, stderr, stdout, job.needs, rows(name))
        if reason:
            failures.append(f"{crossing} {name}: {reason}")
        source = "this run" if name in ran else "kept from an earlier run"
        table.append(f"| {name} | {job.blocks} | {'pass' if reason is None else 'FAIL'} | {meta['cpu_min']:.1f} | "
                    f"{meta['started']}, {source} |")
        sections += [f"## {name}: {meta['command']}", "", "### standard output", "", stdout.rstrip(), "",
                     "### standard error", "", stderr.rstrip() or "(empty)", "", f"exit status {status}", ""]
    head = [f"# Written by benches/crossings.py (make crossings) on commit {made_on or commit()}",
            f"# DITRA_CORNER={crossing}: {corner_line(crossing)}",
            "# schematic leaves, qdiv from its capacitance-only extraction and the kit cells from capacitance-only "
            "extractions of the kit's layouts (build/extracted)", "",
            "| bench | blocks | result | CPU min | run |", "|---|---|---|---|---|", *table, ""]
    if failures:
        head += ["Failed:", "", *[f"- {failure}" for failure in failures], ""]
    return "\n".join(head + sections) + "\n", failures


def import_record(crossing, records, output):
    """Rebuild the outputs of the benches that a committed record holds, so that --reuse keeps them. Returns
    the benches rebuilt. A section that does not read back whole is an error, never a kept pass."""
    path = Path(records) / f"crossings_{crossing}.txt"
    lines = path.read_text().splitlines()
    table = {}
    for line in lines:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("| ") and len(cells) == 5 and cells[0] not in ("bench", "---"):
            table[cells[0]] = cells
    starts = [index for index, line in enumerate(lines) if line.startswith("## ")]
    rebuilt = []
    for first, last in zip(starts, starts[1:] + [len(lines)]):
        name, command = lines[first][3:].split(": ", 1)
        section = lines[first:last]
        try:
            out_at = section.index("### standard output")
            err_at = section.index("### standard error")
            status_at = max(index for index, line in enumerate(section) if line.startswith("exit status "))
            status = int(section[status_at].split()[-1])
            cpu_min = float(table[name][3])
            started = table[name][4].split(", ")[0]
        except (ValueError, IndexError, KeyError) as error:
            raise CrossingError(f"{path.name}: the {name} section does not read back ({error})") from None
        stdout = "\n".join(section[out_at + 2:err_at]).strip()
        stderr = "\n".join(section[err_at + 2:status_at]).strip()
        folder = Path(output) / crossing
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.out").write_text(stdout + "\n" if stdout else "")
        (folder / f"{name}.err").write_text("" if stderr == "(empty)" else stderr + "\n")
        (folder / f"{name}.json").write_text(json.dumps({"command": command, "started": started, "wall_min": None,
                                                         "cpu_min": cpu_min}))
        (folder / f"{name}.rc").write_text(f"{status}\n")
        rebuilt.append(name)
    return rebuilt


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossing", action="append", help="only this crossing (repeatable)")
    parser.add_argument("--only", action="append", help="only this bench (repeatable)")
    parser.add_argument("--jobs", type=int, default=2, help="benches at once, at most 2 (the pump check runs two decks of its own)")
    parser.add_argument("--reuse", action="store_true",
                        help="keep a bench's finished output from an earlier run instead of running it again")
    parser.add_argument("--import-records", action="store_true",
                        help="first rebuild each bench's output from the committed record, for --reuse to keep")
    parser.add_argument("--records-only", action="store_true",
                        help="run nothing and write the records from the outputs already there")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--records", type=Path, default=RECORDS)
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= 2:
        parser.error("--jobs must be 1 or 2")
    crossings = arguments.crossing or sim.crossing_names()
    try:
        pairs = plan(crossings, arguments.only)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    if arguments.import_records:
        for crossing in crossings:
            try:
                import_record(crossing, arguments.records, arguments.output)
            except (CrossingError, OSError) as error:
                print(f"crossings: {error}", file=sys.stderr)
                return 2

    todo = []
    for crossing, job in [] if arguments.records_only else pairs:
        try:
            if arguments.reuse and read_status(arguments.output / crossing, job.name) is not None:
                continue
        except CrossingError:
            pass
        todo.append((crossing, job))
    lock = threading.Lock()
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for future in [pool.submit(run_job, crossing, job, arguments.output, lock) for crossing, job in todo]:
            future.result()

    # read before any record is written, since the records themselves are tracked
    made_on = commit()
    failed = []
    arguments.records.mkdir(parents=True, exist_ok=True)
    for crossing in crossings:
        text, failures = record(crossing, arguments.output, {job.name for name, job in todo if name == crossing}, made_on)
        (arguments.records / f"crossings_{crossing}.txt").write_text(text)
        failed += failures
    for failure in failed:
        print(f"crossings failed: {failure}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
