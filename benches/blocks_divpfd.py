#!/usr/bin/env python3
"""Divider, PFD and refbuf checks at the corner in $DITRA_CORNER."""

import re
import resource
import sys
import time
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockmeasure  # noqa: E402
import blocks_pump  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402

RATIOS = range(13, 21)
DIVIDER = sim.ROOT / "spice/divider.spice"
MAX_DELAY_SPREAD_PS = 20
SLOW_FREQUENCY = 0.4e9
SLOW_RATIOS = (20,)
START_RATIO = 19
HOLD_RATIO = 20
HOLD_TIME = 10e-6
HOLD_FREQUENCY = 1.0e9
HOLD_TEMPERATURE = 125
PFD_ERRORS = (1e-9, -1e-9, 50e-12, -50e-12, 0.0)
RESET_WINDOW = (200e-12, 500e-12)
DEAD_ZONE_GAIN = (0.7, 1.3)
PUMP_CURRENT = 72e-6
PUMP_NET_FC = 5.0
MIN_HYSTERESIS = 0.1
REF_PERIOD = 20e-9
REF_CYCLES = 3

# pd entry and exit with the oscillator: lock points of the loop bench (band, vctrl), N = 20
VCO = sim.ROOT / "spice/vco.spice"
PLL = sim.ROOT / "spice/pll.spice"
PD_LOCK_POINTS = {"tt": (18, 0.8239), "ss_hot": (25, 0.8886)}
PD_RATIO = 20
PD_ENTRY = 80e-9
# The stop is 2 us, not the held-clock runs' 10 us, and the run ends 0.4 us after pd falls, short of
# the sequencer's 2.56 us settle before its first count: the ring costs about 1.3 s of CPU per ns
# here, and a 10 us stop ran past 17 CPU minutes.
PD_STOP = 2e-6
PD_AFTER = 0.4e-6
PD_COUNTED = 10
PD_PARKED_MAX = 0.1

# the pfd's outputs carry the pump at code 1 and the phase window, with routes as in the loop
PFD_LOAD = "\n".join([
    "Icp ibias 0 10u",
    "Xcp up upb dn dnb vdd vdd 0 ibias vctrl vdd 0 cp",
    "Vctrl vctrl 0 0.9",
    "Xph up dn ph_in ph_out vdd 0 phwin",
    "CWup up 0 7f", "CWdn dn 0 7f", "CWupb upb 0 5.5f", "CWdnb dnb 0 5.5f"])

# pfd_rst: a stray edge at 7 ns, assert at 15 ns, two held cycles, release midway between pairs
RESET_ERROR = 2e-9
RESET_STRAY = 7e-9
RESET_EDGES = numpy.array([25e-9, 45e-9, 65e-9, 85e-9])
RESET_ASSERT = 15e-9
RESET_RELEASE = 55e-9
RESET_AFTER = 2
RESET_STOP = 100e-9
RESET_CLEAR_MAX = 1e-9

failures = []


def report(name, value):
    print(f"{name} = {value:.6g}")


def check(name, value, low=None, high=None):
    report(name, value)
    if not numpy.isfinite(value) or (low is not None and value < low) or (high is not None and value > high):
        failures.append(f"{name} = {value:.6g} outside [{low}, {high}]")


def program(ratio):
    """ext and P[3:0] for a ratio, both encodings of the divider."""
    if 8 <= ratio <= 15:
        return 1, ratio - 8
    if 16 <= ratio <= 31:
        return 0, ratio - 16
    raise ValueError(f"ratio {ratio} is outside 8 to 31")


def deck(folder, body, stop, step):
    """A transient deck with step as the largest time step."""
    header = sim.header_path(folder)
    netlist = sim.netlist_path(folder)
    return "\n".join(["* divpfd bench", f".include {header}", f".include {netlist}", body,
                      f".tran {step} {stop} 0 {step}", ".option method=trap", ".end", ""])


def waves(text, folder, name, names):
    wrdata = folder / f"{name}.txt"
    control = "\n".join([".control", "run",
                         f"wrdata {wrdata.name} {' '.join(names)}", ".endc"])
    sim.run(text.replace(".end\n", control + "\n.end\n"), folder, name)
    return sim.read_wrdata(wrdata, names)


def pin_charge(data, pin, current, vdd):
    """Input capacitance from the charge a pin draws on its rising edges."""
    edges = measure.crossings(data["time"], data[pin], vdd / 2, "rise")
    edges = edges[(edges > data["time"][0] + 1e-9) & (edges < data["time"][-1] - 1e-9)]
    if edges.size < 1:
        raise ValueError(f"{pin}: no whole rising edge")
    times, amps = data["time"], data[current]
    charges = []
    for edge in edges:
        inside = (times > edge - 200e-12) & (times < edge + 300e-12)
        charges.append(numpy.trapezoid(amps[inside], times[inside]))
    return float(numpy.mean(charges)) / vdd


