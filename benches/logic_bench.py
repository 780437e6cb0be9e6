#!/usr/bin/env python3
"""Logic bench: cocotb cases closed around the loop model, and the Icarus reset test."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "cosim"))

import simulate  # noqa: E402


def reset_count(text):
    """The one count that the reset test prints."""
    values = re.findall(r"^reset_unknown_outputs = (\d+)$", text, re.M)
    if len(values) != 1:
        raise simulate.SimulationError("the reset test printed no single count:\n" + text)
    return int(values[0])


def reset_unknown_outputs(folder, rtl_dir=None):
    """make reset-test fails whenever the count is not 0, so its log is read whatever its status."""
    settings = [f"RTL_BUILD={folder}"] + ([f"RTL_DIR={rtl_dir}"] if rtl_dir else [])
    result = subprocess.run(["make", "--no-print-directory", "reset-test", *settings], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    return reset_count(result.stdout + result.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", help="loop parameter file (JSON), nominal parameters if left out")
    parser.add_argument("--cases", nargs="*", help="run only these cases")
    parser.add_argument("--rtl", help="folder of the logic's SystemVerilog (default rtl/)")
    args = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "cosim" / "logic"
    began = time.process_time()
    try:
        unknown = reset_unknown_outputs(folder / "reset", args.rtl)
        icarus = simulate.build(folder / "sim", rtl_dir=args.rtl)
        job = {"parameters": str(Path(args.parameters).resolve()) if args.parameters else None,
               "cases": args.cases or []}
        result = simulate.run(icarus, "logic_cases", folder / "sim", folder / "run", job)
    except (simulate.SimulationError, subprocess.TimeoutExpired) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 2

    failed = []
    for case in result["cases"]:
        verdict = "pass" if case["passed"] else "FAIL"
        print(f"case {case['name']}: {verdict} ({case['windows']} windows, {case['cpu_s']} s)")
        for note in case["notes"]:
            print(f"    {note}")
        for text, ok in case["checks"]:
            if not ok:
                print(f"    missed: {text}")
        if not case["passed"]:
            failed.append(case["name"])

    children = time.process_time() - began + sum(os.times()[2:4])
    print(f"failed cases: {', '.join(failed) if failed else 'none'}")
    print(f"logic bench CPU time: {children:.0f} s for {result['windows']} reference windows, "
          f"{result['wakes']} wakes")
    print(f"failures = {len(failed)}")
    print(f"cases = {len(result['cases'])}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
