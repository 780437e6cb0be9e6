#!/usr/bin/env python3
"""Run the behavioural loop deck and plot its phase error through the 2 ns reference step."""

import argparse
import sys
from pathlib import Path

import numpy

import measure
import sim

DECK = Path(__file__).resolve().parent / "behavioural_loop.sp"
PLOT = sim.ROOT / "doc/plots/behavioural_lock.png"
STEP_TIME = 1e-6
WINDOW = 100e-12
LEVEL = 0.9
VECTORS = ["v(ref_clk)", "v(fb_clk)", "v(vctrl)", "v(up_a)", "v(dn_a)"]


def plot(times, errors, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 3.5))
    axes.plot(times * 1e6, errors * 1e9, marker=".", markersize=3, linewidth=0.8)
    for edge in (-WINDOW, WINDOW):
        axes.axhline(edge * 1e9, color="grey", linewidth=0.6, linestyle="--")
    axes.axvline(STEP_TIME * 1e6, color="grey", linewidth=0.6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("fb_clk - ref_clk (ns)")
    axes.set_title("Behavioural loop, N = 20, 2 ns reference step")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=sim.ROOT / "build/run/behavioural_loop")
    parser.add_argument("--plot", type=Path, default=PLOT)
    options = parser.parse_args()
    options.folder.mkdir(parents=True, exist_ok=True)

    sim.run(DECK.read_text(), options.folder, "behavioural_loop")
    columns = sim.read_wrdata(options.folder / "behavioural_loop.txt", VECTORS)
    time = columns["time"]

    ref_edges = measure.crossings(time, columns["v(ref_clk)"], LEVEL, "rise")
    fb_edges = measure.crossings(time, columns["v(fb_clk)"], LEVEL, "rise")
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    slips = measure.cycle_slips(ref_edges, fb_edges, after=times[-20])
    locked = measure.locked(errors, 20, WINDOW, slips=slips)
    settle = measure.settle_time(times, errors, WINDOW, start=STEP_TIME)
    after = times >= STEP_TIME
    peak = errors[after][numpy.argmax(numpy.abs(errors[after]))]
    undershoot = errors[after][numpy.argmin(errors[after] * numpy.sign(peak))]

    print(f"locked {locked}")
    print(f"settle_us {(settle - STEP_TIME) * 1e6:.3f}")
    print(f"peak_error_ns {peak * 1e9:.3f}")
    print(f"undershoot_ns {undershoot * 1e9:.3f}")
    plot(times, errors, options.plot)
    return 0 if locked and numpy.isfinite(settle) else 1


if __name__ == "__main__":
    sys.exit(main())
