#!/usr/bin/env python3
"""Model bench: block measurements at the corner on transistors, then the loop model's fits."""

import json
import math
import os
import resource
import sys
from pathlib import Path

# One thread per process. Left alone, OpenBLAS starts a thread per core for the linear loop's small
# solves and spends some 14 s of CPU where one thread needs under a second; the Icarus runs inherit it.
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import numpy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockmeasure  # noqa: E402
import blocks_divpfd  # noqa: E402
import blocks_pump  # noqa: E402
import osc  # noqa: E402
import oscnoise  # noqa: E402
import sim  # noqa: E402

LEVELS = (sim.ROOT / "spice/vco.spice", sim.ROOT / "spice/divider.spice")

F_REF = 50e6
PERIOD = 1 / F_REF
VMID = 0.9
ICP_CODE = 1
ICP_CODES = (0, 1, 2, 3)

# pump charge: up - dn widths at the PFD inputs, the full table at vmid and a few at the ends
PUMP_WIDTHS = (-1e-9, -0.2e-9, -0.1e-9, -0.05e-9, 0.0, 0.05e-9, 0.1e-9, 0.2e-9, 1e-9)
PUMP_ENDS = (0.45, 1.35)
PUMP_END_WIDTHS = (-1e-9, -0.2e-9, 0.0, 0.2e-9, 1e-9)
GUARD = 5e-9
PUMP_MAX_STEP = 0.2e-9

# the pfd's reset net, low while both flops are held clear
PFD_RESET_NET = "rstb"

# phase window: error magnitudes over 30% either side of the 1.5 ns and 6 ns thresholds, both signs
WINDOW_ERRORS = (1.05e-9, 1.2e-9, 1.35e-9, 1.5e-9, 1.65e-9, 1.8e-9, 1.95e-9,
                 4.2e-9, 4.8e-9, 5.4e-9, 6.0e-9, 6.6e-9, 7.2e-9, 7.8e-9)

# reference and feedback drive
REF_RISE = 1e-9
FB_RISE = 100e-12
FIRST_EDGE = 10e-9
WARM_UP_CYCLES = 1

# divider delay at N = 20
DIVIDER_RATIO = 20
DIVIDER_CLOCK = 1.0e9
DIVIDER_SETTLE = 6e-9

# leakage and currents over vctrl, .dc
LEAK_SWEEP = (0.45, 1.35, 0.05)

# vctrl node by .ac, log sweep
NODE_SWEEP = (10, 1e4, 3e8)

# window comparators: slow ramps either side of each measured threshold
RAMP_SPAN = 0.04
RAMP_RATE = 10e3

# preset from 0 V after the bias comes out of power-down
PRESET_RUN = 3e-6
PRESET_TOLERANCE = 0.01

# oscillator: anchor bands at vmid, then the bands for N = 13 and N = 20
TEMPERATURES = (-40, 27, 125)
ANCHOR_BANDS = (0, 8, 16, 24, 31)
TUNING_VCTRL = (0.45, 0.65, 1.15, 1.35)
# two more tuning points, this far either side of the bias block's vmid
TUNING_NEAR = 0.1
TARGETS = {13: 650e6, 20: 1000e6}
MID_CODE = 24
BANK_UNITS = 48
BANK_CODES = (0, MID_CODE, BANK_UNITS)
ANCHOR_MARGIN = 0.35
DRIFT_MARGIN = 0.2
TUNING_MARGIN = 0.08

# Held-out slope points at the corner's temperature, SLOPE_STEP either side of each tuning point
# and of vwl and vwh. The fit never sees them, so they check its Kvco/f.
SLOPE_STEP = 0.04

# Six periods after the first, where the osc bench counts ten. Over the tt tables the two counts
# differ by 270 ppm at most, a hundredth of a bank unit, and the oscillator step costs a third less.
OSCILLATOR_CYCLES = 6
# The V-to-I sweep starts far below its slow doublets (about 4 kHz), so the fit sees the gain at
# DC that the oscillator points give the model. tail_pole_hz is read from TAIL_POLE_FROM up.
POLE_SWEEP = (10, 10, 3e9)
TAIL_POLE_FROM = 1e5
TUNING_STEP = 0.05

# largest miss of the V-to-I fit that still gives the bandwidth rows
POLE_MISS_DEG = 5.0

# the fixed share's filter: a band change, then six time constants of a 5 kHz filter
FILTER_CHANGE = 1e-6
FILTER_RUN = 200e-6
FILTER_STEP = 200e-9

# the reference string behind the filtered gate settles in about 1 us, so the fit starts later
FILTER_SKIP = 5e-6

# the ring's NMOS as one diode, a DC load for vco_dac's tail where a running ring would cost too much
RING_DIODE = ("xring_load {net} {net} 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=10.4 as=10.4 pd=72 "
              "ps=72 nrd=0.0081 nrs=0.0081 sa=0 sb=0 sd=0 mult=1 m=1")


class Bench:
    """The corner's models, the cell netlists and the ports the decks wire by name."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.header = sim.header_path(self.folder)
        self.netlist = sim.netlist_path(self.folder)
        self.vdd = sim.corner_value("vdd")
        self.temperature = sim.corner_value("temp")
        text = "\n".join(netlist_text(path) for path in (self.netlist, *LEVELS))
        self.ports = blockmeasure.subckt_ports(text)
        self.decks = 0

        self.gates = sim.kit_gates_defined(self.netlist)

    def x(self, name, cell, parameters="", **nets):
        return blockmeasure.instance(name, cell, nets, self.ports, parameters)

    def includes(self, temperature=None):
        # ngspice keeps the first definition, so the netlist's own gates come before the library
        lines = [f".include {self.header}", f".include {self.netlist}", self.gates]
        lines += [f".include {path}" for path in LEVELS]
        if temperature is not None and temperature != self.temperature:
            lines.append(f".temp {temperature:g}")
        return "\n".join(lines)

    def run(self, title, body, control, name):
        """One batch ngspice run; the wrdata files it names are read by the caller."""
        text = "\n".join([f"* model bench, {title}", self.includes(), body, ".control", control, ".endc", ".end", ""])
        self.decks += 1
        return sim.run(text, self.folder, name)


def netlist_text(path, depth=0):
    """A netlist with its includes read in, except the kit's own files."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = Path(words[1].strip("'\""))
            if depth < 4 and sim.PDK_ROOT not in target.parents:
                lines.append(netlist_text(target, depth + 1))
            continue
        lines.append(line)
    return "\n".join(lines)


# kit gates, positional, A VGND VNB VPB VPWR Y

def gate(name, cell, a, y):
    return f"x{name} {a} 0 0 vdd vdd {y} sky130_fd_sc_hd__{cell}"


def tie(net, high):
    return f"r_{net} {net} {'vdd' if high else '0'} 1"


def pin_load(name, net):
    """A kit flop's clock or data pin (1.7 to 1.8 fF) as a kit clkbuf_1 input (2.1 fF), with a fifth of the
    devices."""
    return gate(name, "clkbuf_1", net, f"{name}_nc")


def pfet_diode(name, net):
    """A bias output's next stage when its block is not in the deck: the mirror diode it feeds."""
    return (f"x{name} {net} {net} vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 "
            "nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1")


def label(value):
    return f"{value:.2f}".replace(".", "p").replace("-", "m")


