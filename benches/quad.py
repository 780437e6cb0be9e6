#!/usr/bin/env python3
"""The oscillator at 1 GHz into qdiv and four obuf into 200 fF: I-to-Q spacing and duty at 500 MHz."""

import argparse
import math
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockmeasure  # noqa: E402
import clockmeasure  # noqa: E402
import osc  # noqa: E402
import quadpath  # noqa: E402
import sim  # noqa: E402

CELLS = ("bias", "vco_dac", "ring", "varunit", "vcobuf", "div23_tspc", "qdiv", "obuf")
VCO = sim.ROOT / "spice/vco.spice"

TARGET_HZ = 1e9
TOLERANCE = 0.005
VMID = 0.9
VCTRL_RANGE = (0.45, 1.35)
MID_CODE = 24
UNITS = 48

# search: bands at vmid, then secant steps on vctrl, each a short run of the merged bank. The merged bank
# draws its mismatch once for many units, but the ring and its bias come first in the deck and draw the same
# values as in the final run, which checks the frequency again. The first bands are those the loop bench
# found nearest 1 GHz at each corner, used only as a starting guess.
FIRST_BAND = {"tt": 18, "ss_hot": 25, "ff_cold": 12}
BAND_RUNS = 3
VCTRL_RUNS = 2
KVCO_OVER_F = 0.15
SEARCH_SKIP = 2
SEARCH_CYCLES = 3
SEARCH_STEP = 10e-12
FIRST_MARGIN = 0.2
MARGIN = 0.08

# final run with every bank unit on its own, from the operating point
STEP = 10e-12
SETTLE = 8e-9
CYCLES = 3

PROBES = ("ck", "ckb", "ckd", "clk_i", "clk_ib", "clk_q", "clk_qb")
SUPPLIES = ("vvco", "vdiv", "vqdiv", "vobuf")


def body(cells, band, vctrl, full_bank):
    """The oscillator with its bias, the divider's first cell on ckd, qdiv and the output buffers."""
    x = lambda name, cell, parameters="", **nets: blockmeasure.instance(name, cell, nets, cells, parameters)
    lines = ["vvco vdd_vco 0 {vdd}", "vdiv vdd_div 0 {vdd}", "vqdiv vdd_qdiv 0 {vdd}", "vobuf vdd_obuf 0 {vdd}",
             f"vctrl vctrl 0 {vctrl:.6f}", "vpd pd 0 0", "vfilt filt_byp 0 0"]
    lines += [f"r_b{bit} b{bit} {'vdd_vco' if band >> bit & 1 else '0'} 1" for bit in range(5)]
    lines += ["r_bank_on bank_on vdd_vco 1", "r_bank_off bank_off 0 1"]

    # bias, its other outputs into the mirror diodes they feed
    lines.append(x("bias", "bias", pd="pd", ibias_vco="ibias_vco", ibias_cp="ibias_cp", ibias_winc="ibias_winc",
                   vmid="vmid", vwl="vwl", vwh="vwh", vdd="vdd_vco", vss="0"))
    for net in ("ibias_cp", "ibias_winc"):
        lines.append(f"x{net}_load {net} {net} vdd_vco vdd_vco sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 "
                     "pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1")

    common = dict(b0="b0", b1="b1", b2="b2", b3="b3", b4="b4", vctrl="vctrl", ibias="ibias_vco", pd="pd",
                  filt_byp="filt_byp", ck="ck", ckb="ckb", ckd="ckd", vdd="vdd_vco", vss="0")
    if full_bank:
        units = {f"t{unit}": "bank_on" if unit < MID_CODE else "bank_off" for unit in range(UNITS)}
        lines.append(x("vco", "vco", **common, **units))
    else:
        lines.append(x("vco", "vco_loop", f"units_on={MID_CODE}", **common, bank_on="bank_on", bank_step="bank_off",
                       bank_off="bank_off"))

    # ckd into the divider's first cell, dividing by 2
    lines.append(x("div1", "div23_tspc", ck="ckd", p="0", mod_inb="vdd_div", out="ck2", mod_out="fb_clk",
                   vdd="vdd_div", vss="0"))
    lines += ["xck2_load ck2 0 0 vdd_div vdd_div ck2_nc sky130_fd_sc_hd__clkbuf_1",
              "xfb_load fb_clk 0 0 vdd_div vdd_div fb_nc sky130_fd_sc_hd__clkbuf_1",
              "cw_ck2 ck2 0 2.2f", "cw_fb_clk fb_clk 0 16f"]

    lines += quadpath.divider_and_loads(cells, "pd", "vdd_qdiv", "vdd_obuf")
    lines += [f"cw_ck ck 0 {quadpath.CLOCK_ROUTE_FF}f", f"cw_ckb ckb 0 {quadpath.CLOCK_ROUTE_FF}f", "cw_ckd ckd 0 10f",
              "cw_ibias_vco ibias_vco 0 31f", "cw_vctrl vctrl 0 31f", "cw_vmid vmid 0 24f", "cw_vwl vwl 0 25f",
              "cw_vwh vwh 0 25f"]

    # vcobuf's first stage is self-biased at its threshold, so at the operating point everything after it sits
    # in a high-gain state that Newton may not resolve (gmin and source stepping both failed at ff_cold with
    # seed 1). The clock path, the divider cell and the latches are held in one logic state for the operating
    # point and let go at the start of the run, with one ring stage held apart.
    lines += [".ic v(xvco.p1)=0 v(xvco.n1)=0.8 v(xvco.xbuf.zp)=0 v(xvco.xbuf.zn)={vdd} v(ck)=0 v(ckb)={vdd} "
              "v(ckd)=0 v(xdiv1.q)=0 v(xdiv1.m)=0 v(xqdiv.x)=0 v(xqdiv.xb)={vdd} v(xqdiv.y)=0 v(xqdiv.yb)={vdd}",
              ".options method=trap klu rshunt=1e12"]
    return lines


