#!/usr/bin/env python3
"""Flow bench: the stock ORFS flow on the logic, then the routed design timed one corner at a time."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
REPORT_TCL = ROOT / "flow" / "report.tcl"
RESET_TB = ROOT / "tests" / "rtl" / "reset_tb.sv"
NETLISTS = ("1_2_yosys.v", "6_final.v")
CORNERS = ("slow", "fast")

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def finite(text, what):
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text}, so no path was timed")
    return value


def single(lines, prefix, pattern, what):
    """The one line that starts with prefix. It must match pattern in full."""
    found = [line for line in lines if line.startswith(prefix)]
    if not found:
        raise FlowError(f"no {what} in the report")
    if len(found) > 1:
        raise FlowError(f"{len(found)} lines of {what} in the report")
    match = re.fullmatch(pattern, found[0])
    if not match:
        raise FlowError(f"unparsed {what} line: {found[0]!r}")
    return match


def parse_sta(text):
    """Figures of one corner from the log of flow/report.tcl."""
    lines = [line.rstrip() for line in text.splitlines()]

    corner = single(lines, "figure corner", r"figure corner (\w+)", "corner").group(1)
    setup = single(lines, "worst slack max", rf"worst slack max {NUMBER}", "setup slack")
    hold = single(lines, "worst slack min", rf"worst slack min {NUMBER}", "hold slack")
    power = single(lines, "Total ", rf"Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+[\d.]+%", "total power")
    area = single(lines, "Design area", rf"Design area {NUMBER} um\^2 {NUMBER}% utilization\.", "design area")
    cells = single(lines, "figure cells", r"figure cells (\d+)", "cell count")
    nets = single(lines, "[INFO ANT-0002]", r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna count")

    return {
        "corner": corner,
        "setup_slack_ns": finite(setup.group(1), "setup slack"),
        "hold_slack_ns": finite(hold.group(1), "hold slack"),
        "power_mw": float(power.group(4)) * 1e3,
        "area_um2": float(area.group(1)),
        "cells": int(cells.group(1)),
        "antenna_violations": int(nets.group(1)),
    }


def parse_drc(report, route_log):
    """Violations that detailed routing left, from its report and the last count in its log."""
    count = 0
    for line in report.splitlines():
        if not line.strip() or line[0].isspace():
            continue
        if not re.fullmatch(r"violation type: \S.*", line.rstrip()):
            raise FlowError(f"unparsed line in the route DRC report: {line!r}")
        count += 1

    logged = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", route_log, re.M)
    if not logged:
        raise FlowError("the route log gives no violation count")
    if int(logged[-1]) != count:
        raise FlowError(f"the route log counts {logged[-1]} violations, its report {count}")
    return count


def make(arguments, work, cores, log):
    command = ["make", "--no-print-directory", "-C", os.environ["FLOW_HOME"],
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *arguments]
    if cores:
        command.append(f"NUM_CORES={cores}")
    # Yosys's abc hangs when TMPDIR is long
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment).returncode
    if status != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-30:])
        raise FlowError(f"{' '.join(arguments)} exited with {status}, log {log}:\n{tail}")


def flow_variable(name, work):
    result = subprocess.run(["make", "-s", "--no-print-directory", "-C", os.environ["FLOW_HOME"],
                             f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"print-{name}"],
                            capture_output=True, text=True)
    match = re.search(rf"^{name}: (.*)$", result.stdout, re.M)
    if result.returncode != 0 or not match or not match.group(1).strip():
        raise FlowError(f"the flow gives no {name}: {result.stdout}{result.stderr}")
    return match.group(1).strip()


def time_corner(corner, work, results):
    libraries = flow_variable(f"{corner.upper()}_LIB_FILES", work).split()
    if len(libraries) != 1:
        raise FlowError(f"corner {corner} has {len(libraries)} Liberty files, report.tcl reads one")
    environment = dict(os.environ, FLOW_CORNER=corner, FLOW_LIB=libraries[0], FLOW_SDC=str(SDC),
                       FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(REPORT_TCL)],
                            capture_output=True, text=True, env=environment, cwd=work)
    log = work / f"sta_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"openroad exited with {result.returncode} at corner {corner}, log {log}")
    figures = parse_sta(result.stdout)
    if figures["corner"] != corner:
        raise FlowError(f"the report of corner {corner} names corner {figures['corner']}")
    return figures


def reset_count(text, netlist):
    """The one reset_unknown_outputs count that the reset test prints."""
    values = re.findall(r"^reset_unknown_outputs = (\d+)$", text, re.M)
    if len(values) != 1:
        raise FlowError(f"the reset test of {netlist} printed {len(values)} counts")
    return int(values[0])


def netlist_reset(results, work):
    """Outputs unknown after reset in the synthesised and the routed netlist, the larger count."""
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    counts = []
    for name in NETLISTS:
        netlist = results / name
        build = work / f"reset_{netlist.stem}.vvp"
        compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-s", "reset_tb",
                                   "-o", str(build), str(models / "primitives.v"),
                                   str(models / "sky130_fd_sc_hd.v"), str(netlist), str(RESET_TB)],
                                  capture_output=True, text=True, timeout=600)
        if compiled.returncode != 0:
            raise FlowError(f"Icarus could not build the reset test on {netlist}:\n{compiled.stderr[-2000:]}")
        ran = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, timeout=600)
        counts.append(reset_count(ran.stdout, netlist))
    return max(counts)


def run(work, cores):
    design = ("sky130hd", "ditra_ctrl", "base")
    for stage in ("logs", "objects", "reports", "results"):
        if work.joinpath(stage, *design).exists():
            shutil.rmtree(work.joinpath(stage, *design))
    work.mkdir(parents=True, exist_ok=True)

    make(["finish"], work, cores, work / "make.log")

    results = Path(flow_variable("RESULTS_DIR", work))
    reports = Path(flow_variable("REPORTS_DIR", work))
    logs = Path(flow_variable("LOG_DIR", work))
    for needed in (results / "6_final.odb", results / "6_final.spef", results / "1_2_yosys.v", results / "6_final.v",
                   reports / "5_route_drc.rpt", logs / "5_2_route.log"):
        if not needed.is_file():
            raise FlowError(f"the flow left no {needed}")

    drc = parse_drc((reports / "5_route_drc.rpt").read_text(), (logs / "5_2_route.log").read_text())
    corners = {corner: time_corner(corner, work, results) for corner in CORNERS}
    return drc, corners, netlist_reset(results, work)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="the flow's WORK_HOME (default $SIGNOFF_DIR/orfs, else build/flow)")
    args = parser.parse_args()

    if not os.environ.get("FLOW_HOME"):
        print("flow bench cannot run: FLOW_HOME is not set", file=sys.stderr)
        return 2
    if args.work:
        work = args.work.resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        work = ROOT / "build" / "flow"
    # two threads by default, because signoff runs the flow beside the corners of the other benches
    cores = os.environ.get("NUM_CORES") or "2"

    began = time.monotonic()
    try:
        drc, corners, unknown = run(work, cores)
    except (FlowError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - began
    children = os.times()
    cpu = children.children_user + children.children_system

    slow, fast = corners["slow"], corners["fast"]
    if slow["cells"] != fast["cells"] or slow["antenna_violations"] != fast["antenna_violations"]:
        print("flow bench failed: the two corners read different designs", file=sys.stderr)
        return 1

    print(f"flow run in {work}: {wall / 60:.1f} min wall, {cpu / 60:.1f} min CPU", flush=True)
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {slow['antenna_violations']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {corners[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {corners[corner]['hold_slack_ns']:.4f}")
    print(f"route_violations = {drc + slow['antenna_violations']}")
    print(f"netlist_reset_unknown_outputs = {unknown}")
    print(f"cells = {slow['cells']}")
    print(f"area_um2 = {slow['area_um2']:.0f}")
    for corner in CORNERS:
        print(f"power_{corner}_mw = {corners[corner]['power_mw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
