#!/usr/bin/env python3
"""Closed loop on transistors at one corner: N = 20, 2 ns reference phase step."""

import argparse
import json
import sys
import time as clock

import numpy

import loopmeasure
import measure
import sim

N = 20
F_REF = 50e6
STEP = 2e-9
RUN_AFTER_STEP = 2.0e-6
BANK_STEP_RUN = 1.0e-6
SUPPLY_STEP = 0.05
SUPPLY_EDGE = 100e-9
SUPPLY_STEP_RUN = 1.0e-6
WINDOW = 100e-12
UNITS_ON = 23
LEVELS = sim.ROOT / "spice"
VECTORS = ["v(ref_clk)", "v(fb_clk)", "v(clk_i)", "i(vsupply)", "v(vctrl)", "v(win_lo)", "v(win_hi)", "v(ph_in)", "v(ph_out)"]
NAMES = ["ref_clk", "fb_clk", "clk_i", "supply", "vctrl", "win_lo", "win_hi", "ph_in", "ph_out"]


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
    return "\n".join([f".include {header}", f".include {netlist}", sim.kit_gates_defined(netlist),
                      f".include {LEVELS / 'vco.spice'}",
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
xvco b0 b1 b2 b3 b4 vctrl ibias_vco pd 0 bank_on bank_step bank_off ck ckb ckd vdd 0 vco_loop units_on={UNITS_ON}
xdiv ckd 0 0 0 0 vdd fb_clk vdd 0 divider
xqdiv ck ckb pd i ib q qb vdd 0 qdiv
.options method=trap klu
.tran 20p 25n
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
    return measure.frequency(columns["time"], columns["ckd"], vdd / 2, skip=6) / 1e6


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
    return band, vctrl


# reference, held low until its first edge
def reference_pwl(vdd, period, stop, first, rise=1e-9):
    points = [(0.0, 0.0)]
    edge = first
    while edge < stop:
        points += [(edge, 0.0), (edge + rise, vdd), (edge + period / 2, vdd), (edge + period / 2 + rise, 0.0)]
        edge += period
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def supply_source(vdd, supply_step):
    if supply_step is None:
        return "vsupply vdd 0 {vdd}"
    drop = vdd - SUPPLY_STEP
    return (f"vsupply vdd 0 pwl(0 {vdd} {supply_step:.6e} {vdd} {supply_step + SUPPLY_EDGE:.6e} {drop:g})")


def loop_deck(header, netlist, band, vctrl, vdd, first, enable, stop, bank_step=None, supply_step=None):
    pattern, ext = divider_code(N)
    codes = ties(["b0", "b1", "b2", "b3", "b4"], code_bits(band, 5))
    codes += "\n" + ties(["p0", "p1", "p2", "p3", "ext"], pattern + [ext])
    codes += "\n" + ties(["icp0", "icp1", "preset", "pd", "filt_byp"], [1, 0, 0, 0, 0])
    codes += "\n" + ties(["bank_on", "bank_off"], [1, 0])
    if bank_step is None:
        codes += "\n" + ties(["bank_step"], [0])
    else:
        # one unit switched by a kit gate, as the drift tracker drives it
        codes += (f"\nvbank_step bank_step_src 0 pwl(0 0 {bank_step:.6e} 0 {bank_step + 100e-12:.6e} {vdd})"
                  "\nxbank_step bank_step_src 0 0 vdd vdd bank_step sky130_fd_sc_hd__buf_2")
    return f"""* Ditra loop bench, closed loop
{includes(header, netlist)}
{supply_source(vdd, supply_step)}
vref ref_src 0 pwl({reference_pwl(vdd, 1 / F_REF, stop, first)})
rref ref_src ref_in 50
cref ref_in 0 1p

* pump enable and pfd_rst from one edge, as the logic drives them
vcp_en cp_en_src 0 pwl(0 0 {enable:.6e} 0 {enable + 100e-12:.6e} {vdd})
xcp_en cp_en_src 0 0 vdd vdd cp_en sky130_fd_sc_hd__buf_2
xpfd_rst cp_en_src 0 0 vdd vdd pfd_rst sky130_fd_sc_hd__inv_2
{codes}
xpll ref_in clk_i clk_ib clk_q clk_qb b0 b1 b2 b3 b4 bank_on bank_step bank_off
+ p0 p1 p2 p3 ext cp_en icp0 icp1 preset pd filt_byp pfd_rst
+ vctrl ref_clk fb_clk win_lo win_hi ph_in ph_out vdd 0 pll_loop units_on={UNITS_ON}
cl_i clk_i 0 200f
cl_ib clk_ib 0 200f
cl_q clk_q 0 200f
cl_qb clk_qb 0 200f

* synchroniser D pins in the logic
cl_ph_in ph_in 0 2f
cl_ph_out ph_out 0 2f
.ic v(vctrl)={vctrl:.4f} v(xpll.xlf.c1top)={vctrl:.4f}
.options method=trap klu
.tran 20p {stop:g}
.control
run
wrdata loop.txt {" ".join(VECTORS)}
.endc
.end
"""


def start_times(folder, header, netlist, band, vctrl, vdd, reference_leads=False):
    """First reference edge and pump enable for a clean 2 ns phase step at the PFD.

    pfd_rst holds both PFD flops clear until the pump is enabled, so the divider's irregular
    power-up edges leave nothing behind. A run with the pump off shows the steady feedback edges.
    The reference is placed STEP after them (or STEP before, when it leads), and the pump and the
    PFD are released midway between two edge pairs, so the first comparison pairs the right edges
    for either sign.
    """
    probe, first = 80e-9, 2e-9
    sim.run(loop_deck(header, netlist, band, vctrl, vdd, first, 1.0, probe), folder, "align")
    columns = sim.read_wrdata(folder / "loop.txt", NAMES)
    feedback = measure.crossings(columns["time"], columns["fb_clk"], vdd / 2, "rise")
    reference = measure.crossings(columns["time"], columns["ref_clk"], vdd / 2, "rise")
    feedback = feedback[feedback > probe - 2.5 / F_REF]
    if feedback.size < 2 or reference.size < 2:
        raise ValueError("the alignment run shows too few feedback or reference edges")
    period = numpy.diff(feedback).mean()
    if abs(period * F_REF - 1) > 0.01:
        raise ValueError(f"feedback period {period * 1e9:.2f} ns at the preset, not 20 ns")
    delay = reference[0] - first
    lag = -STEP if reference_leads else STEP
    start, enable = release_plan(feedback[-1], delay, first, lag)
    return start, enable, delay


def release_plan(last_feedback, delay, first, lag):
    """Source time of the first reference edge, so that ref_clk comes `lag` after each feedback
    edge, and the release time midway between two such pairs."""
    period = 1 / F_REF
    if not abs(lag) < period / 2:
        raise ValueError(f"a lag of {lag * 1e9:.2f} ns is not inside half a period")
    shift = (last_feedback + lag - delay - first) % period
    return first + shift, last_feedback + (period + lag) / 2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bank-step", action="store_true", help="step one bank unit on once the loop is locked")
    parser.add_argument("--supply-step", action="store_true", help="drop the supply by 50 mV once the loop is locked")
    parser.add_argument("--reference-leads", action="store_true",
                        help="start with the reference 2 ns ahead of the feedback instead of behind it")
    args = parser.parse_args()
    if args.bank_step and args.supply_step:
        parser.error("choose one of --bank-step and --supply-step")
    name = "bank_step" if args.bank_step else "supply_step" if args.supply_step else "loop"
    if args.reference_leads:
        name += "_reference_leads"
    folder = sim.work_folder(name)
    header, netlist = sim.header_path(folder), sim.netlist_path(folder)
    vdd = sim.corner_value("vdd")

    band, vctrl = preset_point(folder, header, netlist, N * F_REF / 1e6)
    print(f"band = {band}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    first, enable, delay = start_times(folder, header, netlist, band, vctrl, vdd, args.reference_leads)
    print(f"refbuf_delay_ps = {delay * 1e12:.1f}")

    began = clock.time()
    stop = enable + RUN_AFTER_STEP
    bank_at = supply_at = None
    if args.bank_step:
        bank_at, stop = stop, stop + BANK_STEP_RUN
    if args.supply_step:
        supply_at, stop = stop, stop + SUPPLY_STEP_RUN
    deck = loop_deck(header, netlist, band, vctrl, vdd, first, enable, stop, bank_at, supply_at)
    sim.run(deck, folder, "loop", minutes=120)
    columns = sim.read_wrdata(folder / "loop.txt", NAMES)
    ordered = [columns[key] for key in ("time", "ref_clk", "fb_clk", "clk_i", "supply", "vctrl")]
    final_vdd = vdd - SUPPLY_STEP if args.supply_step else vdd
    result = loopmeasure.analyse(ordered, F_REF, N, final_vdd, enable, WINDOW)

    for key in ("locked", "settle_us", "spur_dbc", "power_mw", "peak_error_ns", "slips", "vctrl_v"):
        print(f"{key} = {result[key]:.6g}")
    for flag in ("ph_in", "ph_out"):
        print(f"{flag}_last = {int(columns[flag][-1] > final_vdd / 2)}")
    if bank_at is not None:
        after = result["edge_times"] > bank_at
        print(f"bank_step_peak_ns = {numpy.max(numpy.abs(result['errors'][after])) * 1e9:.4g}")
        print(f"bank_step_win_lo = {int(numpy.max(columns['win_lo']) > vdd / 2)}")
        print(f"bank_step_win_hi = {int(numpy.max(columns['win_hi']) > vdd / 2)}")
    if supply_at is not None:
        moved = loopmeasure.disturbance(result["edge_times"], result["errors"], columns["time"], columns["vctrl"],
                                        supply_at, F_REF)
        for key, value in moved.items():
            print(f"supply_step_{key} = {value:.4g}")
    print(f"loop_minutes = {(clock.time() - began) / 60:.3g}")
    numpy.savez(folder / "loop_result.npz", edge_times=result["edge_times"], errors=result["errors"],
                time=columns["time"], vctrl=columns["vctrl"], win_lo=columns["win_lo"], win_hi=columns["win_hi"],
                ph_in=columns["ph_in"], ph_out=columns["ph_out"])
    (folder / "loop_result.json").write_text(json.dumps(
        {key: value for key, value in result.items() if not isinstance(value, numpy.ndarray)}
        | {"band": band, "vctrl_preset": vctrl, "first_edge": first, "enable": enable, "bank_step": bank_at,
           "supply_step": supply_at, "reference_leads": args.reference_leads, "corner": sim.corner_name()},
        default=float, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