def clock_pwl(edges, high_time, rise, vdd):
    """PWL points of a clock that starts low and rises at each edge time (start of the ramp)."""
    points = [(0.0, 0.0)]
    for edge in edges:
        if edge <= points[-1][0]:
            raise ValueError("clock edges overlap")
        points += [(edge, 0.0), (edge + rise, vdd), (edge + high_time, vdd), (edge + high_time + rise, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def step_pwl(steps, ramp):
    """PWL points of a level that starts at steps[0][1] and moves to each (time, value) over ramp."""
    points = [(0.0, steps[0][1])]
    for moment, value in steps[1:]:
        points += [(moment, points[-1][1]), (moment + ramp, value)]
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def reference_path(bench, source):
    """ref_in through 50 ohm and the 1 pF pin to refbuf, ref_clk loaded as in the loop."""
    return "\n".join([
        f"rref {source} ref_in 50", "cref ref_in 0 1p",
        bench.x("ref", "refbuf", ref_in="ref_in", ref_clk="ref_clk", vdd="vdd", vss="0"),
        "cw_ref_clk ref_clk 0 24f", gate("logic_clock", "clkbuf_1", "ref_clk", "logic_clk")])


def feedback_path(source):
    """fb_clk from a kit driver through 50 ohm, with the lock counter's flop on it."""
    return "\n".join([
        f"rfb {source} fb_a 50", gate("fb1", "inv_2", "fb_a", "fb_b"), gate("fb2", "inv_4", "fb_b", "fb_clk"),
        "cw_fb_clk fb_clk 0 16f", pin_load("count", "fb_clk")])


def bias_block(bench, suffix, pd="0"):
    return bench.x(f"bias{suffix}", "bias", pd=pd, ibias_vco=f"ibias_vco{suffix}", ibias_cp=f"ibias_cp{suffix}",
                   ibias_winc=f"ibias_winc{suffix}", vmid=f"vmid{suffix}", vwl=f"vwl{suffix}", vwh=f"vwh{suffix}",
                   vdd="vdd", vss="0")


def pump_front(bench, vctrl):
    """pfd, phwin and cp at the reset trim code, with the bias block that feeds the pump."""
    return "\n".join([
        tie("pfd_rst", False),
        bench.x("pfd", "pfd", ref_clk="ref_clk", fb_clk="fb_clk", pfd_rst="pfd_rst", up="up", upb="upb", dn="dn",
                dnb="dnb", vdd="vdd", vss="0"),
        "cw_up up 0 7f", "cw_upb upb 0 5.5f", "cw_dn dn 0 7f", "cw_dnb dnb 0 5.5f",
        bench.x("phwin", "phwin", up="up", dn="dn", ph_in="ph_in", ph_out="ph_out", vdd="vdd", vss="0"),
        pin_load("sync_in", "ph_in"), pin_load("sync_out", "ph_out"),
        bias_block(bench, ""), pfet_diode("load_vco", "ibias_vco"), pfet_diode("load_winc", "ibias_winc"),
        tie("cp_en", True), tie("icp0", ICP_CODE & 1), tie("icp1", ICP_CODE >> 1),
        bench.x("cp", "cp", up="up", upb="upb", dn="dn", dnb="dnb", cp_en="cp_en", icp0="icp0", icp1="icp1",
                ibias="ibias_cp", vctrl=vctrl, vdd="vdd", vss="0")])


# delays: refbuf, feedback driver, divider

def measure_delays(bench):
    """refbuf (ref_in pin to ref_clk), the feedback driver, and the divider (ckd to fb_clk) at N = 20."""
    vdd = bench.vdd
    ref_edges = [FIRST_EDGE, FIRST_EDGE + PERIOD]
    pattern, ext = divider_code(DIVIDER_RATIO)
    lines = ["vsupply vdd 0 {vdd}",
             f"vref ref_src 0 pwl({clock_pwl(ref_edges, PERIOD / 2, REF_RISE, vdd)})",
             f"vfb fb_src 0 pwl({clock_pwl(ref_edges, PERIOD / 4, FB_RISE, vdd)})",
             reference_path(bench, "ref_src"), pin_load("pfd_ref", "ref_clk"),
             feedback_path("fb_src"), pin_load("pfd_fb", "fb_clk"),
             blocks_divpfd.clock_source("ck", "ckd", DIVIDER_CLOCK), "cw_ckd ckd 0 10f",
             *[tie(f"p{bit}", level) for bit, level in enumerate(pattern)], tie("ext", ext),
             bench.x("div", "divider", ckd="ckd", p0="p0", p1="p1", p2="p2", p3="p3", ext="ext", fb_clk="div_fb",
                     vdd="vdd", vss="0"),
             "cw_div_fb div_fb 0 16f", pin_load("div_pfd", "div_fb"), pin_load("div_count", "div_fb")]
    names = ["ref_src", "ref_in", "ref_clk", "fb_src", "fb_clk", "ckd", "div_fb"]
    stop = ref_edges[-1] + REF_RISE + 1e-9
    control = [f"tran 10p {stop:.4e} 0 20p", f"wrdata delays.txt {' '.join(f'v({name})' for name in names)}"]
    bench.run("refbuf, feedback driver and divider delays", "\n".join(lines), "\n".join(control), "delays")
    data = sim.read_wrdata(bench.folder / "delays.txt", names)
    time, level = data["time"], vdd / 2

    def mean_delay(cause, effect):
        return float(numpy.mean(blockmeasure.delays(time, data[cause], data[effect], level)))

    results = {"refbuf_delay_s": mean_delay("ref_in", "ref_clk"), "reference_path_s": mean_delay("ref_src", "ref_clk"),
               "feedback_path_s": mean_delay("fb_src", "fb_clk")}

    # the divider starts from its operating point, so its first few ckd cycles are left out
    settled = time >= DIVIDER_SETTLE
    found = blockmeasure.delays(time[settled], data["ckd"][settled], data["div_fb"][settled], level)
    if found.max() > 0.8 / DIVIDER_CLOCK:
        raise ValueError(f"divider: {found.max() * 1e12:.0f} ps from ckd, too close to a period to tell which edge "
                         "caused it")
    results["divider_delay_s"] = float(numpy.mean(found))
    return results


def divider_code(n):
    """P[3:0] and ext: N = 8 + P with ext high for 13 to 15, N = 16 + P with ext low for 16 to 20."""
    if 13 <= n <= 15:
        return [(n - 8) >> bit & 1 for bit in range(4)], 1
    if 16 <= n <= 20:
        return [(n - 16) >> bit & 1 for bit in range(4)], 0
    raise ValueError(f"N = {n} is outside 13 to 20")


# pump charge, PFD reset and phase window, one transient

def pump_schedule():
    """Holds of one reference cycle each, as (kind, vctrl, error).

    The widths are swept in order so that every cycle follows a similar one, and a settle cycle
    takes the charge that moves the pump's output node to a new vctrl.
    """
    holds = [("pump", VMID, width) for width in PUMP_WIDTHS]
    for vctrl in PUMP_ENDS:
        holds += [("settle", vctrl, 0.0)] + [("pump", vctrl, width) for width in PUMP_END_WIDTHS]
    holds += [("window", VMID, sign * magnitude) for sign in (1, -1) for magnitude in WINDOW_ERRORS]
    return holds


def feedback_lead(delays):
    """How much earlier the feedback source must start its ramp than the reference for both to
    reach the PFD inputs together."""
    return (delays["feedback_path_s"] + FB_RISE / 2) - (delays["reference_path_s"] + REF_RISE / 2)


def pump_stimulus(holds, lead):
    """Reference edges, feedback edges, vhold steps and the start of every hold.

    vhold moves 8 ns into the first cycle at a new vctrl, after that cycle's pulse.
    """
    cycles = [(VMID, 0.0)] * WARM_UP_CYCLES + [(vctrl, error) for _, vctrl, error in holds]

    # one more reference edge closes the last cycle
    ref_edges = [FIRST_EDGE + k * PERIOD for k in range(len(cycles) + 1)]
    fb_edges = [edge + error - lead for edge, (_, error) in zip(ref_edges, cycles)]
    steps = [(0.0, VMID)]
    for edge, (vctrl, _) in zip(ref_edges, cycles):
        if vctrl != steps[-1][1]:
            steps.append((edge + 8e-9, vctrl))
    starts = ref_edges[WARM_UP_CYCLES:-1]
    stop = ref_edges[-1] + REF_RISE + 2e-9
    return ref_edges, fb_edges, steps, starts, stop


def window_samples(holds, starts):
    """Moment in each window hold where ph_in and ph_out show that cycle's error.

    It lies halfway between the end of the cycle's pulse, with 3 ns for the paths to the PFD, the
    reset and phwin itself, and the first source edge of the next cycle, which for a negative error
    comes before the next reference edge.
    """
    moments = []
    for index, ((kind, _, error), start) in enumerate(zip(holds, starts)):
        if kind != "window":
            continue
        following = holds[index + 1][2] if index + 1 < len(holds) else 0.0
        quiet_from = start + max(error, 0.0) + 3e-9
        quiet_to = start + PERIOD + min(following, 0.0)
        if quiet_to - quiet_from < 2e-9:
            raise ValueError(f"no quiet time to sample the window flags at {error * 1e9:.2f} ns")
        moments.append(0.5 * (quiet_from + quiet_to))
    return numpy.array(moments)


def run_pump(bench, lead, holds):
    """One transient through the holds; returns the waveforms and the start of every hold."""
    ref_edges, fb_edges, steps, starts, stop = pump_stimulus(holds, lead)
    vdd = bench.vdd
    body = "\n".join(["vsupply vdd 0 {vdd}",
                      f"vref ref_src 0 pwl({clock_pwl(ref_edges, PERIOD / 2, REF_RISE, vdd)})",
                      f"vfb fb_src 0 pwl({clock_pwl(fb_edges, PERIOD / 4, FB_RISE, vdd)})",
                      reference_path(bench, "ref_src"), feedback_path("fb_src"), pump_front(bench, "vctrl"),
                      f"vhold vctrl 0 pwl({step_pwl(steps, 1e-9)})",
                      # edges come every 20 ns with little between, so steps are capped and LTE tightened
                      ".option trtol=1"])
    names = ["ref_clk", "fb_clk", "up", "dn", "ph_in", "ph_out", "reset", "hold"]
    vectors = f"v(ref_clk) v(fb_clk) v(up) v(dn) v(ph_in) v(ph_out) v(xpfd.{PFD_RESET_NET}) i(vhold)"
    control = f"tran 20p {stop:.4e} 0 {PUMP_MAX_STEP:.4e}\nwrdata pump.txt {vectors}"
    bench.run("pump charge, PFD reset and phase window", body, control, "pump")
    return sim.read_wrdata(bench.folder / "pump.txt", names), starts


def pump_cycles(data, starts, level):
    """Error and charge of every hold.

    i(vhold) flows into the holding source, that is out of the pump into vctrl.
    """
    edges, errors, charges = blockmeasure.cycle_charges(data["time"], data["ref_clk"], data["fb_clk"], data["hold"],
                                                        level, GUARD)
    picked = blockmeasure.first_edges(edges, numpy.array(starts) - 0.5 * PERIOD)
    return errors[picked], charges[picked]


def pump_results(data, starts, holds, level):
    """Charge tables by vctrl, the PFD's own reset and the overlap of up and dn at the pump."""
    errors, charges = pump_cycles(data, starts, level)
    table = {}
    for (kind, vctrl, _), error, charge in zip(holds, errors, charges):
        if kind == "pump":
            entry = table.setdefault(label(vctrl), {"vctrl_v": vctrl, "width_s": [], "charge_c": []})
            entry["width_s"].append(float(error))
            entry["charge_c"].append(float(charge))

    # the flops are held clear while the reset net is low
    held = blockmeasure.high_intervals(data["time"], -data["reset"], -level)
    resets = held[:, 1] - held[:, 0]
    overlaps = blockmeasure.overlaps(data["time"], data["up"], data["dn"], level)
    for name, found in (("reset", resets), ("overlap", overlaps)):
        if found.size < len(holds):
            raise ValueError(f"{found.size} PFD {name} pulses in {len(holds)} cycles")
    return {"pump": table, "pfd_reset_s": float(numpy.median(resets)), "pfd_reset_min_s": float(resets.min()),
            "pfd_reset_max_s": float(resets.max()), "pfd_overlap_min_s": float(overlaps.min()),
            "pfd_overlap_max_s": float(overlaps.max())}


def window_results(data, starts, holds, level):
    """ph_in and ph_out against the error magnitude, and each flag's threshold for either sign."""
    errors, _ = pump_cycles(data, starts, level)
    chosen = numpy.array([kind == "window" for kind, _, _ in holds])
    moments = window_samples(holds, starts)
    flags = {name: (blockmeasure.sample(data["time"], data[name], moments) > level).astype(int)
             for name in ("ph_in", "ph_out")}
    measured = errors[chosen]
    results = {"window": {"error_s": measured.tolist(), "ph_in": flags["ph_in"].tolist(),
                          "ph_out": flags["ph_out"].tolist()}}
    for sign, side in ((1, "lag"), (-1, "lead")):
        same = numpy.sign(measured) == sign
        for name in ("ph_in", "ph_out"):
            threshold, gap = blockmeasure.boundary(numpy.abs(measured[same]), flags[name][same])
            results[f"{name}_{side}_s"] = threshold
            results[f"{name}_{side}_step_s"] = gap
    return results


# leakage, trim currents and bias levels

def held_pump(bench, suffix, up, dn, enable, code, vctrl):
    """cp with its inputs held through kit buf_2 drivers, as the pfd's outputs drive it."""
    levels = {"up": up, "upb": not up, "dn": dn, "dnb": not dn}
    lines = []
    for net, level in levels.items():
        lines += [tie(f"{net}_in{suffix}", level), gate(f"drive_{net}{suffix}", "buf_2", f"{net}_in{suffix}",
                                                        f"{net}{suffix}")]
    lines += [tie(f"cp_en{suffix}", enable), tie(f"icp0{suffix}", code & 1), tie(f"icp1{suffix}", code >> 1),
              bench.x(f"cp{suffix}", "cp", **{net: f"{net}{suffix}" for net in levels}, cp_en=f"cp_en{suffix}",
                      icp0=f"icp0{suffix}", icp1=f"icp1{suffix}", ibias=f"ibias_cp{suffix}", vctrl=vctrl, vdd="vdd",
                      vss="0")]
    return "\n".join(lines)


def pump_with_bias(bench, suffix, up, dn, enable, code):
    """A held pump on its own bias block, its output through an ammeter to the swept vctrl."""
    return "\n".join([bias_block(bench, suffix), pfet_diode(f"lv{suffix}", f"ibias_vco{suffix}"),
                      pfet_diode(f"lw{suffix}", f"ibias_winc{suffix}"),
                      held_pump(bench, suffix, up, dn, enable, code, f"out{suffix}"),
                      f"vm{suffix} out{suffix} vctrl 0"])


def measure_dc(bench):
    """Leakage, idle and disabled, and up and down currents over vctrl; the bias levels."""
    cases = [("enabled", 0, 0, 1), ("disabled", 0, 0, 0), ("up", 1, 0, 1), ("dn", 0, 1, 1)]
    lines = ["vsupply vdd 0 {vdd}", f"vsweep vctrl 0 {VMID}"]
    lines += [pump_with_bias(bench, f"_{name}", up, dn, enable, ICP_CODE) for name, up, dn, enable in cases]

    # the filter's preset switch, off, between vmid and C1
    lines += [bias_block(bench, "_lf"), pfet_diode("lv_lf", "ibias_vco_lf"), pfet_diode("lc_lf", "ibias_cp_lf"),
              pfet_diode("lw_lf", "ibias_winc_lf"), tie("preset_lf", False),
              bench.x("lf", "lf", vctrl="node_lf", vmid="vmid_lf", preset="preset_lf", vdd="vdd", vss="0"),
              "vm_lf node_lf vctrl 0"]
    names = [name for name, *_ in cases] + ["lf"]
    start, stop, step = LEAK_SWEEP
    control = "\n".join([f"dc vsweep {start} {stop} {step}",
                         f"wrdata dc.txt {' '.join(f'i(vm_{name})' for name in names)}",
                         "op", "wrdata bias.txt v(vmid_enabled) v(vwl_enabled) v(vwh_enabled)"])
    bench.run("pump leakage and currents over vctrl", "\n".join(lines), control, "dc")
    data = sim.read_wrdata(bench.folder / "dc.txt", names)
    return dc_results(data, op_values(bench.folder / "bias.txt", 3))


def dc_results(data, levels):
    """Leakage tables, the worst up-down mismatch and the bias levels from the .dc and .op columns.

    Currents flow out of the pump into vctrl, so down reads negative.
    """
    start, stop, step = LEAK_SWEEP
    sweep = data["time"]
    expected = numpy.arange(start, stop + step / 2, step)
    if sweep.size != expected.size or not numpy.allclose(sweep, expected):
        raise ValueError("the .dc sweep did not cover 0.45 to 1.35 V")
    if not (numpy.all(data["up"] > 0) and numpy.all(data["dn"] < 0)):
        raise ValueError("the up current must flow into vctrl and the down current out of it")
    mismatch = 200 * (data["up"] + data["dn"]) / (data["up"] - data["dn"])
    return {"leakage": {"vctrl_v": sweep.tolist(), "enabled_a": data["enabled"].tolist(),
                        "disabled_a": data["disabled"].tolist(), "preset_switch_a": data["lf"].tolist()},
            "icp_mismatch_pct": blockmeasure.worst(mismatch),
            "vmid_v": levels[0], "vwl_bias_v": levels[1], "vwh_bias_v": levels[2]}


def measure_trim(bench):
    """Pump current at each trim code at vmid, as the mean of up and down."""
    lines = ["vsupply vdd 0 {vdd}", f"vsweep vctrl 0 {VMID}"]
    lines += [pump_with_bias(bench, f"_{side}{code}", side == "up", side == "dn", 1, code)
              for code in ICP_CODES for side in ("up", "dn")]
    vectors = " ".join(f"i(vm_{side}{code})" for code in ICP_CODES for side in ("up", "dn"))
    bench.run("pump trim currents", "\n".join(lines), f"op\nwrdata trim.txt {vectors}", "trim")
    return trim_results(op_values(bench.folder / "trim.txt", 2 * len(ICP_CODES)))


def trim_results(values):
    """Pump current at the reset code and each code's ratio to it, from up and down currents by code."""
    if len(values) != 2 * len(ICP_CODES):
        raise ValueError(f"{len(values)} trim currents, expected {2 * len(ICP_CODES)}")
    ups, downs = numpy.array(values[0::2]), numpy.array(values[1::2])
    if not (numpy.all(ups > 0) and numpy.all(downs < 0)):
        raise ValueError("the up current must flow into vctrl and the down current out of it")
    currents = 0.5 * (ups - downs)
    reset = float(currents[ICP_CODES.index(ICP_CODE)])
    return {"icp_a": reset, "icp_trim_ratio": [float(current / reset) for current in currents]}


def op_values(path, count):
    """The values of an .op wrdata file of count vectors."""
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape != (1, 2 * count):
        raise ValueError(f"{Path(path).name} holds {data.shape}, expected one row of {2 * count}")
    return [float(value) for value in data[0, 1::2]]


# vctrl node by .ac, and the V-to-I and tail pole

def band_nets(band):
    return {f"b{bit}": f"b{bit}" for bit in range(5)}, [tie(f"b{bit}", band >> bit & 1) for bit in range(5)]


def oscillator(bench, name, vctrl, ibias, band, units_on=MID_CODE, sources=False):
    """vco_loop with the merged bank, and the clock loads of qdiv and the divider as MIM dummies.

    With sources the band bits and the step unit come from voltage sources that a run can alter.
    """
    nets, ties = band_nets(band)
    if sources:
        ties = [f"vb{bit} b{bit} 0 0" for bit in range(5)] + ["vbank_step bank_step 0 0"]
    else:
        ties.append(tie("bank_step", False))
    return "\n".join([
        *ties, tie("pd_vco", False), tie("filt_byp", False), tie("bank_on", True), tie("bank_off", False),
        bench.x(name, "vco_loop", f"units_on={units_on}", **nets, vctrl=vctrl, ibias=ibias, pd="pd_vco",
                filt_byp="filt_byp", bank_on="bank_on", bank_step="bank_step", bank_off="bank_off", ck="ck",
                ckb="ckb", ckd="ckd", vdd="vdd", vss="0"),
        # qdiv takes about 34 fF at ck and the divider about 11 fF at ckd, routes added
        "xqck ck 0 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1 m=1",
        "xqckb ckb 0 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1 m=1",
        "xdckd ckd 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1",
        "cw_ck ck 0 17.5f", "cw_ckb ckb 0 17.5f", "cw_ckd ckd 0 13f", f"cw_{ibias} {ibias} 0 31f"])


def measure_node(bench, band):
    """Impedance of the whole vctrl node: idle pump, comparators, oscillator input and filter."""
    lines = ["vsupply vdd 0 {vdd}", f"vnode vctrl 0 dc {VMID} ac 1", bias_block(bench, ""),
             held_pump(bench, "", False, False, True, ICP_CODE, "vctrl"),
             tie("pd", False),
             bench.x("winc", "winc", vctrl="vctrl", vwl="vwl", vwh="vwh", ibias="ibias_winc", pd="pd",
                     win_lo="win_lo", win_hi="win_hi", vdd="vdd", vss="0"),
             pin_load("sync_lo", "win_lo"), pin_load("sync_hi", "win_hi"),
             tie("preset", False),
             bench.x("lf", "lf", vctrl="vctrl", vmid="vmid", preset="preset", vdd="vdd", vss="0"),
             oscillator(bench, "vco", "vctrl", "ibias_vco", band), "cw_vctrl vctrl 0 31f",
             "cw_vmid vmid 0 24f", "cw_vwl vwl 0 25f", "cw_vwh vwh 0 25f"]
    points, low, high = NODE_SWEEP
    control = "\n".join([f"ac dec {points} {low:g} {high:g}", "let znode = -1 / i(vnode)",
                         "wrdata node.txt real(znode) imag(znode)"])
    bench.run("vctrl node by ac", "\n".join(lines), control, "node")
    data = numpy.loadtxt(bench.folder / "node.txt", ndmin=2)
    return ac_columns(data, "node.txt")


def ac_columns(data, name):
    """Frequency and one complex vector from an .ac wrdata file of its real and imaginary parts."""
    if data.ndim != 2 or data.shape[1] != 4 or data.shape[0] < 3:
        raise ValueError(f"{name} has shape {data.shape}, expected rows of four")
    frequency = data[:, 0]
    if not numpy.allclose(frequency, data[:, 2]):
        raise ValueError(f"{name}: the two frequency columns differ")
    return frequency, data[:, 1] + 1j * data[:, 3]


def tail_lines(bench, band):
    """vco_dac into the ring at its operating point, vctrl from a source with an ac of 1."""
    nets, ties = band_nets(band)
    return ["vsupply vdd 0 {vdd}", f"vin vctrl 0 dc {VMID} ac 1", bias_block(bench, ""),
            pfet_diode("lc", "ibias_cp"), pfet_diode("lw", "ibias_winc"), *ties, tie("pd", False),
            tie("filt_byp", False),
            bench.x("dac", "vco_dac", **nets, vctrl="vctrl", ibias="ibias_vco", pd="pd", filt_byp="filt_byp",
                    itail="itail", vdd="vdd", vss="0"),
            "vtail itail vtop 0",
            bench.x("ring", "ring", vtop="vtop", p1="p1", n1="n1", p2="p2", n2="n2", p3="p3", n3="n3", vss="0"),
            "cw_vtop vtop 0 4f", "cw_ibias_vco ibias_vco 0 31f"]


def measure_pole(bench, band):
    """Tail current against vctrl, vco_dac into the ring at its operating point.

    The .dc runs from 0 V to the supply, past both knees of the V-to-I, and its bottom holds the
    V-to-I copy at its floor.
    """
    lines = tail_lines(bench, band)
    points, low, high = POLE_SWEEP
    # the sweep ends exactly at the supply, so that a curve still rising there tunes to the rail
    steps = round(bench.vdd / TUNING_STEP)
    step = bench.vdd / steps
    control = "\n".join([f"ac dec {points} {low:g} {high:g}", "let gain = i(vtail)",
                         "wrdata pole.txt real(gain) imag(gain)",
                         f"dc vin 0 {bench.vdd + step / 4:.6f} {step:.6f}", "wrdata tail.txt i(vtail)"])
    bench.run("V-to-I and tail pole", "\n".join(lines), control, "pole")
    frequency, transfer = ac_columns(numpy.loadtxt(bench.folder / "pole.txt", ndmin=2), "pole.txt")
    tail = sim.read_wrdata(bench.folder / "tail.txt", ["itail"])
    if tail["time"].size != steps + 1 or abs(tail["time"][0]) > 1e-9:
        raise ValueError(f"the tail .dc gave {tail['time'].size} points, expected {steps + 1} from 0 V")
    return {"frequency_hz": frequency.tolist(), "transfer_re": transfer.real.tolist(),
            "transfer_im": transfer.imag.tolist(), "vctrl_v": tail["time"].tolist(), "tail_a": tail["itail"].tolist(),
            "band": band}


def measure_vtoi(bench, band):
    """The tail's .ac alone in one band, for the model's pole, delay and doublets there."""
    points, low, high = POLE_SWEEP
    name = f"vtoi{band}"
    control = "\n".join([f"ac dec {points} {low:g} {high:g}", "let gain = i(vtail)",
                         f"wrdata {name}.txt real(gain) imag(gain)"])
    bench.run(f"V-to-I in band {band}", "\n".join(tail_lines(bench, band)), control, name)
    frequency, transfer = ac_columns(numpy.loadtxt(bench.folder / f"{name}.txt", ndmin=2), f"{name}.txt")
    return {"band": band, "frequency_hz": frequency.tolist(), "transfer_re": transfer.real.tolist(),
            "transfer_im": transfer.imag.tolist()}


def vtoi_bands(tuning_band, temperature):
    """The tuning bands of the measured temperature nearest the corner's, where the loop locks."""
    if not tuning_band:
        raise ValueError("the oscillator record names no tuning bands")
    nearest = min(tuning_band, key=lambda key: abs(float(key) - temperature))
    if abs(float(nearest) - temperature) > 1e-6:
        print(f"note: V-to-I measured in the tuning bands of {nearest} C, the corner being at {temperature:g} C",
              flush=True)
    return tuning_band[nearest]


def measure_fixed_filter(bench, band):
    """Tail current through a band change with filt_byp low, the fixed share following its filter.

    The tail feeds a diode in place of the ring, which would otherwise force 20 ps steps through a
    run of many filter time constants.
    """
    nets, ties = band_nets(band)
    change = FILTER_CHANGE
    bits = [band >> bit & 1 for bit in range(5)]
    after = [(band + 1) >> bit & 1 for bit in range(5)]
    lines = ["vsupply vdd 0 {vdd}", f"vin vctrl 0 {VMID}", bias_block(bench, ""),
             pfet_diode("lc", "ibias_cp"), pfet_diode("lw", "ibias_winc"), tie("pd", False), tie("filt_byp", False)]
    for bit, (old, new) in enumerate(zip(bits, after)):
        levels = [level * bench.vdd for level in (old, new)]
        lines += [f"vb{bit}_src b{bit}_src 0 pwl(0 {levels[0]:g} {change:.4e} {levels[0]:g} "
                  f"{change + 100e-12:.4e} {levels[1]:g})", gate(f"b{bit}", "buf_2", f"b{bit}_src", f"b{bit}")]
    lines += [bench.x("dac", "vco_dac", **nets, vctrl="vctrl", ibias="ibias_vco", pd="pd", filt_byp="filt_byp",
                      itail="itail", vdd="vdd", vss="0"),
              "vtail itail vtop 0", RING_DIODE.format(net="vtop"), "cw_vtop vtop 0 4f", "cw_ibias_vco ibias_vco 0 31f"]
    # trap rings on the filtered gate at these long steps, so this run integrates by gear
    lines.append(".option method=gear")
    control = f"tran 10n {FILTER_RUN:.4e} 0 {FILTER_STEP:.4e}\nwrdata filter.txt i(vtail)"
    bench.run("fixed share through a band change", "\n".join(lines), control, "filter")
    data = sim.read_wrdata(bench.folder / "filter.txt", ["itail"])
    return {"time_s": data["time"].tolist(), "tail_a": data["itail"].tolist(), "change_s": change,
            "band": band, "to_band": band + 1}


# window comparators and the preset

def measure_window(bench, vwl, vwh):
    """vctrl ramps slowly through each comparator's trip and back; bias gives vwl and vwh."""
    path = window_path(vwl, vwh)
    points = " ".join(f"{t:.6e} {v:.5f}" for t, v in path)
    lines = ["vsupply vdd 0 {vdd}", "vwinc vdd_winc 0 {vdd}", f"vin vctrl 0 pwl({points})", bias_block(bench, ""),
             pfet_diode("lc", "ibias_cp"), pfet_diode("lv", "ibias_vco"), tie("pd", False),
             bench.x("winc", "winc", vctrl="vctrl", vwl="vwl", vwh="vwh", ibias="ibias_winc", pd="pd",
                     win_lo="win_lo", win_hi="win_hi", vdd="vdd_winc", vss="0"),
             pin_load("sync_lo", "win_lo"), pin_load("sync_hi", "win_hi"),
             "cw_vwl vwl 0 25f", "cw_vwh vwh 0 25f", "cw_ibias_winc ibias_winc 0 25f"]
    control = f"tran 2n {path[-1][0]:.4e} 0 20n\nwrdata window.txt v(vctrl) v(win_lo) v(win_hi) v(vwl) v(vwh) i(vwinc)"
    bench.run("window comparators", "\n".join(lines), control, "window")
    data = sim.read_wrdata(bench.folder / "window.txt", ["vctrl", "lo", "hi", "vwl", "vwh", "supply"])
    return window_trips(data, bench.vdd / 2)


def window_path(vwl, vwh):
    """vctrl moves fast to just above vwl, slowly down through it and back, then likewise through vwh."""
    span, rate = RAMP_SPAN, RAMP_RATE
    slow = 2 * span / rate
    fast = 0.2e-6
    return [(0.0, VMID), (fast, vwl + span), (fast + slow, vwl - span), (fast + 2 * slow, vwl + span),
            (2 * fast + 2 * slow, vwh - span), (2 * fast + 3 * slow, vwh + span), (2 * fast + 4 * slow, vwh - span)]


def window_trips(data, level):
    """Each comparator's trip and release levels on the slow ramps, and the comparators' supply current."""
    low = blockmeasure.trip_levels(data["time"], data["vctrl"], data["lo"], level)
    high = blockmeasure.trip_levels(data["time"], data["vctrl"], data["hi"], level)
    for name, trips in (("win_lo", low), ("win_hi", high)):
        if trips["rise"].size != 1 or trips["fall"].size != 1:
            raise ValueError(f"{name} rose {trips['rise'].size} and fell {trips['fall'].size} times, "
                             "expected once each")

    # win_lo asserts as vctrl falls, win_hi as it rises
    vwl_trip, vwl_release = float(low["rise"][0]), float(low["fall"][0])
    vwh_trip, vwh_release = float(high["rise"][0]), float(high["fall"][0])
    if not vwl_trip < vwh_trip:
        raise ValueError(f"win_lo trips at {vwl_trip:.3f} V, not below win_hi at {vwh_trip:.3f} V")
    return {"vwl_v": vwl_trip, "vwh_v": vwh_trip,
            "vwl_hysteresis_v": vwl_release - vwl_trip, "vwh_hysteresis_v": vwh_trip - vwh_release,
            "window_hysteresis_v": 0.5 * (vwl_release - vwl_trip + vwh_trip - vwh_release),
            "winc_supply_a": -float(numpy.median(data["supply"]))}


def measure_preset(bench, band):
    """vctrl from 0 V to vmid through the preset, with the bias leaving power-down at the start.

    vco_dac's tail feeds a diode in place of the ring. The vctrl node sees only the V-to-I gates,
    and a running ring would force 20 ps steps through the whole run.
    """
    nets, ties = band_nets(band)
    release = 20e-9
    lines = ["vsupply vdd 0 {vdd}",
             f"vpd pd_src 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + 100e-12:.4e} 0)",
             gate("pd", "buf_2", "pd_src", "pd"), bias_block(bench, "", pd="pd"),
             held_pump(bench, "", False, False, False, ICP_CODE, "vctrl"),
             bench.x("winc", "winc", vctrl="vctrl", vwl="vwl", vwh="vwh", ibias="ibias_winc", pd="pd",
                     win_lo="win_lo", win_hi="win_hi", vdd="vdd", vss="0"),
             tie("preset", True),
             bench.x("lf", "lf", vctrl="vctrl", vmid="vmid", preset="preset", vdd="vdd", vss="0"),
             *ties, tie("filt_byp", True),
             bench.x("dac", "vco_dac", **nets, vctrl="vctrl", ibias="ibias_vco", pd="pd", filt_byp="filt_byp",
                     itail="itail", vdd="vdd", vss="0"),
             RING_DIODE.format(net="itail"),
             "cw_vctrl vctrl 0 31f", "cw_vmid vmid 0 24f", "cw_vwl vwl 0 25f", "cw_vwh vwh 0 25f",
             ".ic v(vctrl)=0 v(xlf.c1top)=0"]
    control = f"tran 5n {PRESET_RUN:.4e} 0 5n\nwrdata preset.txt v(vctrl) v(vmid)"
    bench.run("preset settling", "\n".join(lines), control, "preset")
    data = sim.read_wrdata(bench.folder / "preset.txt", ["vctrl", "vmid"])
    after = data["time"] >= release
    time = data["time"][after] - release
    vmid = float(data["vmid"][-1])
    try:
        settle = blocks_pump.settling_time(time, data["vctrl"][after], vmid, PRESET_TOLERANCE, 0.0)
    except blocks_pump.MeasureError as error:
        raise ValueError(f"preset: {error}") from None
    return {"time_s": time.tolist(), "vctrl_v": data["vctrl"][after].tolist(), "vmid_v": vmid,
            "settle_s": settle}


# oscillator tables at three temperatures

def oscillator_deck(bench, points, units_on, temperature, tag):
    body = ["vsupply vdd 0 {vdd}", "vctrl vctrl 0 0.9", bias_block(bench, ""),
            pfet_diode("lc", "ibias_cp"), pfet_diode("lw", "ibias_winc"),
            "cw_vmid vmid 0 24f", "cw_vwl vwl 0 25f", "cw_vwh vwh 0 25f", "cw_vctrl vctrl 0 31f"]
    body.append(oscillator(bench, "vco", "vctrl", "ibias_vco", 0, units_on, sources=True))
    body += [".ic v(xvco.p1)=0 v(xvco.n1)=0.8", ".option method=trap"]
    signals = ["v(xvco.p3)", "v(xvco.n3)", "i(vsupply)"]
    control = ["set wr_singlescale", "save " + " ".join(signals)]
    for index, point in enumerate(points):
        stop, step = point.times(OSCILLATOR_CYCLES)
        control += [f"alter vb{bit} dc={bench.vdd if point.band >> bit & 1 else 0}" for bit in range(5)]
        control += [f"alter vbank_step dc={bench.vdd if point.units_on[1] else 0}", f"alter vctrl dc={point.vctrl}",
                    f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata {tag}_{index}.txt " + " ".join(signals)]
    lines = [f"* model bench, oscillator at {temperature:g} C", bench.includes(temperature), *body, ".control",
             *control, ".endc", ".end", ""]
    return "\n".join(lines)


def oscillator_points(bench, points, temperature, tag):
    """Frequency of each point, rerun with a longer window or finer step where the first try fell short."""
    def run_group(group, units_on, name):
        bench.decks += 1
        sim.run(oscillator_deck(bench, group, units_on, temperature, name), bench.folder, name)

    def read_point(name, index, point):
        path = bench.folder / f"{name}_{index}.txt"
        if not path.exists():
            raise sim.SimulationError(f"{path.name} was not written")
        data = numpy.loadtxt(path, ndmin=2)
        if data.shape[1] != 4:
            raise ValueError(f"{path.name} has {data.shape[1]} columns, expected 4")
        frequency, _ = osc.ring_frequency(data[:, 0], data[:, 1], data[:, 2], cycles=OSCILLATOR_CYCLES)
        return frequency, 1 / (frequency * numpy.max(numpy.diff(data[:, 0]))), frequency

    return osc.retry_points(points, tag, run_group, read_point, lambda point: (point.band, point.vctrl, point.code),
                            lambda point: f"{temperature:g} C, band {point.band} at {point.vctrl} V, code {point.code}")


def tuning_vctrl(vmid):
    """vctrl of the tuning points other than vmid."""
    return sorted((*TUNING_VCTRL, round(vmid - TUNING_NEAR, 6), round(vmid + TUNING_NEAR, 6)))


def slope_places(vmid, window):
    """Where the held-out slope is taken: the tuning points, vmid, and vwl and vwh where measured."""
    return sorted({round(v, 6) for v in (*tuning_vctrl(vmid), vmid, *window)})


def measure_oscillator(bench, vmid, window=()):
    """Anchor bands at vmid, then vctrl and bank codes in the bands for N = 13 and N = 20.

    vmid is the bias block's, so the anchors sit where the band search counts. 27 C runs first
    from the typical guess, and its anchors then guess the other temperatures more closely. At
    the corner's temperature the tuning bands also get the held-out slope points.
    """
    rows = []
    slope_rows = []
    tuning = {}
    guess = {band: osc.typical_guess(band, VMID) for band in ANCHOR_BANDS}
    margin = ANCHOR_MARGIN
    for temperature in sorted(TEMPERATURES, key=lambda value: abs(value - 27)):
        tag = f"osc{label(temperature)}_"
        anchors = [osc.Point(band, vmid, MID_CODE, guess[band], margin) for band in ANCHOR_BANDS]
        found = oscillator_points(bench, anchors, temperature, tag + "a")
        known = {(band, vmid): found[(band, vmid, MID_CODE)] for band in ANCHOR_BANDS}
        guess, margin = {band: known[(band, vmid)] for band in ANCHOR_BANDS}, DRIFT_MARGIN
        estimate = {band: osc.interpolated_guess(known, band, vmid) for band in range(32)}
        bands = sorted({min(range(32), key=lambda band: abs(estimate[band] - target)) for target in TARGETS.values()})
        tuning[temperature] = bands

        points = []
        for band in bands:
            if band not in ANCHOR_BANDS:
                points.append(osc.Point(band, vmid, MID_CODE, estimate[band], TUNING_MARGIN))
            points += [osc.Point(band, vctrl, MID_CODE, estimate[band] * (1 + 0.15 * (vctrl - vmid)), 0.12)
                       for vctrl in tuning_vctrl(vmid)]
            points += [osc.Point(band, vmid, code, estimate[band] * (1.012 ** (MID_CODE - code)), 0.15)
                       for code in BANK_CODES if code != MID_CODE]
        found.update(oscillator_points(bench, points, temperature, tag + "t"))
        rows += [(temperature, band, vctrl, code, frequency)
                 for (band, vctrl, code), frequency in sorted(found.items())]

        if temperature == bench.temperature:
            places = {(band, round(place + side * SLOPE_STEP, 6)) for band in bands
                      for place in slope_places(vmid, window) for side in (-1, 1)}
            held = [osc.Point(band, vctrl, MID_CODE, estimate[band] * (1 + 0.15 * (vctrl - vmid)), 0.12)
                    for band, vctrl in sorted(places)]
            measured = oscillator_points(bench, held, temperature, tag + "s")
            slope_rows += [(band, vctrl, frequency) for (band, vctrl, _), frequency in sorted(measured.items())]
    columns = list(zip(*rows))
    return {"temperature_c": list(columns[0]), "band": list(columns[1]), "vctrl_v": list(columns[2]),
            "bank": list(columns[3]), "f_hz": list(columns[4]), "vmid_v": vmid,
            "tuning_band": {str(temperature): bands for temperature, bands in sorted(tuning.items())},
            "slope_points": [list(row) for row in slope_rows], "slope_window_v": list(window)}


def slope_check(params, oscillator):
    """Fitted Kvco/f against the held-out slope points at each place, per tuning band.

    The points give Kvco/f at v as (f(v + d) - f(v - d)) / (d (f(v + d) + f(v - d))), which is
    within a few 0.01% of the local slope for a curve as smooth as the ring's.
    """
    from model.oscillator import Oscillator

    measured = {(int(band), round(vctrl, 6)): frequency for band, vctrl, frequency in oscillator["slope_points"]}
    if not measured:
        raise ValueError("the oscillator record has no held-out slope points")
    model = Oscillator(params)
    places = slope_places(oscillator["vmid_v"], oscillator["slope_window_v"])
    figures = {}
    misses = []
    for band in sorted({band for band, _ in measured}):
        for index, place in enumerate(places):
            low, high = (measured.get((band, round(place + side * SLOPE_STEP, 6))) for side in (-1, 1))
            if low is None or high is None:
                raise KeyError(f"band {band}: no held-out slope points around {place:g} V")
            points = (high - low) / (SLOPE_STEP * (high + low))
            fitted = model.kvco_over_f(band, params.temperature_c, place)
            misses.append((fitted / points - 1) * 100)
            figures[f"kvco_b{band}_p{index}_v"] = place
            figures[f"kvco_b{band}_p{index}_points_per_v"] = points
            figures[f"kvco_b{band}_p{index}_fit_per_v"] = fitted
            figures[f"kvco_b{band}_p{index}_miss_pct"] = misses[-1]
    figures["kvco_miss_worst_pct"] = max(misses, key=abs)
    return figures


# summary figures and the model's fits

def summary(raw):
    """Figures a designer reads first, beside the fitted parameters."""
    figures = {}
    for key in ("refbuf_delay_s", "divider_delay_s", "pfd_reset_s", "pfd_reset_min_s", "pfd_reset_max_s",
                "pfd_overlap_min_s", "pfd_overlap_max_s", "icp_a", "icp_mismatch_pct", "vmid_v", "vwl_v", "vwh_v",
                "window_hysteresis_v", "vwl_hysteresis_v", "vwh_hysteresis_v", "ph_in_lag_s", "ph_in_lead_s",
                "ph_out_lag_s", "ph_out_lead_s"):
        if key in raw:
            figures[key] = raw[key]
    leakage = raw.get("leakage")
    if leakage:
        for name in ("enabled_a", "disabled_a", "preset_switch_a"):
            figures[f"leakage_{name}"] = blockmeasure.worst(leakage[name])
    if "preset" in raw:
        figures["preset_settle_s"] = raw["preset"]["settle_s"]
    if "pole" in raw:
        transfer = numpy.array(raw["pole"]["transfer_re"]) + 1j * numpy.array(raw["pole"]["transfer_im"])
        frequency = numpy.array(raw["pole"]["frequency_hz"])
        if frequency.size != transfer.size:
            raise ValueError("the pole record's frequency and transfer differ in length")
        above = frequency >= TAIL_POLE_FROM * (1 - 1e-9)
        figures["tail_pole_hz"] = blockmeasure.pole_frequency(frequency[above], numpy.abs(transfer[above]))
        tail = numpy.array(raw["pole"]["tail_a"])
        figures["tail_a_at_vmid"] = float(numpy.interp(VMID, raw["pole"]["vctrl_v"], tail))
        figures["vtoi_span_a"] = float(numpy.interp(1.35, raw["pole"]["vctrl_v"], tail)
                                       - numpy.interp(0.45, raw["pole"]["vctrl_v"], tail))

        # the fixed DAC's share of the tail current, for the noise split; the model does not use it
        if "vmid_v" in raw:
            from model import fits

            middle = float(numpy.interp(raw["vmid_v"], raw["pole"]["vctrl_v"], tail))
            figures.update(fits.fit_fixed_share(middle, float(tail[0])))
    return figures


def fit_model(raw):
    """The model's own fits on the raw measurements.

    Returns the fitted fields, the whole parameter set, the names of the fields that keep the
    plan's values because no block measurement gives them, and the misses that void a row.
    """
    from model import fits, parameters

    def complex_of(table, key):
        return numpy.array(table[f"{key}_re"]) + 1j * numpy.array(table[f"{key}_im"])

    fields = {"corner": raw["corner"], "temperature_c": raw["temperature_c"], "vdd_v": raw["vdd_v"], "f_ref_hz": F_REF}
    tables = list(raw["pump"].values())
    fields.update(fits.fit_pump([table["vctrl_v"] for table in tables for _ in table["width_s"]],
                                [width for table in tables for width in table["width_s"]],
                                [charge for table in tables for charge in table["charge_c"]]))
    fields.update(fits.fit_vctrl_node(raw["node"]["frequency_hz"], complex_of(raw["node"], "impedance")))
    oscillator = raw["oscillator"]
    columns = (oscillator[key] for key in ("temperature_c", "band", "vctrl_v", "bank", "f_hz"))
    fields.update(fits.fit_oscillator(*columns, oscillator["vmid_v"], bank_mid=MID_CODE))
    fields.update(fits.fit_preset(raw["preset"]["time_s"], raw["preset"]["vctrl_v"], raw["preset"]["vmid_v"]))

    # pole, delay and doublets in each band where Kvco/f is measured
    by_band, misses = [], []
    for record in raw["vtoi"]:
        found, band_misses = pole_fields(record["frequency_hz"], complex_of(record, "transfer"))
        by_band.append(found)
        misses += [f"band {record['band']}: {miss}" for miss in band_misses]
    fields.update(fits.vtoi_by_band([record["band"] for record in raw["vtoi"]], by_band))

    pole = raw["pole"]
    fields.update(fits.fit_tuning_range(pole["vctrl_v"], pole["tail_a"], raw["vmid_v"], rails_v=(0.0, raw["vdd_v"])))
    change = raw["fixed_filter"]
    fields.update(fits.fit_fixed_filter(change["time_s"], change["tail_a"], change["change_s"], skip_s=FILTER_SKIP))

    for state in ("enabled", "disabled"):
        fields[f"leakage_{state}_a"] = fits.fit_leakage(raw["leakage"]["vctrl_v"], raw["leakage"][f"{state}_a"])
    fields.update({key: raw[key] for key in ("pfd_reset_s", "refbuf_delay_s", "divider_delay_s", "vmid_v", "vwl_v",
                                             "vwh_v", "window_hysteresis_v", "icp_a", "icp_trim_ratio")})
    for flag in ("in", "out"):
        for side in ("lag", "lead"):
            fields[f"phwin_{flag}_{side}_s"] = raw[f"ph_{flag}_{side}_s"]

    plan = parameters.nominal_parameters()
    kept = sorted(name for name in parameters.to_dict(plan) if name not in fields and name != "notes")
    loop = plan.replace(**fields, notes={"source": f"model bench, schematic, {raw['corner']}",
                                         "plan_values": ", ".join(kept)})
    return fields, loop, kept, misses


def pole_fields(frequency, transfer):
    """The V-to-I's pole, delay and doublets, and a miss when they fit the .ac only loosely.

    A phase miss costs the loop about as much margin, so past the model's half degree the margin
    row is voided. The bandwidth hardly moves (0.04% for a 0.28 ns change of delay, half a degree
    at 5 MHz, under the V-to-I bypass fault at ss_hot), so it is still taken from a fit that misses
    by up to POLE_MISS_DEG. A larger miss, or a transfer with no pole, fails the fit.
    """
    from model import fits

    try:
        return fits.fit_vtoi(frequency, transfer), []
    except fits.FitError as error:
        found = fits.fit_vtoi(frequency, transfer, tolerance_deg=POLE_MISS_DEG)
        return found, [f"{error}, so the phase margin is not given"]


def flattened(name, value):
    """name = value lines for a number or a nested list of numbers."""
    if isinstance(value, bool) or isinstance(value, str):
        return []
    if isinstance(value, (list, tuple)):
        return [line for index, item in enumerate(value) for line in flattened(f"{name}_{index}", item)]
    return [f"{name} = {float(value):.6g}"]


# the model's rows

NOISE_NS = (13, 20)

# ISF kicks on each node, against 24 in the noise bench's own runs, to keep the bench near 10 minutes
NOISE_KICKS = 18
RTL_ROWS = ("lock_time_us", "ramp_lol_flags", "ramp_vctrl_min_v", "ramp_vctrl_max_v", "bank_step_peak_ns")
NOISE_NOTE = ("note: jitter_ps and every *_dbc and *_pa line are estimates from .noise and the impulse sensitivity "
              "function (ngspice has no periodic noise analysis), taken at the lock points of the fitted model")


def loop_rows(params):
    """Bandwidth and margin over N = 13 to 20 at vwl, vmid and vwh, and where each worst case lies."""
    from model import linear

    found = linear.loop_figures(params)
    rows = found["rows"]
    figures = {key: float(found[key]) for key in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg")}
    for name, row in (("bw_min", min(rows, key=lambda row: row["bandwidth_hz"])),
                      ("bw_max", max(rows, key=lambda row: row["bandwidth_hz"])),
                      ("pm_min", min(rows, key=lambda row: row["margin_deg"]))):
        figures[f"{name}_n"] = row["n"]
        figures[f"{name}_vctrl_v"] = row["vctrl_v"]
    for row in rows:
        if row["vctrl_v"] == params.vmid_v:
            figures[f"kvco_over_f_n{row['n']}_per_v"] = row["kvco_over_f_per_v"]
    return figures


def lock_points(params, ns=NOISE_NS):
    """Band, vctrl and frequency of lock at each N: the band the search picks at the corner temperature
    with the bank at mid-code, and the vctrl where the fitted tuning curve meets N f_ref."""
    from model.oscillator import Oscillator

    oscillator = Oscillator(params)
    points = {}
    for n in ns:
        target = n * params.f_ref_hz
        band = oscillator.search_band(n, params.temperature_c)
        vctrl = oscillator.lock_vctrl(band, params.bank_mid, params.temperature_c, target)
        if vctrl is None:
            raise ValueError(f"N = {n}: band {band} does not reach {target / 1e6:.0f} MHz inside the tuning range")
        points[n] = (band, vctrl, target)
    return points


def noise_context(bench):
    """oscnoise's context in the bench's folder, with every kit gate that its clock drivers use."""
    folder = bench.folder / "noise"
    folder.mkdir(exist_ok=True)
    context = oscnoise.Context(folder)

    # signoff's netlist holds only the kit gates of the leaves, and oscnoise reads ports from the file's text
    if bench.gates:
        combined = folder / "cells_and_gates.spice"
        combined.write_text(Path(context.netlist).read_text() + f"\n{bench.gates}\n")
        context.netlist = combined
    return context


def phase_noise_rows(oscillator):
    """Lock point, L(1 MHz) by source and the tail current's noise at 1 MHz, for each N."""
    figures = {}
    for n, result in sorted(oscillator.items()):
        found = result["figures"]
        for name in ("band", "vctrl_v", "frequency_mhz", "ring_dbc", "fixed_dbc", "v_to_i_dbc", "switches_dbc",
                     "total_dbc", "total_dbc_at_1ghz", "tail_current_ma", "tail_noise_fixed_pa",
                     "tail_noise_v_to_i_pa", "tail_noise_switches_pa", "tail_noise_pa", "df_di_mhz_per_ma"):
            if name not in found:
                raise KeyError(f"N = {n}: the oscillator noise gives no {name}")
            figures[f"n{n}_{name}"] = float(found[name])
    return figures


def worst_n(by_n):
    """The N whose total jitter is largest."""
    if not by_n:
        raise ValueError("no jitter to choose from")
    for n, found in by_n.items():
        total = found.get("total")
        if total is None or not math.isfinite(total) or total < 0:
            raise ValueError(f"N = {n}: total jitter is {total!r}")
    return max(by_n, key=lambda n: by_n[n]["total"])


def jitter_rows(params, points, oscillator, loop):
    """Integrated jitter at I at each N from every measured source, the worst N and its sources."""
    from model.jitter import NoiseSource, jitter_by_source

    by_n = {}
    for n, (_, vctrl, _) in points.items():
        carrier = oscillator[n]["figures"]["frequency_mhz"] * 1e6
        listed = oscillator[n]["sources"] + oscnoise.loop_source_list(loop, carrier)
        by_n[n] = jitter_by_source(params, n, [NoiseSource(**source) for source in listed], vctrl_v=vctrl)
    worst = worst_n(by_n)
    figures = {"jitter_ps": by_n[worst]["total"] * 1e12, "jitter_worst_n": worst}
    figures.update({f"jitter_n{n}_ps": found["total"] * 1e12 for n, found in sorted(by_n.items())})
    figures.update({f"jitter_{name}_ps": value * 1e12 for name, value in by_n[worst].items() if name != "total"})
    return figures


def rtl_rows(params, folder):
    """Lock time, ramps and bank step with the logic in the loop, one Icarus run at a time.

    A run that never locked is a result, not a failed simulation. Its miss is printed, and a row
    with no finite value is left out, so that signoff finds it unmeasured and fails it.
    """
    import rtl_loop

    # two Icarus runs side by side, since the four temperature ramps hold most of the time
    found = rtl_loop.rtl_loop_figures(params, folder, workers=2)
    for miss in found["misses"]:
        print(f"note: rtl loop miss: {miss}", flush=True)
    figures = {}
    for name in RTL_ROWS:
        value = found[name]
        if value is None or not math.isfinite(value):
            print(f"note: {name} not given, because some run never locked", flush=True)
        else:
            figures[name] = float(value)
    print(f"lock_time worst at N {found['lock_time_n']}, phase {found['lock_time_phase']}/"
          f"{found['lock_time_phases']}", flush=True)
    for line in ramp_start_lines(found["runs"]):
        print(line, flush=True)
    if found["ramp_start_gap_mv"] is not None:
        figures["ramp_start_gap_mv"] = float(found["ramp_start_gap_mv"])
    return figures


def ramp_start_lines(runs):
    """Where each ramp starts: vctrl at lock against the settled vctrl of its band and bank."""
    lines = []
    for run in runs:
        if run["kind"] != "ramp" or not run["locked"]:
            continue
        settled = run["start_settled_v"]
        against = "no settled value inside the tuning range" if settled is None else f"{settled:.4f} V settled"
        lines.append(f"ramp N {run['n']} from {run['start_c']:g} C: vctrl at lock {run['start_vctrl_v']:.4f} V "
                     f"against {against}, band {run['start_band']}, bank {run['start_bank']}")
    return lines


def model_rows(bench, raw, steps):
    """The fits, then the rows: bandwidth and margin, jitter with the phase noise behind it, and the runs
    with the logic in the loop."""
    fitted = steps.run("fit", lambda: fit_model(raw))
    if not fitted:
        return
    fields, params, kept, misses = fitted
    from model import parameters

    parameters.save(params, bench.folder / "parameters.json")
    for name, value in fields.items():
        for line in flattened(name, value):
            print(line, flush=True)
    print(f"kept at the plan's values: {', '.join(kept)}", file=sys.stderr)
    for miss in misses:
        print(f"note: fit miss: {miss}", flush=True)

    found = steps.run("loop figures", lambda: loop_rows(params))
    if found:
        if misses:
            found = {name: value for name, value in found.items() if not name.startswith("pm_min")}
        print_figures(found)
    found = steps.run("slope check", lambda: slope_check(params, raw["oscillator"]))
    if found:
        print_figures(found)

    # the noise is measured where the fitted model locks, so no search of its own is needed
    points = steps.run("lock points", lambda: lock_points(params))
    if points:
        context = noise_context(bench)
        oscillator = {}
        for n, (band, vctrl, frequency) in points.items():
            result = steps.run(f"noise n{n}", lambda: oscnoise.oscillator_noise(
                context, band, vctrl, frequency, tag=f"n{n}", kicks_per_node=NOISE_KICKS))
            if result:
                oscillator[n] = result
        top = max(points)
        loop = None
        if top in oscillator:
            carrier = oscillator[top]["figures"]["frequency_mhz"] * 1e6
            loop = steps.run("noise loop", lambda: oscnoise.loop_sources(context, top, carrier, points[top][1]))
        if loop and len(oscillator) == len(points):
            (context.folder / "noise.json").write_text(json.dumps(
                {"points": points, "oscillator": oscillator, "loop": loop}, indent=1, default=plain))
            print(NOISE_NOTE, flush=True)
            for name, action in (("phase noise", lambda: phase_noise_rows(oscillator)),
                                 ("jitter", lambda: jitter_rows(params, points, oscillator, loop))):
                found = steps.run(name, action)
                if found:
                    print_figures(found)
            print_figures({f"loop_{name}": value for name, value in loop["figures"].items()})

    found = steps.run("rtl loop", lambda: rtl_rows(params, (bench.folder / "rtl").resolve()))
    if found:
        print_figures(found)


class Steps:
    """The bench's steps in turn, each with its CPU time, ngspice and Icarus included; a step that fails
    is listed and the caller goes on where it can."""

    def __init__(self):
        self.failures = []
        self.cpu_s = {}

    def run(self, name, action):
        began = cpu_seconds()
        try:
            return action()
        except (sim.SimulationError, RuntimeError, ValueError, KeyError, OSError, ImportError) as error:
            self.failures.append(f"{name}: {error}")
            return None
        finally:
            spent = cpu_seconds() - began
            self.cpu_s[name] = self.cpu_s.get(name, 0.0) + spent
            print(f"{name} took {spent:.1f} s of CPU", file=sys.stderr, flush=True)


def measure_all(bench, raw, steps):
    """Every block measurement; a step that fails is listed and the later ones still run."""
    step = steps.run
    delays = step("delays", lambda: measure_delays(bench))
    if delays:
        raw.update(delays)
        holds = pump_schedule()
        run = step("pump run", lambda: run_pump(bench, feedback_lead(delays), holds))
        if run:
            level = bench.vdd / 2
            for name, analysis in (("pump", pump_results), ("phwin", window_results)):
                found = step(name, lambda: analysis(*run, holds, level))
                if found:
                    raw.update(found)
    for name, action in (("dc", measure_dc), ("trim", measure_trim)):
        found = step(name, lambda: action(bench))
        if found:
            raw.update(found)
    band = 16
    found = step("node", lambda: measure_node(bench, band))
    if found:
        frequency, impedance = found
        raw["node"] = {"frequency_hz": frequency.tolist(), "impedance_re": impedance.real.tolist(),
                       "impedance_im": impedance.imag.tolist(), "band": band}
    if "vwl_bias_v" in raw:
        found = step("winc", lambda: measure_window(bench, raw["vwl_bias_v"], raw["vwh_bias_v"]))
        if found:
            raw.update(found)
    found = step("preset", lambda: measure_preset(bench, band))
    if found:
        raw["preset"] = found
    for name, action in (("pole", measure_pole), ("fixed_filter", measure_fixed_filter)):
        found = step(name, lambda: action(bench, band))
        if found:
            raw[name] = found
    if "vmid_v" in raw:
        window = [raw[key] for key in ("vwl_v", "vwh_v") if key in raw]
        found = step("oscillator", lambda: measure_oscillator(bench, raw["vmid_v"], window))
        if found:
            raw["oscillator"] = found
    if "oscillator" in raw:
        found = step("vtoi bands", lambda: [measure_vtoi(bench, band) for band in
                                            vtoi_bands(raw["oscillator"]["tuning_band"], bench.temperature)])
        if found:
            raw["vtoi"] = found


def plain(value):
    """numpy scalars for json."""
    if isinstance(value, numpy.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not a number")


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    folder = sim.work_folder("model")
    bench = Bench(folder)
    raw = {"corner": sim.corner_name(), "vdd_v": bench.vdd, "temperature_c": bench.temperature}
    steps = Steps()
    measure_all(bench, raw, steps)
    (folder / "measurements.json").write_text(json.dumps(raw, indent=1, default=plain))
    print_figures(summary(raw))
    if not steps.failures:
        model_rows(bench, raw, steps)

    for name, spent in steps.cpu_s.items():
        print(f"cpu_{name.replace(' ', '_')}_s = {spent:.1f}", flush=True)
    print(f"cpu_total_s = {cpu_seconds():.1f}", flush=True)
    print(f"model bench: {bench.decks} ngspice runs of its own", file=sys.stderr)
    for failure in steps.failures:
        print(f"model bench failed: {failure}", file=sys.stderr)
    return 1 if steps.failures else 0


if __name__ == "__main__":
    sys.exit(main())