class Bench:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.vdd = sim.corner_value("vdd")
        self.extra = quadpath.leaf_includes(netlist, CELLS, folder)
        self.cells = quadpath.ports([netlist, VCO] + [line.split()[1] for line in self.extra])
        self.runs = 0

    def run(self, name, band, vctrl, full_bank, stop, step, probes):
        lines = [f"* quad bench, {name}, band {band}, vctrl {vctrl:.4f} V", f".include {self.header}",
                 f".include {self.netlist}", *self.extra, sim.kit_gates_defined(self.netlist), f".include {VCO}",
                 *body(self.cells, band, vctrl, full_bank),
                 ".control", quadpath.OPERATING_POINT_FALLBACK, f"tran {step:.3g} {stop:.6g} 0 {step:.3g}",
                 f"wrdata {name}.txt " + " ".join(probes), "quit", ".endc", ".end"]
        quadpath.run("\n".join(lines) + "\n", self.folder, name)
        self.runs += 1
        return sim.read_wrdata(self.folder / f"{name}.txt", list(probes))

    def ring_hz(self, band, vctrl, guess, margin):
        stop = (SEARCH_SKIP + SEARCH_CYCLES + 1.5) / (guess * (1 - margin))
        waves = self.run(f"search{self.runs}", band, vctrl, False, stop, SEARCH_STEP, ["v(xvco.p3)", "v(xvco.n3)"])
        return osc.ring_frequency(waves["time"], waves["v(xvco.p3)"], waves["v(xvco.n3)"], SEARCH_SKIP,
                                  SEARCH_CYCLES)[0]


def nearest_band(band, frequency, target):
    """Band whose frequency at the same vctrl comes nearest target, with f following (w0 + band)^slope."""
    weight, slope = osc.OFFSET_WEIGHT, osc.GUESS[1]
    estimate = (weight + band) * (target / frequency) ** (1 / slope) - weight
    return min(31, max(0, round(estimate)))


def next_vctrl(points, target, slope=KVCO_OVER_F):
    """Secant on log frequency through the last two (vctrl, f) points, or the typical slope from one."""
    if len(points) >= 2:
        (v0, f0), (v1, f1) = points[-2:]
        if f1 != f0 and v1 != v0:
            slope = math.log(f1 / f0) / (v1 - v0)
    v, f = points[-1]
    if not slope > 0:
        raise ValueError(f"the oscillator does not rise with vctrl (slope {slope:.3g} per V)")
    return min(VCTRL_RANGE[1], max(VCTRL_RANGE[0], v + math.log(target / f) / slope))


