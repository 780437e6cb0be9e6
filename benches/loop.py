#!/usr/bin/env python3
"""Closed loop on transistors at one corner: N = 20, 2 ns reference phase step."""

import argparse
import json
import sys
import time as clock
from pathlib import Path

import numpy

import loopmeasure
import measure
import sim

N = 20
F_REF = 50e6
STEP_TIME = 1.0e-6
STEP = 2e-9
STOP = 2.5e-6
WINDOW = 100e-12
UNITS_ON = 23
LEVELS = sim.ROOT / "spice"


# codes
def code_bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def divider_code(n):
    """N = 8 + P[2:0] with ext = 1 for 13 to 15, N = 16 + P[3:0] with ext = 0 for 16 to 20."""
    if 13 <= n <= 15:
        return code_bits(n - 8, 4), 1
    if 16 <= n <= 20:
        return code_bits(n - 16, 4), 0
    raise ValueError(f"N = {n} is outside 13 to 20")


def ties(names, bits):
    """Static codes from the register block, tied to the rails."""
    return "\n".join(f"r_{name} {name} {'vdd' if bit else '0'} 1" for name, bit in zip(names, bits))


def includes(header, netlist):
    return "\n".join([f".include {header}", f".include {netlist}", f".include {LEVELS / 'vco.spice'}",
                      f".include {LEVELS / 'divider.spice'}", f".include {LEVELS / 'pll.spice'}"])


# oscillator alone
def oscillator_deck(header, netlist, band, vctrl):
    return f"""* Ditra loop bench, oscillator point
{includes(header, netlist)}
vsupply vdd 0 {{vdd}}
vctrl vctrl 0 {vctrl}
{ties(['b0', 'b1', 'b2', 'b3', 'b4'], code_bits(band, 5))}
r_pd pd 0 1
r_on bank_on vdd 1
r_step bank_step 0 1
r_off bank_off 0 1
xbias pd ibias_vco ibias_cp ibias_winc vmid vwl vwh vdd 0 bias
xvco b0 b1 b2 b3 b4 vctrl ibias_vco pd bank_on bank_step bank_off ck ckb ckd vdd 0 vco_loop units_on={UNITS_ON}
xdiv ckd 0 0 0 0 vdd fb_clk vdd 0 divider
xqdiv ck ckb pd i ib q qb vdd 0 qdiv
.options method=trap
.tran 10p 40n
.control
run
wrdata osc.txt v(ckd)
.endc
.end
"""


def oscillator_mhz(folder, header, netlist, band, vctrl):
    deck = oscillator_deck(header, netlist, band, vctrl)
    sim.run(deck, folder, "osc")
    columns = sim.read_wrdata(folder / "osc.txt", ["ckd"])
    vdd = sim.corner_value("vdd")
    return measure.frequency(columns["time"], columns["ckd"], vdd / 2, skip=8) / 1e6


def preset_point(folder, header, netlist, target_mhz):
    """Band whose vmid frequency is nearest the target, and vctrl for the target in it."""
    low, high = 0, 31
    seen = {}
    while high - low > 1:
        middle = (low + high) // 2
        seen[middle] = oscillator_mhz(folder, header, netlist, middle, 0.9)
        if seen[middle] < target_mhz:
            low = middle
        else:
            high = middle
    for band in (low, high):
        if band not in seen:
            seen[band] = oscillator_mhz(folder, header, netlist, band, 0.9)
    band = min((low, high), key=lambda code: abs(seen[code] - target_mhz))

    # secant on vctrl within the band
    points = [(0.9, seen[band])]
    vctrl = 0.9 + (0.2 if seen[band] < target_mhz else -0.2)
    for _ in range(3):
        points.append((vctrl, oscillator_mhz(folder, header, netlist, band, vctrl)))
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            break
        vctrl = float(numpy.clip(v1 + (target_mhz - f1) * (v1 - v0) / (f1 - f0), 0.3, 1.5))
        if abs(f1 - target_mhz) < 0.002 * target_mhz:
            vctrl = v1
            break
    return band, vctrl, seen