def clock_source(name, node, frequency, delay=0.0):
    """A 100 ps pulse through 50 ohm and two kit inverters, with a current probe at node."""
    period = 1 / frequency
    return "\n".join([
        f"V{name} {name}_gen 0 pulse(0 {{vdd}} {delay} 100p 100p {period / 2 - 100e-12} {period})",
        f"R{name} {name}_gen {name}_src 50",
        f"X{name}1 {name}_src 0 0 vdd vdd {name}_mid sky130_fd_sc_hd__inv_2",
        f"X{name}2 {name}_mid 0 0 vdd vdd {name}_drv sky130_fd_sc_hd__inv_4",
        f"Vsense_{name} {name}_drv {node} 0"])


def edge_pwl(rises, level, high=5e-9, edge=100e-12):
    """PWL text of pulses that rise at the given instants, with linear edges."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, level), (rise + high, level), (rise + high + edge, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def edge_clock(name, node, rises, level):
    """Edges at given instants through 50 ohm and two kit inverters into node."""
    return "\n".join([
        f"V{name} {name}_gen 0 pwl({edge_pwl(rises, level)})",
        f"R{name} {name}_gen {name}_src 50",
        f"X{name}1 {name}_src 0 0 vdd vdd {name}_mid sky130_fd_sc_hd__inv_2",
        f"X{name}2 {name}_mid 0 0 vdd vdd {node} sky130_fd_sc_hd__inv_4"])


def divider_run(folder, ratio, frequency, vdd, start=None, tag=""):
    ext, code = program(ratio)
    bits = [(code >> index) & 1 for index in range(4)]
    cycles = ratio * 6 + 8
    stop = cycles / frequency
    body = "\n".join([
        f".include {DIVIDER}",
        "Vdd vdd 0 {vdd}",
        "Vdiv vdiv 0 {vdd}",
        clock_source("ck", "ckd", frequency),
        "CWckd ckd 0 10f",
        "Xdut ckd p0 p1 p2 p3 ext fb_clk vdiv 0 divider",
        *[f"Vp{index} p{index} 0 {bit * vdd}" for index, bit in enumerate(bits)],
        f"Vext ext 0 {ext * vdd}",
        "Xload_pfd 0 fb_clk 0 up upb dn dnb vdd 0 pfd",
        "Xload_count fb_clk 0 0 0 vdd vdd count_q sky130_fd_sc_hd__dfxtp_1",
        "CWfb fb_clk 0 8f",
        "Cup up 0 10f", "Cupb upb 0 10f", "Cdn dn 0 10f", "Cdnb dnb 0 10f",
        *[f".ic v(xdut.{node})={level * vdd:.4g}" for node, level in (start or {}).items()]])
    text = deck(folder, body, stop, min(6e-12, 1 / (frequency * 160)))
    return waves(text, folder, f"divider_{ratio}_{frequency / 1e9:.1f}g{tag}",
                 ["v(ckd)", "v(fb_clk)", "i(vsense_ck)", "i(vdiv)"])


def count_division(data, vdd, settle=0.0):
    """ckd rising edges between successive fb_clk rising edges, after start-up."""
    ck = measure.crossings(data["time"], data["v(ckd)"], vdd / 2, "rise")
    fb = measure.crossings(data["time"], data["v(fb_clk)"], vdd / 2, "rise")[2:]
    fb = fb[fb > settle]
    if fb.size < 3:
        raise ValueError(f"{fb.size} fb_clk edges after start-up, need three")
    counts = numpy.diff(numpy.searchsorted(ck, fb))
    earlier = ck[numpy.searchsorted(ck, fb) - 1]
    return counts, fb - earlier, (fb[0], fb[-1])


def mos_count(text, cell, cells=None):
    """MOS devices under a subckt, kit gates included."""
    if cells is None:
        cells, name = {}, None
        for line in text.replace("\n+", " ").splitlines():
            words = re.sub(r"'[^']*'", "0", line).lower().split()
            if not words:
                continue
            if words[0] == ".subckt":
                name = words[1]
                cells[name] = []
            elif words[0] == ".ends":
                name = None
            elif name and words[0].startswith("x"):
                cells[name].append([word for word in words[1:] if "=" not in word][-1])
    count = 0
    for model in cells.get(cell.lower(), []):
        if re.match(r"sky130_fd_pr__(special_)?[np]fet", model):
            count += 1
        elif model in cells:
            count += mos_count(text, model, cells)
    return count


def netlist_text(path, depth=0):
    """A netlist with its .include files read in."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if depth < 4 and len(words) == 2 and words[0].lower() == ".include":
            lines.append(netlist_text(words[1].strip("'\""), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def divider_point(folder, vdd, ratio, frequency, name, start=None, tag=""):
    """One divider run: count every fb_clk period, report delay, current and ckd load."""
    try:
        data = divider_run(folder, ratio, frequency, vdd, start, tag)
        # a start from an arbitrary state may take up to two output periods to settle
        settle = 2 * ratio / frequency if start is not None else 0.0
        counts, delays, (begin, end) = count_division(data, vdd, settle)
        capacitance = pin_charge(data, "v(ckd)", "i(vsense_ck)", vdd)
    except (sim.SimulationError, ValueError) as error:
        failures.append(f"{name}: {error}")
        return
    check(f"{name}_periods", counts.size, low=3)
    check(f"{name}_wrong_counts", int(numpy.count_nonzero(counts != ratio)), high=0)
    if start is not None:
        return
    report(f"{name}_delay_ps", delays.mean() * 1e12)
    check(f"{name}_delay_spread_ps", (delays.max() - delays.min()) * 1e12, high=MAX_DELAY_SPREAD_PS)
    inside = (data["time"] >= begin) & (data["time"] <= end)
    current = -numpy.trapezoid(data["i(vdiv)"][inside], data["time"][inside]) / (end - begin)
    report(f"{name}_supply_ua", current * 1e6)
    report(f"{name}_ckd_cap_ff", capacitance * 1e15)


def check_divider_ends(folder, vdd):
    """The shortest divider check, for the crossings: the ends of the range at 1.0 GHz."""
    for ratio in (RATIOS[0], RATIOS[-1]):
        divider_point(folder, vdd, ratio, 1.0e9, f"div_n{ratio}_1p0g")


def start_states():
    """Storage node levels for the start-up runs, as fractions of vdd."""
    nodes = ["xcell1.q", "xcell1.m"] + [node for index in (2, 3, 4) for node in (f"xcell{index}.q", f"mod{index}b")]
    patterns = {"low": [0] * 8, "high": [1] * 8, "alternate": [1, 0] * 4, "mid": [0.5] * 8}
    return {name: dict(zip(nodes, levels)) for name, levels in patterns.items()}


def check_divider(folder, vdd, corner):
    # The divider's cost is its share of the ten-cycle run, whose CPU the loop bench prints and signoff
    # bounds by the bench's minutes, so the count is reported against the whole loop, not a budget.
    try:
        text = netlist_text(sim.netlist_path(folder)) + "\n" + "\n".join(
            path.read_text() for path in (DIVIDER, VCO, PLL))
        count = mos_count(text, "divider")
        whole = mos_count(text, "pll_loop")
    except (OSError, IndexError, sim.SimulationError) as error:
        failures.append(f"divider transistor count: {error}")
    else:
        check("div_transistors", count, low=1)
        check("loop_transistors", whole, low=count + 1)
        report("div_share_of_loop_pct", 100 * count / whole)

    frequencies = [1.0e9] + ([1.4e9] if corner == "ss_hot" else [])
    for frequency in frequencies:
        tag = f"{frequency / 1e9:.1f}g".replace(".", "p")
        for ratio in RATIOS:
            divider_point(folder, vdd, ratio, frequency, f"div_n{ratio}_{tag}")

    # the first cell holds its dynamic nodes for up to half a period of ckd
    for ratio in SLOW_RATIOS:
        divider_point(folder, vdd, ratio, SLOW_FREQUENCY, f"div_n{ratio}_slow")

    for name, start in start_states().items():
        divider_point(folder, vdd, START_RATIO, frequencies[-1], f"div_start_{name}", start, f"_{name}")


def held_clock_pwl(frequency, before, after, hold, level, edge=50e-12):
    """A clock that runs for before cycles, stops at level for hold seconds, then runs again."""
    period = 1 / frequency
    points, time = [(0.0, 0.0)], 100e-12
    for cycle in range(before + after):
        if cycle == before:
            if level:
                points += [(time, 0.0), (time + edge, 1.0)]
            time += hold
            if level:
                points += [(time - period / 2, 1.0), (time - period / 2 + edge, 0.0)]
        points += [(time, 0.0), (time + edge, 1.0), (time + period / 2, 1.0), (time + period / 2 + edge, 0.0)]
        time += period
    return points, time


def drawn_current(data, source, begin, end):
    """Mean current a supply source delivers between begin and end (ngspice counts it negative)."""
    inside = (data["time"] >= begin) & (data["time"] <= end)
    if numpy.count_nonzero(inside) < 2:
        raise ValueError(f"{source}: fewer than two time points between {begin:.4g} and {end:.4g} s")
    times = data["time"][inside]
    return -numpy.trapezoid(data[source][inside], times) / (times[-1] - times[0])


def check_held_clock(folder, vdd):
    """The oscillator stops for 10 us in power-down; the divider must count N again within two periods."""
    ext, code = program(HOLD_RATIO)
    bits = [(code >> index) & 1 for index in range(4)]
    before, after = 3 * HOLD_RATIO, 6 * HOLD_RATIO
    for level in (0, 1):
        name = f"div_hold_{'high' if level else 'low'}"
        points, stop = held_clock_pwl(HOLD_FREQUENCY, before, after, HOLD_TIME, level)
        resume = points[-1][0] - after / HOLD_FREQUENCY
        body = "\n".join([
            f".include {DIVIDER}",
            f".temp {HOLD_TEMPERATURE}",
            "Vdd vdd 0 {vdd}",
            "Vdiv vdiv 0 {vdd}",
            "Vck ck_gen 0 pwl(" + " ".join(f"{t:.6e} {v * vdd:.4g}" for t, v in points) + ")",
            "Rck ck_gen ck_src 50",
            "Xck1 ck_src 0 0 vdd vdd ck_mid sky130_fd_sc_hd__inv_2",
            "Xck2 ck_mid 0 0 vdd vdd ckd sky130_fd_sc_hd__inv_4",
            "CWckd ckd 0 10f",
            "Xdut ckd p0 p1 p2 p3 ext fb_clk vdiv 0 divider",
            *[f"Vp{index} p{index} 0 {bit * vdd}" for index, bit in enumerate(bits)],
            f"Vext ext 0 {ext * vdd}",
            "Xload_pfd 0 fb_clk 0 up upb dn dnb vdd 0 pfd",
            "CWfb fb_clk 0 8f",
            "Cup up 0 10f", "Cupb upb 0 10f", "Cdn dn 0 10f", "Cdnb dnb 0 10f"])
        # large steps while the clock is stopped; the PWL corners are breakpoints, so edges stay sharp
        text = deck(folder, body, stop, 1e-9)
        try:
            data = waves(text, folder, name, ["v(ckd)", "v(fb_clk)", "i(vdiv)"])
            counts, _, _ = count_division(data, vdd, resume + 2 * HOLD_RATIO / HOLD_FREQUENCY)
            during = (data["time"] > resume - HOLD_TIME + 5e-9) & (data["time"] < resume - 5e-9)
            stray = measure.crossings(data["time"][during], data["v(fb_clk)"][during], vdd / 2, "rise").size
            # leakage over the second half of the stop, well clear of the last edge
            leakage = drawn_current(data, "i(vdiv)", resume - HOLD_TIME / 2, resume - 5e-9)
        except (sim.SimulationError, ValueError) as error:
            failures.append(f"{name}: {error}")
            continue
        check(f"{name}_periods", counts.size, low=3)
        check(f"{name}_wrong_counts", int(numpy.count_nonzero(counts != HOLD_RATIO)), high=0)
        # a TSPC node leaks and may flip fb_clk once while stopped, with the loop idle
        report(f"{name}_stray_edges", stray)
        report(f"{name}_stopped_supply_na", leakage * 1e9)


def pd_stop_run(folder, vdd, band, vctrl, stop):
    """bias, vco_loop (ring and vcobuf) and the divider at N = 20, as in the loop, with pd raised and released."""
    ext, code = program(PD_RATIO)
    bits = [(code >> index) & 1 for index in range(4)]
    exit_at = PD_ENTRY + PD_STOP
    pd_points = [(0.0, 0.0), (PD_ENTRY - 50e-12, 0.0), (PD_ENTRY + 50e-12, vdd),
                 (exit_at - 50e-12, vdd), (exit_at + 50e-12, 0.0)]
    body = "\n".join([
        f".include {VCO}",
        f".include {DIVIDER}",
        "Vdd vdd 0 {vdd}",
        "Vdiv vdiv 0 {vdd}",
        "Vpd pd 0 pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in pd_points) + ")",
        f"Vctrl vctrl 0 {vctrl}",
        *[f"Vb{bit} b{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(5)],
        "Vfilt filt_byp 0 0", "Vbank_on bank_on 0 {vdd}", "Vbank_step bank_step 0 0", "Vbank_off bank_off 0 0",
        "Xbias pd ibias_vco ibias_cp ibias_winc vmid vwl vwh vdd 0 bias",
        *[f"Xdiode_{net} {net} {net} vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 "
          "ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1" for net in ("ibias_cp", "ibias_winc")],
        "Xvco b0 b1 b2 b3 b4 vctrl ibias_vco pd filt_byp bank_on bank_step bank_off ck ckb ckd vdd 0 vco_loop "
        "units_on=24",
        "Xdut ckd p0 p1 p2 p3 ext fb_clk vdiv 0 divider",
        *[f"Vp{index} p{index} 0 {bit * vdd}" for index, bit in enumerate(bits)],
        f"Vext ext 0 {ext * vdd}",
        "Xqdiv ck ckb pd i ib q qb vdd 0 qdiv",
        *[f"Xo{net} {net} clk_{net} vdd 0 obuf\nCl{net} clk_{net} 0 200f\nCw{net} {net} 0 7f"
          for net in ("i", "ib", "q", "qb")],
        "Xload_pfd 0 fb_clk 0 up upb dn dnb vdd 0 pfd",
        "Xload_count fb_clk 0 0 0 vdd vdd count_q sky130_fd_sc_hd__dfxtp_1",
        "Cup up 0 10f", "Cupb upb 0 10f", "Cdn dn 0 10f", "Cdnb dnb 0 10f",
        "CWck ck 0 8.5f", "CWckb ckb 0 8.5f", "CWckd ckd 0 10f", "CWfb fb_clk 0 16f",
        "CWibias ibias_vco 0 31f", "CWvctrl vctrl 0 31f",
        # the ring starts from one stage held apart, as in the loop bench
        ".ic v(xvco.p1)=0 v(xvco.n1)=0.8",
        ".save v(pd) v(ckd) v(fb_clk) i(vdiv)",
        ".option rshunt=1e12"])
    # The time step is left to the truncation error, up to 1 ns; the pd corners are breakpoints.
    text = deck(folder, body, stop, 1e-9)
    return waves(text, folder, "pd_stop", ["v(pd)", "v(ckd)", "v(fb_clk)", "i(vdiv)"])


def pd_stop_figures(time, ckd, fb_clk, vdd, entry, exit_at, ratio):
    """ckd while pd is high, stray fb_clk edges, and ckd rising edges in every fb_clk period after pd falls."""
    ck = measure.crossings(time, ckd, vdd / 2, "rise")
    fb = measure.crossings(time, fb_clk, vdd / 2, "rise")
    before = ck[ck < entry]
    if before.size < 2 * ratio:
        raise ValueError(f"{before.size} ckd edges before pd rises, the ring did not start")
    parked = (time > entry + 5e-9) & (time < exit_at)
    if numpy.count_nonzero(parked) < 2:
        raise ValueError("no time points while pd is high")
    restart = ck[ck > exit_at]
    after = fb[fb > exit_at]
    if restart.size == 0 or after.size < 2:
        raise ValueError(f"{restart.size} ckd and {after.size} fb_clk edges after pd falls")
    counts = numpy.diff(numpy.searchsorted(ck, after))
    last = ck[ck > after[-2]]
    return {"ckd_edges_before_entry": before.size,
            "ckd_parked_max_v": float(numpy.max(ckd[parked])),
            "ckd_edges_while_stopped": int(numpy.count_nonzero((ck > entry + 5e-9) & (ck < exit_at))),
            "stray_fb_edges_while_stopped": int(numpy.count_nonzero((fb > entry + 5e-9) & (fb < exit_at))),
            "first_ckd_after_exit_ns": (restart[0] - exit_at) * 1e9,
            "first_fb_after_exit_ns": (after[0] - exit_at) * 1e9,
            "periods_after_exit": counts.size,
            "wrong_counts_after_exit": int(numpy.count_nonzero(counts != ratio)),
            "ckd_at_end_mhz": (last.size - 1) / (last[-1] - last[0]) / 1e6 if last.size > 1 else float("nan")}


def check_pd_stop(folder, vdd, corner):
    """pd entry and exit: ckd parked low while pd is high, and every fb_clk period after the release exact."""
    if corner not in PD_LOCK_POINTS:
        failures.append(f"pd stop: no lock point for corner {corner} (tt and ss_hot have one)")
        return
    band, vctrl = PD_LOCK_POINTS[corner]
    exit_at = PD_ENTRY + PD_STOP
    try:
        data = pd_stop_run(folder, vdd, band, vctrl, exit_at + PD_AFTER)
        figures = pd_stop_figures(data["time"], data["v(ckd)"], data["v(fb_clk)"], vdd, PD_ENTRY, exit_at, PD_RATIO)
        stopped_current = drawn_current(data, "i(vdiv)", exit_at - PD_STOP / 2, exit_at - 5e-9)
    except (sim.SimulationError, ValueError) as error:
        failures.append(f"pd stop: {error}")
        return
    report("pd_band", band)
    report("pd_vctrl_v", vctrl)
    for name in ("ckd_edges_before_entry", "ckd_parked_max_v", "ckd_edges_while_stopped", "stray_fb_edges_while_stopped"):
        limit = {"ckd_parked_max_v": PD_PARKED_MAX * vdd, "ckd_edges_while_stopped": 0}.get(name)
        check(f"pd_{name}", figures[name], high=limit)
    report("pd_stopped_divider_supply_na", stopped_current * 1e9)
    for name in ("first_ckd_after_exit_ns", "first_fb_after_exit_ns", "ckd_at_end_mhz"):
        report(f"pd_{name}", figures[name])
    check("pd_periods_after_exit", figures["periods_after_exit"], low=PD_COUNTED)
    check("pd_wrong_counts_after_exit", figures["wrong_counts_after_exit"], high=0)


def tspc_run(folder, swallow, frequency, vdd):
    stop = 40 / frequency
    body = "\n".join([
        "Vdd vdd 0 {vdd}",
        clock_source("ck", "ckd", frequency),
        "CWckd ckd 0 10f",
        "Xdut ckd p 0 ck2 mod_out vdd 0 div23_tspc",
        f"Vp p 0 {swallow * vdd}",
        "Xload_next ck2 0 vdd 0 next_out next_mod next_modb vdd 0 div23",
        "Xload_pfd 0 mod_out 0 up upb dn dnb vdd 0 pfd",
        "CWfb mod_out 0 8f"])
    text = deck(folder, body, stop, 4e-12)
    return waves(text, folder, f"tspc_{swallow}_{frequency / 1e9:.1f}g", ["v(ckd)", "v(ck2)", "v(mod_out)"])


def check_tspc(folder, vdd):
    frequency = 1.4e9
    for swallow, ratio in ((0, 2), (1, 3)):
        try:
            data = tspc_run(folder, swallow, frequency, vdd)
            ck = measure.crossings(data["time"], data["v(ckd)"], vdd / 2, "rise")
            wrong = 0
            for node in ("v(ck2)", "v(mod_out)"):
                out = measure.crossings(data["time"], data[node], vdd / 2, "rise")[2:]
                counts = numpy.diff(numpy.searchsorted(ck, out))
                wrong += int(counts.size < 8) + int(numpy.count_nonzero(counts != ratio))
        except (sim.SimulationError, ValueError) as error:
            failures.append(f"tspc divide by {ratio}: {error}")
            continue
        check(f"tspc_div{ratio}_1p4g_wrong_counts", wrong, high=0)


def pfd_run(folder, error, vdd):
    """ref_clk leads fb_clk by error seconds (negative when it lags)."""
    start = 2e-9
    stop = start + REF_CYCLES * REF_PERIOD
    body = "\n".join([
        "Vdd vdd 0 {vdd}",
        "Vpfd vpfd 0 {vdd}",
        clock_source("ref", "ref_clk", 1 / REF_PERIOD, start + max(-error, 0)),
        clock_source("fb", "fb_clk", 1 / REF_PERIOD, start + max(error, 0)),
        "Xdut ref_clk fb_clk 0 up upb dn dnb vpfd 0 pfd",
        PFD_LOAD])
    text = deck(folder, body, stop, 20e-12)
    return waves(text, folder, f"pfd_{error * 1e12:+.0f}ps",
                 ["v(ref_clk)", "v(fb_clk)", "v(up)", "v(dn)", "i(vsense_ref)", "i(vsense_fb)", "i(vctrl)",
                  "v(xdut.rstb)"])


def pulse_widths(data, node, vdd):
    rise = measure.crossings(data["time"], data[node], vdd / 2, "rise")[1:]
    fall = measure.crossings(data["time"], data[node], vdd / 2, "fall")
    if rise.size < 2:
        raise ValueError(f"{node}: {rise.size} whole pulses, need two")
    fall = fall[numpy.searchsorted(fall, rise[0]):][:rise.size]
    if fall.size != rise.size:
        raise ValueError(f"{node}: {rise.size} pulses with {fall.size} ends")
    return fall - rise, rise, fall


def check_pfd(folder, vdd):
    resets, held, charges = [], [], {}
    for error in PFD_ERRORS:
        tag = f"{'lead' if error > 0 else 'lag'}_{abs(error) * 1e12:.0f}ps" if error else "aligned"
        try:
            data = pfd_run(folder, error, vdd)
            up, up_rise, up_fall = pulse_widths(data, "v(up)", vdd)
            dn, dn_rise, dn_fall = pulse_widths(data, "v(dn)", vdd)
            if not error:
                report("pfd_ref_clk_cap_ff", pin_charge(data, "v(ref_clk)", "i(vsense_ref)", vdd) * 1e15)
                report("pfd_fb_clk_cap_ff", pin_charge(data, "v(fb_clk)", "i(vsense_fb)", vdd) * 1e15)

            # charge the loaded pump takes from its held vctrl, whole cycles after the first
            charges[error] = blocks_pump.charge_per_cycle(data["time"], data["i(vctrl)"], REF_PERIOD,
                                                          REF_CYCLES - 1, REF_PERIOD)

            # both flops held clear while rstb is low, the model's blind time
            clear = blockmeasure.high_intervals(data["time"], -data["v(xdut.rstb)"], -vdd / 2)
            if clear.shape[0] < up.size:
                raise ValueError(f"{clear.shape[0]} stretches of rstb low for {up.size} pulses")
            held.extend(clear[:, 1] - clear[:, 0])
        except (sim.SimulationError, ValueError) as error_text:
            failures.append(f"pfd {tag}: {error_text}")
            continue
        count = min(up.size, dn.size)
        overlap = numpy.minimum(up_fall[:count], dn_fall[:count]) - numpy.maximum(up_rise[:count], dn_rise[:count])
        resets.extend(overlap)
        report(f"pfd_{tag}_up_ps", up.mean() * 1e12)
        report(f"pfd_{tag}_dn_ps", dn.mean() * 1e12)
        check(f"pfd_{tag}_reset_ps", overlap.mean() * 1e12, RESET_WINDOW[0] * 1e12, RESET_WINDOW[1] * 1e12)
        if error:
            check(f"pfd_{tag}_gain", (up[:count] - dn[:count]).mean() / error, *DEAD_ZONE_GAIN)
    if resets:
        check("pfd_reset_min_ps", min(resets) * 1e12, low=RESET_WINDOW[0] * 1e12)
        check("pfd_reset_max_ps", max(resets) * 1e12, high=RESET_WINDOW[1] * 1e12)
    if held:
        report("pfd_held_clear_min_ps", min(held) * 1e12)
        report("pfd_held_clear_median_ps", float(numpy.median(held)) * 1e12)
        report("pfd_held_clear_max_ps", max(held) * 1e12)

    # pump charge per comparison as the pfd drives it, and the gain through zero
    for error, charge in charges.items():
        tag = f"{'lead' if error > 0 else 'lag'}_{abs(error) * 1e12:.0f}ps" if error else "aligned"
        report(f"pfd_cp_charge_{tag}_fc", charge * 1e15)
    if 0.0 in charges:
        check("pfd_cp_net_aligned_fc", charges[0.0] * 1e15, -PUMP_NET_FC, PUMP_NET_FC)
    for small in (50e-12, 1e-9):
        if small in charges and -small in charges:
            gain = (charges[small] - charges[-small]) / (2 * small) / PUMP_CURRENT
            check(f"pfd_cp_gain_{small * 1e12:.0f}ps", gain, *DEAD_ZONE_GAIN)
        else:
            failures.append(f"pump gain over +-{small * 1e12:.0f} ps: a run is missing")


def pfd_reset_run(folder, error, vdd):
    """A stray edge sets one flop, pfd_rst clears it and holds through two cycles, then releases."""
    reference = RESET_EDGES + max(-error, 0)
    feedback = RESET_EDGES + max(error, 0)
    if error > 0:
        feedback = numpy.concatenate(([RESET_STRAY], feedback))
    else:
        reference = numpy.concatenate(([RESET_STRAY], reference))
    control = (f"0 0 {RESET_ASSERT - 50e-12:.4e} 0 {RESET_ASSERT + 50e-12:.4e} {vdd} "
               f"{RESET_RELEASE - 50e-12:.4e} {vdd} {RESET_RELEASE + 50e-12:.4e} 0")
    body = "\n".join([
        "Vdd vdd 0 {vdd}",
        edge_clock("ref", "ref_clk", reference, vdd),
        edge_clock("fb", "fb_clk", feedback, vdd),
        f"Vrst rst_src 0 pwl({control})",
        "Xrst rst_src 0 0 vdd vdd pfd_rst sky130_fd_sc_hd__buf_2",
        "Xdut ref_clk fb_clk pfd_rst up upb dn dnb vdd 0 pfd",
        PFD_LOAD])
    # PWL edges stopped trap at a breakpoint with a 20 ps step limit, so this run takes 50 ps
    text = deck(folder, body, RESET_STOP, 50e-12)
    tag = "ref_leads" if error > 0 else "ref_lags"
    return waves(text, folder, f"pfd_rst_{tag}", ["v(pfd_rst)", "v(up)", "v(dn)"])


def check_pfd_reset(folder, vdd):
    for error in (RESET_ERROR, -RESET_ERROR):
        tag = "ref_leads" if error > 0 else "ref_lags"
        try:
            data = pfd_reset_run(folder, error, vdd)
            time = data["time"]
            stuck = "v(dn)" if error > 0 else "v(up)"
            assert_at = measure.crossings(time, data["v(pfd_rst)"], vdd / 2, "rise")
            release = measure.crossings(time, data["v(pfd_rst)"], vdd / 2, "fall")
            if assert_at.size != 1 or release.size != 1:
                raise ValueError(f"pfd_rst gave {assert_at.size} rising and {release.size} falling edges")
            set_before = measure.crossings(time, data[stuck], vdd / 2, "rise")
            if not numpy.any(set_before < assert_at[0]):
                raise ValueError("the stray edge did not set a flop")
            cleared = measure.crossings(time, data[stuck], vdd / 2, "fall")
            cleared = cleared[cleared > assert_at[0]]
            if cleared.size == 0:
                raise ValueError("pfd_rst did not clear the set flop")
            check(f"pfd_rst_clear_{tag}_ps", (cleared[0] - assert_at[0]) * 1e12, high=RESET_CLEAR_MAX * 1e12)

            held = (time > assert_at[0] + RESET_CLEAR_MAX) & (time < release[0])
            highest = float(max(numpy.max(data["v(up)"][held]), numpy.max(data["v(dn)"][held])))
            check(f"pfd_rst_hold_{tag}_max_v", highest, high=0.1 * vdd)

            # the first comparisons after release carry the right sign and size
            up_rise = measure.crossings(time, data["v(up)"], vdd / 2, "rise")
            dn_rise = measure.crossings(time, data["v(dn)"], vdd / 2, "rise")
            up_rise, dn_rise = up_rise[up_rise > release[0]], dn_rise[dn_rise > release[0]]
            if up_rise.size != RESET_AFTER or dn_rise.size != RESET_AFTER:
                raise ValueError(f"{up_rise.size} up and {dn_rise.size} dn pulses after release, "
                                 f"expected {RESET_AFTER} each")
            first = (dn_rise[0] - up_rise[0]) / error
            check(f"pfd_rst_first_gain_{tag}", first, *DEAD_ZONE_GAIN)
        except (sim.SimulationError, ValueError) as error_text:
            failures.append(f"pfd_rst {tag}: {error_text}")


def check_refbuf(folder, vdd):
    stop = 2e-9 + REF_CYCLES * REF_PERIOD
    source = f"Vref gen 0 pulse(0 {{vdd}} 2n 1n 1n {REF_PERIOD / 2 - 1e-9} {REF_PERIOD})"
    load = "\n".join([
        "Xload_pfd ref_clk 0 0 up upb dn dnb vdd 0 pfd",
        "Xload_count ref_clk 0 0 vdd vdd count_q sky130_fd_sc_hd__clkbuf_1",
        "CWref ref_clk 0 15f"])
    body = "\n".join(["Vdd vdd 0 {vdd}", source, "Rsource gen pin 50", "Cpin pin 0 1p",
                      "Vsense pin ref_in 0", "Xdut ref_in ref_clk vdd 0 refbuf", load])
    try:
        data = waves(deck(folder, body, stop, 20e-12), folder, "refbuf", ["v(ref_in)", "v(ref_clk)", "i(vsense)"])
        edges = [measure.crossings(data["time"], data["v(ref_clk)"], vdd / 2, edge).size for edge in ("rise", "fall")]
        check("refbuf_rising_edges", edges[0], REF_CYCLES, REF_CYCLES)
        check("refbuf_falling_edges", edges[1], REF_CYCLES, REF_CYCLES)
        report("refbuf_ref_in_cap_ff", pin_charge(data, "v(ref_in)", "i(vsense)", vdd) * 1e15)
    except (sim.SimulationError, ValueError) as error:
        failures.append(f"refbuf edges: {error}")

    # thresholds from a slow triangle on the input
    body = "\n".join(["Vdd vdd 0 {vdd}", "Vin ref_in 0 pwl(0 0 100n {vdd} 200n 0)",
                      "Xdut ref_in ref_clk vdd 0 refbuf", load])
    try:
        data = waves(deck(folder, body, 200e-9, 50e-12), folder, "refbuf_sweep", ["v(ref_in)", "v(ref_clk)"])
        rise = measure.crossings(data["time"], data["v(ref_clk)"], vdd / 2, "rise")
        fall = measure.crossings(data["time"], data["v(ref_clk)"], vdd / 2, "fall")
        if rise.size != 1 or fall.size != 1:
            raise ValueError(f"{rise.size} rising and {fall.size} falling edges on a single triangle")
        upper = numpy.interp(rise[0], data["time"], data["v(ref_in)"])
        lower = numpy.interp(fall[0], data["time"], data["v(ref_in)"])
        report("refbuf_upper_threshold_v", upper)
        report("refbuf_lower_threshold_v", lower)
        check("refbuf_hysteresis_v", upper - lower, low=MIN_HYSTERESIS)
    except (sim.SimulationError, ValueError) as error:
        failures.append(f"refbuf thresholds: {error}")


def main():
    begin = time.process_time()
    corner = sim.corner_name()
    vdd = sim.corner_value("vdd")
    folder = sim.work_folder("divpfd")
    parts = {"divider", "hold", "tspc", "pfd", "refbuf", "pdstop", "ends"}
    only = set(sys.argv[1:]) or parts - {"pdstop", "ends"}
    if only - parts:
        print(f"unknown part {', '.join(sorted(only - parts))}; parts are {', '.join(sorted(parts))}", file=sys.stderr)
        return 2

    if "refbuf" in only:
        check_refbuf(folder, vdd)
    if "pfd" in only:
        check_pfd(folder, vdd)
        check_pfd_reset(folder, vdd)
    if "tspc" in only:
        check_tspc(folder, vdd)
    if "divider" in only:
        check_divider(folder, vdd, corner)
    if "ends" in only and "divider" not in only:
        check_divider_ends(folder, vdd)
    if "hold" in only:
        check_held_clock(folder, vdd)
    if "pdstop" in only:
        check_pd_stop(folder, vdd, corner)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("cpu_s", time.process_time() - begin + children.ru_utime + children.ru_stime)
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