def search(measure, first_band, target=TARGET_HZ, band_runs=BAND_RUNS, vctrl_runs=VCTRL_RUNS):
    """Band and vctrl for target in at most band_runs + vctrl_runs runs; measure(band, vctrl, guess, margin) gives Hz."""
    found = {}
    band, guess, margin = first_band, target, FIRST_MARGIN
    for _ in range(band_runs):
        found[band] = measure(band, VMID, guess, margin)
        better = nearest_band(band, found[band], target)
        if better in found:
            break
        guess = found[band] * ((osc.OFFSET_WEIGHT + better) / (osc.OFFSET_WEIGHT + band)) ** osc.GUESS[1]
        band, margin = better, MARGIN
    band = min(found, key=lambda code: abs(math.log(found[code] / target)))

    points = [(VMID, found[band])]
    for _ in range(vctrl_runs):
        if abs(points[-1][1] / target - 1) < TOLERANCE / 2:
            break
        vctrl = next_vctrl(points, target)
        points.append((vctrl, measure(band, vctrl, target, MARGIN)))
    best = min(points, key=lambda point: abs(math.log(point[1] / target)))
    vctrl = best[0] if abs(best[1] / target - 1) < TOLERANCE / 2 else next_vctrl(points, target)
    return band, vctrl, points


def measure(waves, vdd, notes=None):
    """The bench's figures; outputs that do not halve ck are noted in notes."""
    notes = [] if notes is None else notes
    run = {"time": waves["time"]}
    run.update({net: waves[f"v({net})"] for net in PROBES})
    run.update({name: waves[f"i({name})"] for name in SUPPLIES})
    run, figures, failure = quadpath.settled(run, SETTLE, run["time"][-1], CYCLES, vdd)
    if failure:
        notes.append(f"{failure}, so iq_error_deg reads {quadpath.NOT_HALVED_DEG:g}")
    level = vdd / 2
    figures["ring_mhz"] = 1e-6 / clockmeasure.period(run["time"], run["ck"], level, 2 * CYCLES)
    figures["ck_skew_ps"] = 1e12 * osc.skew(run["time"], run["ck"], run["ckb"], level)
    figures["ck_duty_pct"] = clockmeasure.duty_cycle_pct(run["time"], run["ck"], level, 2 * CYCLES)
    figures["ck_rise_ps"], figures["ck_fall_ps"] = (1e12 * value for value in clockmeasure.edge_times(
        run["time"], run["ck"], 0.2 * vdd, 0.8 * vdd, 2 * CYCLES))
    first, last = run["time"][0], run["time"][-1]
    for name, label in zip(SUPPLIES, ("vco", "divider_cell", "qdiv", "obuf")):
        figures[f"{label}_current_ma"] = 1e3 * quadpath.mean_current(run["time"], run[name], first, last)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, help="mismatch seed, for runs outside signoff")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate qdiv's schematic instead of its extraction, outside signoff")
    args = parser.parse_args()

    corner = sim.corner_name()
    name = "quad" if args.seed is None else f"quad/seed{args.seed}"
    folder = sim.work_folder(name + ("/schematic" if args.schematic else ""))
    bench = Bench(folder, quadpath.seeded_header(folder, args.seed), sim.netlist_path(folder, args.schematic))

    band, vctrl, points = search(bench.ring_hz, FIRST_BAND.get(corner, 16))
    search_runs = bench.runs
    stop = SETTLE + (CYCLES + 2.25) * 2 / TARGET_HZ
    waves = bench.run("final", band, vctrl, True, stop, STEP, [f"v({net})" for net in PROBES]
                      + [f"i({name})" for name in SUPPLIES])
    notes = []
    figures = measure(waves, bench.vdd, notes)
    figures.update(band=band, vctrl_v=vctrl, search_runs=search_runs)

    quadpath.print_figures(figures, ("iq_error_deg", "duty_error_pct"))
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")
    for note in notes:
        print(f"quad: {note}", file=sys.stderr)
    if abs(figures["ring_mhz"] * 1e6 / TARGET_HZ - 1) > TOLERANCE:
        print(f"quad: the ring runs at {figures['ring_mhz']:.1f} MHz, outside {TOLERANCE:.1%} of "
              f"{TARGET_HZ / 1e6:g} MHz (search points {points})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, ValueError, OSError) as error:
        sys.exit(f"quad: {error}")