# reference with a phase step
def reference_pwl(vdd, period, stop, step_time, step, rise=1e-9, first=2e-9):
    points = [(0.0, 0.0)]
    edge = first
    while edge + period / 2 + rise < stop:
        shift = step if edge >= step_time else 0.0
        start = edge + shift
        points += [(start, 0.0), (start + rise, vdd), (start + period / 2, vdd), (start + period / 2 + rise, 0.0)]
        edge += period
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def loop_deck(header, netlist, band, vctrl, vdd, stop):
    pattern, ext = divider_code(N)
    codes = ties(["b0", "b1", "b2", "b3", "b4"], code_bits(band, 5))
    codes += "\n" + ties(["p0", "p1", "p2", "p3", "ext"], pattern + [ext])
    codes += "\n" + ties(["cp_en", "icp0", "icp1", "preset", "pd"], [1, 1, 0, 0, 0])
    codes += "\n" + ties(["bank_on", "bank_step", "bank_off"], [1, 0, 0])
    return f"""* Ditra loop bench, closed loop
{includes(header, netlist)}
vsupply vdd 0 {{vdd}}
vref ref_src 0 pwl({reference_pwl(vdd, 1 / F_REF, stop, STEP_TIME, STEP)})
rref ref_src ref_in 50
cref ref_in 0 1p
{codes}
xpll ref_in clk_i clk_ib clk_q clk_qb b0 b1 b2 b3 b4 bank_on bank_step bank_off
+ p0 p1 p2 p3 ext cp_en icp0 icp1 preset pd vctrl ref_clk fb_clk win_lo win_hi vdd 0 pll_loop units_on={UNITS_ON}
cl_i clk_i 0 200f
cl_ib clk_ib 0 200f
cl_q clk_q 0 200f
cl_qb clk_qb 0 200f
.ic v(vctrl)={vctrl:.4f} v(xpll.xlf.c1top)={vctrl:.4f}
.options method=trap
.tran 10p {stop:g}
.control
run
wrdata loop.txt v(ref_clk) v(fb_clk) v(clk_i) i(vsupply) v(vctrl) v(win_lo) v(win_hi)
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stop", type=float, default=STOP)
    args = parser.parse_args()

    folder = sim.work_folder("loop")
    header, netlist = sim.header_path(folder), sim.netlist_path(folder)
    vdd = sim.corner_value("vdd")
    started = clock.process_time()

    band, vctrl, seen = preset_point(folder, header, netlist, N * F_REF / 1e6)
    print(f"band = {band}")
    print(f"vctrl_preset_v = {vctrl:.4f}")

    began = clock.time()
    sim.run(loop_deck(header, netlist, band, vctrl, vdd, args.stop), folder, "loop", minutes=45)
    names = ["ref_clk", "fb_clk", "clk_i", "supply", "vctrl", "win_lo", "win_hi"]
    columns = sim.read_wrdata(folder / "loop.txt", names)
    ordered = [columns[key] for key in ("time", "ref_clk", "fb_clk", "clk_i", "supply", "vctrl")]
    result = loopmeasure.analyse(ordered, F_REF, N, vdd, STEP_TIME, WINDOW)

    for key in ("locked", "settle_us", "spur_dbc", "power_mw", "peak_error_ns", "vctrl_v"):
        print(f"{key} = {result[key]:.6g}")
    print(f"loop_minutes = {(clock.time() - began) / 60:.3g}")
    numpy.savez(folder / "loop_result.npz", edge_times=result["edge_times"], errors=result["errors"],
                time=columns["time"], vctrl=columns["vctrl"], win_lo=columns["win_lo"], win_hi=columns["win_hi"])
    (folder / "loop_result.json").write_text(json.dumps(
        {key: value for key, value in result.items() if not isinstance(value, numpy.ndarray)}
        | {"band": band, "vctrl_preset": vctrl, "corner": sim.corner_name()}, default=float, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
