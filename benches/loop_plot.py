#!/usr/bin/env python3
"""Plot a closed-loop run: phase error at the PFD and vctrl against time."""

import argparse
import json
import sys
from pathlib import Path

import numpy

import sim


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="run folder, or one under build/run such as loop/tt")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    folder = Path(args.run) if Path(args.run).is_dir() else sim.ROOT / "build/run" / args.run
    try:
        data = numpy.load(folder / "loop_result.npz")
        facts = json.loads((folder / "loop_result.json").read_text())
    except OSError as error:
        sys.exit(f"loop_plot: {error}")

    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(data["edge_times"] * 1e6, data["errors"] * 1e9, marker=".", markersize=3, linewidth=0.8)
    top.axhline(0.1, color="grey", linewidth=0.6, linestyle="--")
    top.axhline(-0.1, color="grey", linewidth=0.6, linestyle="--")
    top.set_ylabel("fb_clk - ref_clk (ns)")
    top.grid(True, linewidth=0.3)
    bottom.plot(data["time"] * 1e6, data["vctrl"], linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, linewidth=0.3)
    for axis in (top, bottom):
        axis.axvline(facts["enable"] * 1e6, color="grey", linewidth=0.6)
        if facts.get("bank_step"):
            axis.axvline(facts["bank_step"] * 1e6, color="red", linewidth=0.6)
    top.set_title(args.title or f"Transistor loop, N = 20, {facts['corner']}, band {facts['band']}")
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=110)
    pyplot.close(figure)


if __name__ == "__main__":
    main()
