"""Print the model's loop figures for a parameter set (the plan's nominal set by default)."""

import argparse
import os
import sys

# one thread, because the small solves gain nothing from OpenBLAS's thread pool
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

from model import runs  # noqa: E402
from model.linear import loop_figures  # noqa: E402
from model.parameters import load, nominal_parameters  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", nargs="?", help="parameter set in JSON")
    parser.add_argument("--speed-cycles", type=int, default=100000)
    options = parser.parse_args()
    params = load(options.parameters) if options.parameters else nominal_parameters()
    print(f"# model, parameter set {options.parameters or 'nominal (plan)'}, corner {params.corner}")

    figures = loop_figures(params)
    for row in figures["rows"]:
        print(f"n {row['n']:2d} band {row['band']:2d} vctrl {row['vctrl_v']:.2f} V "
              f"kvco/f {row['kvco_over_f_per_v']:.4f}/V kq {row['pump_gain_a'] * 1e6:.2f} uA "
              f"bw {row['bandwidth_hz'] / 1e6:.3f} MHz "
              f"crossover {row['crossover_hz'] / 1e6:.3f} MHz pm {row['margin_deg']:.2f} deg")
    print(f"bw_min_mhz = {figures['bw_min_mhz']:.4g}")
    print(f"bw_max_mhz = {figures['bw_max_mhz']:.4g}")
    print(f"pm_min_deg = {figures['pm_min_deg']:.4g}")

    for n in (13, 20):
        start = runs.worst_start_phase(params, n)
        if start["worst_cycles"] is None:
            print(f"acquisition_n{n} = no lock", file=sys.stderr)
            return 1
        print(f"acquisition_n{n}_cycles = {start['worst_cycles']}")
        for units in (1, -1):
            step = runs.bank_step(params, n, units=units)
            print(f"bank_step_n{n}_{'up' if units > 0 else 'down'}_peak_ns = {step['peak_s'] * 1e9:.4g}")
    print(f"cycle_time_us = {runs.cycle_time_us(params, cycles=options.speed_cycles):.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
