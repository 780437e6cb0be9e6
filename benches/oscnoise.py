#!/usr/bin/env python3
"""Oscillator phase noise by source and the loop's other noise sources, estimated from .noise and the ISF."""

import argparse
import json
import math
import re
import resource
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import sim  # noqa: E402
from model import phase_noise  # noqa: E402

F_REF = 50e6
TARGETS = {13: 650e6, 20: 1000e6}
VMID = 0.9
MID_CODE = 24
OFFSET_WEIGHT = 8
OFFSETS = numpy.append(10 ** numpy.arange(4.0, 7.35, 0.1), 25e6)
SPOT = 1e6
LEVELS = sim.ROOT / "spice"

# ring nodes, and the three whose ISF is measured: stages 1 and 2 are loaded alike, stage 3
# also drives vcobuf, and the n side mirrors the p side
RING_NODES = ("p1", "n1", "p2", "n2", "p3", "n3")
KICKED = ("p1", "p3", "vtop")
ISF_CLASS = {"p1": "p1", "n1": "p1", "p2": "p1", "n2": "p1", "p3": "p3", "n3": "p3", "vtop": "vtop"}
PAIRS = (("p1", "n1"), ("p2", "n2"), ("p3", "n3"))
HELD = RING_NODES + ("vtop",)

# ISF transient
KICKS_PER_NODE = 24
LINEARITY_EVERY = 6
KICK_CHARGE = 4e-15
KICK_WIDTH = 0.01
KICK_SPACING = 1.5
WARMUP_CYCLES = 14
CLEAN_FROM = 10
SETTLE = 0.9
STEPS_PER_CYCLE = 200
TAIL_STEP = 10e-6
TAIL_CYCLES = 12
TAIL_MEASURED = 6

# .noise
NOISE_POINTS = 32
RING_SWEEP = "dec 2 1e4 1e9"
CHAIN_SWEEP = "dec 10 1e3 1e8"
HARMONICS = 8

# lock point
PROBE_STEPS = 50
PROBE_SKIP = 4
PROBE_CYCLES = 6
ANCHORS = (0, 10, 20, 31)
# typical-corner band frequency at vmid, its slope against the DAC weight and Kvco/f, for first guesses
GUESS = (446e6, 0.63, 0.15)
LOCK_TOLERANCE = 2e-3
LOCK_ATTEMPTS = 4

# tail current groups by instance path below the bench's top level: the reference and the filtered
# fixed-share DAC, the V-to-I and its DAC copy, and the band switches and power-down devices
CHAIN_GROUPS = {
    "fixed": (r"xbias\..*", r"xdac\.x(mb|rf|sf|cf)", r"xdac\.xf[0-5]"),
    "v_to_i": (r"xdac\.xv[0-5]", r"xdac\.xm(va|vb|t1|t2|nb|pb|vc|vd|t4|pa|pm|nd|nm|do|p0|ta)",
               r"xdac\.x(rn|rp|rdd|rdm|ra|rb)", r"xdac\.xc[01]"),
    "switches": (r"xdac\.x(mi[12]|q[1-5]|n[0-4]|p[0-4]|s[0-5])",),
}


BIAS_NETS = dict(pd="pd", ibias_vco="ibias_vco", ibias_cp="ibias_cp", ibias_winc="ibias_winc", vmid="vmid",
                 vwl="vwl", vwh="vwh", vdd="vdd", vss="0")


class Context:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.header = sim.header_path(self.folder)
        self.netlist = sim.netlist_path(self.folder)
        self.vdd = sim.corner_value("vdd")
        self.temp = sim.corner_value("temp")


# netlist reading

def subckt(text, name):
    """Ports and element lines (continuations joined) of one subcircuit."""
    lines, inside, ports = [], False, None
    for raw in re.sub(r"\n\+", " ", text).splitlines():
        line = raw.strip()
        head = re.match(r"^\**\.subckt\s+(\S+)\s*(.*)$", line, re.IGNORECASE)
        if head and head.group(1).lower() == name.lower():
            inside = True
            ports = [token for token in head.group(2).split() if "=" not in token]
            continue
        if inside and re.match(r"^\**\.ends\b", line, re.IGNORECASE):
            return ports, lines
        if inside and line and not line.startswith("*"):
            lines.append(line)
    raise ValueError(f"subcircuit {name} not found")


def instance(lines, name):
    for line in lines:
        tokens = line.split()
        if tokens[0].lower() == name.lower():
            return tokens
    raise ValueError(f"no instance {name}")


def connect(ports, nets, cell):
    """Instance node list for a cell from a port-to-net table; an unknown port is an error."""
    missing = [port for port in ports if port.lower() not in nets]
    if missing:
        raise ValueError(f"{cell} has ports the bench does not drive: {', '.join(missing)}")
    return " ".join(nets[port.lower()] for port in ports)


def ring_devices(netlist_text, level_text):
    """Ring transistors as (vector path, drain net, source net) in the oscillator's own nets."""
    ring_ports, ring_lines = subckt(netlist_text, "ring")
    _, vco_lines = subckt(level_text, "vco_loop")
    tokens = instance(vco_lines, "xring")
    outer = dict(zip((port.lower() for port in ring_ports), tokens[1:1 + len(ring_ports)]))
    devices = []
    for line in ring_lines:
        parts = line.split()
        if len(parts) < 6 or "fet" not in parts[5]:
            continue
        drain, source = (parts[1].lower(), parts[3].lower())
        if drain not in outer or source not in outer:
            raise ValueError(f"ring device {parts[0]} reaches a node inside the ring cell")
        path = f"onoise.m.xvco.xring.{parts[0].lower()}.m{parts[5].lower()}"
        devices.append((path, outer[drain].lower(), outer[source].lower()))
    if not devices:
        raise ValueError("no transistors found in the ring cell")
    return devices


def vco_text(ideal_tail):
    """The oscillator level, or for an ideal tail its loop version without the band DAC."""
    text = (LEVELS / "vco.spice").read_text()
    if not ideal_tail:
        return text
    ports, lines = subckt(text, "vco_loop")
    body = [line for line in lines if not line.lower().startswith("xdac ")]
    if len(body) == len(lines):
        raise ValueError("vco_loop has no xdac instance to remove")
    return "\n".join([text, f".subckt vco_ideal_tail {' '.join(ports)} units_on=24", *body, ".ends vco_ideal_tail"])


# decks

def oscillator_deck(context, band, vctrl, ideal_tail=None, title="oscillator"):
    """vco_loop, bank at mid-code, with bias and the next stages' loads; the caller adds stimulus and control."""
    text = vco_text(ideal_tail)
    ports, _ = subckt(text, "vco_loop")
    nets = {f"b{bit}": f"b{bit}" for bit in range(5)}
    nets.update(vctrl="vctrl", ibias="ibias_vco", pd="pd", filt_byp="filt_byp", bank_on="bank_on",
                bank_step="bank_step", bank_off="bank_off", ck="ck", ckb="ckb", ckd="ckd", vdd="vdd", vss="0")
    cell = "vco_ideal_tail" if ideal_tail else "vco_loop"
    lines = [f"* {title}", f".include {context.header}", f".include {context.netlist}"]
    path = context.folder / "vco_level.spice"
    path.write_text(text)
    lines += [f".include {path}", "vdd vdd 0 {vdd}", "vpd pd 0 0", "vfilt filt_byp 0 0", f"vctrl vctrl 0 {vctrl}",
              "von bank_on 0 {vdd}", "vstep bank_step 0 0", "voff bank_off 0 0"]
    lines += [f"vb{bit} b{bit} 0 {context.vdd if band >> bit & 1 else 0}" for bit in range(5)]
    lines += [place(context, "bias", "xbias", BIAS_NETS),
              f"xvco {connect(ports, nets, cell)} {cell} units_on={MID_CODE}"]
    if ideal_tail:
        lines.append(f"itail 0 xvco.vtop dc {ideal_tail:.6e}")

    # next stages as in the osc bench: pump and comparator mirror diodes, and MIM dummies for
    # the quadrature divider (about 34 fF at ck) and the divider (about 11 fF at ckd)
    lines += ["vload vload 0 {vdd}",
              "xcp ibias_cp ibias_cp vload vload sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 "
              "nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1",
              "xwinc ibias_winc ibias_winc vload vload sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 "
              "ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1",
              "xqck ck 0 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1 m=1",
              "xqckb ckb 0 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1 m=1",
              "xdckd ckd 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1",
              "cw_ck ck 0 17.5f", "cw_ckb ckb 0 17.5f", "cw_ckd ckd 0 13f", "cw_ibias_vco ibias_vco 0 31f",
              "cw_vctrl vctrl 0 31f", "cw_vmid vmid 0 24f", "cw_vwl vwl 0 25f", "cw_vwh vwh 0 25f"]
    return lines


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


def read_columns(path, names):
    """A wrdata file written with wr_vecnames and wr_singlescale: the scale and the named vectors."""
    path = Path(path)
    if not path.exists():
        raise sim.SimulationError(f"{path.name} was not written")
    with open(path) as handle:
        header = handle.readline().split()
        data = numpy.loadtxt(handle, ndmin=2)
    if header[1:] != list(names) or data.shape[1] != len(names) + 1:
        raise sim.SimulationError(f"{path.name} does not hold the expected vectors")
    if not numpy.all(numpy.isfinite(data)):
        raise sim.SimulationError(f"{path.name} holds NaN or infinity")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def read_all(path):
    """A wrdata file of every vector in a plot, as a dict by vector name."""
    path = Path(path)
    if not path.exists():
        raise sim.SimulationError(f"{path.name} was not written")
    with open(path) as handle:
        header = handle.readline().split()
        data = numpy.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(header) or not numpy.all(numpy.isfinite(data)):
        raise sim.SimulationError(f"{path.name} is garbled")
    return {name: data[:, index] for index, name in enumerate(header)}


# lock point

def probe_frequencies(context, points, guesses, tag, margin=0.1):
    """Ring frequency at each (band, vctrl), one short transient each in one session.

    Each transient is sized for a frequency within the margin of its guess.
    """
    lines = oscillator_deck(context, points[0][0], points[0][1], title=f"oscillator probes {tag}")
    lines += [".ic v(xvco.p1)=0 v(xvco.n1)=0.8", ".option method=trap klu", ".control", "set wr_singlescale",
              "set wr_vecnames"]
    names = [f"v(xvco.{node})" for node in ("p3", "n3")]
    for index, ((band, vctrl), guess) in enumerate(zip(points, guesses)):
        step = 1 / (PROBE_STEPS * guess * (1 + margin))
        stop = (PROBE_SKIP + PROBE_CYCLES + 1.5) / (guess * (1 - margin))
        lines += [f"alter vb{bit} dc={context.vdd if band >> bit & 1 else 0}" for bit in range(5)]
        lines += [f"alter vctrl dc={vctrl}", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                  f"wrdata {tag}_{index}.txt {' '.join(names)}", "destroy all"]
    lines += [".endc", ".end"]
    sim.run("\n".join(lines) + "\n", context.folder, tag)
    found = []
    for index in range(len(points)):
        time, columns = read_columns(context.folder / f"{tag}_{index}.txt", names)
        difference = columns[names[0]] - columns[names[1]]
        edges = measure.crossings(time, difference, 0.0, "rise")[PROBE_SKIP:]
        if edges.size < PROBE_CYCLES + 1:
            raise sim.SimulationError(f"probe {points[index]}: {edges.size} cycles after start-up")
        found.append(PROBE_CYCLES / (edges[PROBE_CYCLES] - edges[0]))
    return found


def lock_points(context, ns):
    """For each N, the band nearest N f_ref at vmid and the control voltage that puts the ring on it."""
    scale, slope, _ = GUESS
    typical = [scale * ((OFFSET_WEIGHT + band) / OFFSET_WEIGHT) ** slope for band in ANCHORS]
    anchors = probe_frequencies(context, [(band, VMID) for band in ANCHORS], typical, "anchors", margin=0.35)
    weights = numpy.log(OFFSET_WEIGHT + numpy.array(ANCHORS))
    if numpy.any(numpy.diff(anchors) <= 0):
        raise sim.SimulationError("band frequencies at vmid do not rise with the band")
    points = {}
    for n in ns:
        target = n * F_REF
        scale = numpy.interp(math.log(target), numpy.log(anchors), weights)
        middle = int(numpy.clip(round(math.exp(scale) - OFFSET_WEIGHT), 0, 31))
        bands = sorted({max(0, min(31, middle + offset)) for offset in (-1, 0, 1)})
        guesses = [math.exp(numpy.interp(math.log(OFFSET_WEIGHT + band), weights, numpy.log(anchors)))
                   for band in bands]
        measured = probe_frequencies(context, [(band, VMID) for band in bands], guesses, f"bands_n{n}")
        band = nearest_band(bands, measured, target)
        points[n] = (band, *lock_vctrl(context, n, band, measured[bands.index(band)]))
    return points


def nearest_band(bands, frequencies, target):
    if len(bands) != len(frequencies) or not bands:
        raise ValueError("one frequency per band is needed")
    return bands[int(numpy.argmin([abs(value - target) for value in frequencies]))]


def lock_vctrl(context, n, band, at_mid):
    """Secant steps in log frequency from vmid to the control voltage of N f_ref."""
    target = n * F_REF
    volts, logs = [VMID], [math.log(at_mid)]
    vctrl = VMID + math.log(target / at_mid) / GUESS[2]
    for attempt in range(LOCK_ATTEMPTS):
        vctrl = float(numpy.clip(vctrl, 0.3, 1.5))
        frequency = probe_frequencies(context, [(band, vctrl)], [target], f"vctrl_n{n}_{attempt}")[0]
        if abs(frequency / target - 1) < LOCK_TOLERANCE:
            return vctrl, frequency
        volts.append(vctrl)
        logs.append(math.log(frequency))
        slope = (logs[-1] - logs[-2]) / (volts[-1] - volts[-2])
        if slope <= 0:
            raise sim.SimulationError(f"N = {n}: frequency does not rise with vctrl in band {band}")
        vctrl = volts[-1] + (math.log(target) - logs[-1]) / slope
    raise sim.SimulationError(f"N = {n}: no lock point in band {band} after {LOCK_ATTEMPTS} steps")


# impulse sensitivity

def kick_plan(period, nodes=KICKED, spacing=KICK_SPACING, per_node=KICKS_PER_NODE):
    """Kicks as (time, node, charge): the kicked nodes in turn with the phase swept over the cycle.

    At 1.5 cycles apart, three nodes' successive rounds interleave at half-cycle offsets, so
    their phases stay evenly spread; other node counts need whole cycles. Every sixth round puts
    a kick of twice the charge on the first node two slots after its single one, a whole number
    of cycles later and so at the same phase, for linearity. The tail current steps up after
    the last kick, for the frequency's sensitivity to it.
    """
    kicks, slot = [], 0
    start = WARMUP_CYCLES * period
    for index in range(per_node):
        phase = (index + 0.5) / per_node
        group = [(node, KICK_CHARGE) for node in nodes]
        if index % LINEARITY_EVERY == 0:
            group.insert(2, (nodes[0], 2 * KICK_CHARGE))
        for node, charge in group:
            kicks.append((start + (slot * spacing + phase) * period, node, charge))
            slot += 1
    tail_start = start + (slot * spacing + 1) * period
    return kicks, tail_start, tail_start + TAIL_CYCLES * period


def kick_sources(kicks, tail_start, period):
    """One pulsed current source per kicked node, and the tail step into vtop."""
    width, edge = KICK_WIDTH * period, 1e-12
    lines = []
    for node in sorted({kick[1] for kick in kicks}):
        points = [(0.0, 0.0)]
        for time, target, charge in kicks:
            if target != node:
                continue
            level = charge / width
            points += [(time - width / 2 - edge / 2, 0.0), (time - width / 2 + edge / 2, level),
                       (time + width / 2 - edge / 2, level), (time + width / 2 + edge / 2, 0.0)]
        lines.append(f"ik_{node} 0 xvco.{node} {pwl(points)}")
    lines.append(f"istep 0 xvco.vtop {pwl([(0.0, 0.0), (tail_start, 0.0), (tail_start + 10e-12, TAIL_STEP)])}")
    return lines


def crossing_sets(time, waves):
    """Differential crossings of each pair: a p node's set is its pair rising, an n node's falling."""
    sets = {}
    for positive, negative in PAIRS:
        if positive not in waves or negative not in waves:
            raise ValueError(f"the {positive}/{negative} pair is missing")
        difference = numpy.asarray(waves[positive], dtype=float) - numpy.asarray(waves[negative], dtype=float)
        sets[positive] = measure.crossings(time, difference, 0.0, "rise")
        sets[negative] = measure.crossings(time, difference, 0.0, "fall")
    return sets


def kick_response(crossings, kick_times, start, stop, guard, settle):
    """Fit t = a_node + n T + b x^2 + sum of the steps of the kicks before t to the settled crossings.

    Crossings from guard before a kick to settle after it are left out. x runs from 0 to 1 over
    the fit, and b takes up the slow drift of frequency that the kicks leave on the fixed share's
    filtered gate. Returns the period, the offset of each crossing set (time of its cycle 0), each
    kick's step (s, positive when the crossings come later) and the residual rms.
    """
    kick_times = numpy.asarray(kick_times, dtype=float)
    if kick_times.size == 0 or numpy.any(numpy.diff(kick_times) <= 0):
        raise ValueError("kicks must be given in time order")
    reference = crossings["p1"][(crossings["p1"] >= start) & (crossings["p1"] < kick_times[0])]
    if reference.size < 3:
        raise ValueError(f"{reference.size} clean cycles before the first kick, need 3")
    period = float(numpy.median(numpy.diff(reference)))

    names = list(crossings)
    fixed = len(names) + 2
    rows, times = [], []
    for column, name in enumerate(names):
        edges = numpy.asarray(crossings[name], dtype=float)
        edges = edges[(edges >= start) & (edges < stop)]
        if edges.size == 0:
            raise ValueError(f"no {name} crossings between the warm-up and the tail step")
        cycles = numpy.round((edges - edges[0]) / period)
        if numpy.any(numpy.diff(cycles) != 1):
            raise ValueError(f"the {name} crossings skip or repeat a cycle")
        for edge, cycle in zip(edges, cycles):
            near = (edge > kick_times - guard) & (edge < kick_times + settle)
            if numpy.any(near):
                continue
            row = numpy.zeros(fixed + kick_times.size)
            row[column] = 1
            row[len(names)] = cycle
            row[len(names) + 1] = ((edge - start) / (stop - start)) ** 2
            row[fixed:] = edge > kick_times
            rows.append(row)
            times.append(edge)
    matrix, times = numpy.array(rows), numpy.array(times)

    # every kick needs settled crossings of its own before the next one
    after = matrix[:, fixed:].sum(axis=1)
    counts = numpy.bincount(after.astype(int), minlength=kick_times.size + 1)
    if numpy.any(counts[1:] < 2):
        raise ValueError("a kick has fewer than two settled crossings before the next one")
    solution, _, rank, _ = numpy.linalg.lstsq(matrix, times - times.min(), rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the kick fit is singular")
    residual = times - times.min() - matrix @ solution
    offsets = {name: float(solution[column] + times.min()) for column, name in enumerate(names)}
    return float(solution[len(names)]), offsets, solution[fixed:], float(numpy.sqrt(numpy.mean(residual ** 2)))


def isf_samples(period, offsets, steps, kick_times, charges):
    """Phase of each kick in the cycle (0 at the p1/n1 rising crossing) and its ISF, rad/C.

    A kick's phase is taken against the waveform as the kicks before it have moved it.
    """
    steps = numpy.asarray(steps, dtype=float)
    moved = numpy.concatenate(([0.0], numpy.cumsum(steps)[:-1]))
    phases = ((numpy.asarray(kick_times) - offsets["p1"] - moved) / period) % 1.0
    return phases, -2 * math.pi * steps / (period * numpy.asarray(charges, dtype=float))


def kick_linearity(values, targets, charges, node="p1", charge=KICK_CHARGE):
    """Largest gap between a double kick's ISF and the single kick before it, over the ISF's peak."""
    values, targets, charges = numpy.asarray(values), numpy.asarray(targets), numpy.asarray(charges)
    single = (targets == node) & numpy.isclose(charges, charge, rtol=1e-6, atol=0)
    double = (targets == node) & numpy.isclose(charges, 2 * charge, rtol=1e-6, atol=0)
    gaps = []
    for index in numpy.flatnonzero(double):
        before = numpy.flatnonzero(single[:index])
        if before.size == 0:
            raise ValueError("a double kick has no single kick before it")
        gaps.append(abs(values[index] - values[before[-1]]))
    if not gaps:
        raise ValueError("no double kicks for the linearity check")
    return max(gaps) / numpy.max(numpy.abs(values[single]))


def periodic_interp(phases, values, grid):
    """Linear interpolation of samples over one cycle onto grid phases, wrapping at the ends."""
    phases = numpy.asarray(phases, dtype=float) % 1.0
    order = numpy.argsort(phases)
    phases, values = phases[order], numpy.asarray(values, dtype=float)[order]
    if phases.size < 2 or numpy.any(numpy.diff(phases) <= 0):
        raise ValueError("ISF samples need two or more distinct phases")
    wrapped = numpy.concatenate((phases[-1:] - 1, phases, phases[:1] + 1))
    return numpy.interp(numpy.asarray(grid) % 1.0, wrapped, numpy.concatenate((values[-1:], values, values[:1])))


def tail_sensitivity(crossings, period, stop, cycles, step):
    """df/dI from the period over the last cycles of the run after the tail step, against the period before."""
    periods = []
    for name, edges in crossings.items():
        edges = numpy.asarray(edges, dtype=float)
        edges = edges[edges > stop - (cycles + 0.5) * period]
        if edges.size < cycles:
            raise ValueError(f"{edges.size} {name} crossings after the tail step, need {cycles}")
        periods.append(numpy.polyfit(numpy.arange(edges.size), edges, 1)[0])
    return (1 / numpy.mean(periods) - 1 / period) / step


def isf_run(context, band, vctrl, frequency, ideal_tail, tag, nodes=KICKED, spacing=KICK_SPACING,
            per_node=KICKS_PER_NODE):
    """One transient with every kick and the tail step; returns time, node waves and the plan."""
    period = 1 / frequency
    kicks, tail_start, stop = kick_plan(period, nodes, spacing, per_node)
    step = period / STEPS_PER_CYCLE
    names = [f"v(xvco.{node})" for node in HELD]
    lines = oscillator_deck(context, band, vctrl, ideal_tail, title=f"ISF run {tag}")
    lines += kick_sources(kicks, tail_start, period)
    lines += [".ic v(xvco.p1)=0 v(xvco.n1)=0.8", ".option method=trap klu", ".control", "set wr_singlescale",
              "set wr_vecnames", "save " + " ".join(names), f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              f"wrdata {tag}.txt {' '.join(names)}", ".endc", ".end"]
    sim.run("\n".join(lines) + "\n", context.folder, tag)
    time, columns = read_columns(context.folder / f"{tag}.txt", names)
    if time[-1] < stop * 0.999:
        raise sim.SimulationError(f"{tag} stopped at {time[-1]:.3e} s of {stop:.3e} s")
    return time, {node: columns[f"v(xvco.{node})"] for node in HELD}, kicks, tail_start, stop


def analyse_isf(time, waves, kicks, tail_start, stop, period_guess, points=NOISE_POINTS):
    """ISF of every held node on a grid of phases, linearity, df/dI and the bias points of one clean cycle."""
    crossings = crossing_sets(time, waves)
    kick_times = numpy.array([kick[0] for kick in kicks])
    charges = numpy.array([kick[2] for kick in kicks])
    period, offsets, steps, residual = kick_response(crossings, kick_times, CLEAN_FROM * period_guess, tail_start,
                                                     KICK_WIDTH * period_guess, SETTLE * period_guess)
    phases, values = isf_samples(period, offsets, steps, kick_times, charges)
    targets = numpy.array([kick[1] for kick in kicks])

    linearity = kick_linearity(values, targets, charges)

    # every node from its class, moved by its own crossing offset
    grid = (numpy.arange(points) + 0.5) / points
    shift = {node: ((offsets[node] - offsets["p1"]) / period) % 1.0 for node in RING_NODES}
    shift["vtop"] = 0.0
    samples = {}
    for node in sorted(set(targets)):
        chosen = (targets == node) & (charges == KICK_CHARGE)
        samples[node] = (phases[chosen], values[chosen])
    isf = {}
    for node in HELD:
        kind = ISF_CLASS[node]
        isf[node] = periodic_interp(*samples[kind], grid - (shift[node] - shift[kind]))

    # bias points over the last clean cycle before the first kick
    cycle = math.floor((kick_times[0] - offsets["p1"]) / period) - 1
    begin = offsets["p1"] + cycle * period
    if begin < CLEAN_FROM * period_guess:
        raise ValueError("no clean cycle between the warm-up and the first kick")
    bias = {node: numpy.interp(begin + grid * period, time, waves[node]) for node in HELD}
    inside = (time >= begin) & (time <= begin + period)
    vtop_mean = float(numpy.trapezoid(waves["vtop"][inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    return {"frequency": 1 / period, "grid": grid, "isf": isf, "samples": samples, "shift": shift,
            "bias": bias, "vtop_mean": vtop_mean, "linearity": linearity, "residual": residual,
            "df_di": tail_sensitivity(crossings, period, stop, TAIL_MEASURED, TAIL_STEP)}


def symmetry_check(context, band, vctrl, frequency):
    """Every ring node kicked: the largest gap between its ISF and the one taken from its class, over the peak."""
    time, waves, kicks, tail_start, stop = isf_run(context, band, vctrl, frequency, None, "isf_symmetry", HELD,
                                                   spacing=2)
    isf = analyse_isf(time, waves, kicks, tail_start, stop, 1 / frequency)
    gaps = {}
    for node in RING_NODES:
        kind = ISF_CLASS[node]
        phases, values = isf["samples"][node]
        derived = periodic_interp(*isf["samples"][kind], phases - (isf["shift"][node] - isf["shift"][kind]))
        gaps[node] = float(numpy.max(numpy.abs(values - derived)) / numpy.max(numpy.abs(isf["samples"][kind][1])))
    return gaps


# device noise

def noise_vectors(devices):
    """The output density and each ring device's total and flicker density."""
    return ["onoise_spectrum"] + [path for path, _, _ in devices] + [f"{path}.1overf" for path, _, _ in devices]


def ring_noise(context, band, vctrl, bias, devices, ideal_tail, tag):
    """Noise current into the held ring nodes at each bias point, by ring device, white and flicker."""
    points = len(bias["p1"])
    lines = oscillator_deck(context, band, vctrl, ideal_tail, title=f"ring noise {tag}")
    lines += [f"vh_{node} xvco.{node} 0 dc {bias[node][0]:.6f}" for node in HELD]

    # 1 ohm sensors in series, so the output reads the summed ring-node current in A/rtHz
    previous = "0"
    for node in RING_NODES:
        lines.append(f"h_{node} sense_{node} {previous} vh_{node} 1")
        previous = f"sense_{node}"
    lines += ["vin vin 0 dc 0 ac 1", "rin vin 0 1k", ".control", "set wr_singlescale", "set wr_vecnames"]
    vectors = noise_vectors(devices)
    for index in range(points):
        lines += [f"alter vh_{node} dc={bias[node][index]:.6f}" for node in HELD]
        lines += [f"noise v({previous}) vin {RING_SWEEP} 1", "setplot noise1",
                  f"wrdata {tag}_{index}.txt {' '.join(vectors)}", "destroy all"]
    lines += [".endc", ".end"]
    sim.run("\n".join(lines) + "\n", context.folder, tag)

    white = numpy.zeros((len(devices), points))
    flicker = None
    other = numpy.zeros(points)
    for index in range(points):
        frequency, columns = read_columns(context.folder / f"{tag}_{index}.txt", vectors)
        if flicker is None:
            flicker = numpy.zeros((len(devices), points, frequency.size))
        for number, (path, _, _) in enumerate(devices):
            total, slow = columns[path] ** 2, columns[f"{path}.1overf"] ** 2
            white[number, index] = max(total[-1] - slow[-1], 0.0)
            flicker[number, index] = slow
        device_sum = sum(columns[path][-1] ** 2 for path, _, _ in devices)
        other[index] = columns["onoise_spectrum"][-1] ** 2 - device_sum
    return {"frequency": frequency, "white": white, "flicker": flicker, "other": other}


def at_offsets(frequency, density, offsets=OFFSETS):
    """Log-log interpolation of densities (last axis over frequency) onto the offsets."""
    logs = numpy.log(numpy.maximum(density, 1e-60))
    flat = logs.reshape(-1, logs.shape[-1])
    moved = numpy.array([numpy.interp(numpy.log(offsets), numpy.log(frequency), row) for row in flat])
    return numpy.exp(moved).reshape(logs.shape[:-1] + (len(offsets),))


def device_isf(isf, drain, source, points):
    """ISF seen by a channel noise current from drain to source: the difference of the two nodes."""
    def node(name):
        if name in isf:
            return isf[name]
        if name in ("vss", "vdd", "0"):
            return numpy.zeros(points)
        raise ValueError(f"no ISF for node {name}")
    return node(drain) - node(source)


def ring_rates(isf, devices, noise, offsets=OFFSETS):
    """Phase-rate PSD of the ring devices: white, and flicker at each offset."""
    points = noise["white"].shape[1]
    flicker = at_offsets(noise["frequency"], noise["flicker"], offsets)
    white_total, flicker_total = 0.0, numpy.zeros(len(offsets))
    for number, (_, drain, source) in enumerate(devices):
        sensitivity = device_isf(isf, drain, source, points)
        white_total += phase_noise.white_rate(sensitivity, noise["white"][number])
        flicker_total += [phase_noise.flicker_rate(sensitivity, flicker[number, :, column])
                          for column in range(len(offsets))]
    return white_total, flicker_total


# current chain

NOISE_SUFFIXES = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs",
                  "thermal"}


def device_totals(columns):
    """Each device's total noise power density (V^2/Hz at the output), by instance path.

    ngspice names a MOS entry onoise.m.PATH.MODEL with .SOURCE parts, and a resistor entry
    onoise_r.PATH.NAME with _SOURCE parts.
    """
    totals = {}
    for name, values in columns.items():
        found = re.match(r"^onoise[._]([a-z])\.(.+)$", name)
        if not found:
            continue
        parts = found.group(2).split(".")
        if len(parts) < 2 or parts[-1] in NOISE_SUFFIXES or re.search(r"_(1overf|thermal)$", parts[-1]):
            continue
        path = ".".join(parts[:-1])
        totals[path] = totals.get(path, 0) + values ** 2
    if not totals:
        raise sim.SimulationError("no per-device noise vectors")
    return totals


def group_of(path, groups):
    found = [name for name, patterns in groups.items()
             if any(re.fullmatch(pattern + r"(\..*)?", path) for pattern in patterns)]
    if len(found) != 1:
        raise ValueError(f"device {path} falls in {len(found)} noise groups")
    return found[0]


def grouped_density(columns, groups):
    """Output density by device group; devices must fall in exactly one group and sum to the total."""
    grouped = {}
    for path, power in device_totals(columns).items():
        name = group_of(path, groups)
        grouped[name] = grouped.get(name, 0) + power
    total = columns["onoise_spectrum"] ** 2
    if numpy.max(numpy.abs(sum(grouped.values()) / total - 1)) > 0.01:
        raise sim.SimulationError("device noise does not add up to the output noise")
    return grouped


def chain_noise(context, band, vctrl, vtop, frequency, tag):
    """Tail current noise of bias and vco_dac into vtop held at its mean, by group, and the tail current."""
    ports, _ = subckt(Path(context.netlist).read_text(), "vco_dac")
    nets = {f"b{bit}": f"b{bit}" for bit in range(5)}
    nets.update(vctrl="vctrl", ibias="ibias_vco", pd="pd", filt_byp="filt_byp", itail="tail", vdd="vdd", vss="0")
    lines = [f"* current chain noise {tag}", f".include {context.header}", f".include {context.netlist}",
             "vdd vdd 0 {vdd}", "vpd pd 0 0", "vfilt filt_byp 0 0", f"vctrl vctrl 0 {vctrl}"]
    lines += [f"vb{bit} b{bit} 0 {context.vdd if band >> bit & 1 else 0}" for bit in range(5)]
    lines += [place(context, "bias", "xbias", BIAS_NETS), f"xdac {connect(ports, nets, 'vco_dac')} vco_dac",
              f"vh_tail tail 0 dc {vtop:.6f}",
              "h_tail sense 0 vh_tail 1", "vload vload 0 {vdd}",
              "xcp ibias_cp ibias_cp vload vload sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 "
              "nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1",
              "xwinc ibias_winc ibias_winc vload vload sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 "
              "ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1",
              "cw_ibias_vco ibias_vco 0 31f", "cw_vctrl vctrl 0 31f", "cw_vmid vmid 0 24f", "cw_vwl vwl 0 25f",
              "cw_vwh vwh 0 25f", "vin vin 0 dc 0 ac 1", "rin vin 0 1k",
              ".control", "set wr_singlescale", "set wr_vecnames", "op", "print i(vh_tail)",
              f"noise v(sense) vin {CHAIN_SWEEP} 1", "setplot noise1", f"wrdata {tag}_low.txt all", "destroy all",
              f"noise v(sense) vin lin {HARMONICS} {frequency:.6e} {HARMONICS * frequency:.6e} 1", "setplot noise1",
              f"wrdata {tag}_harmonics.txt all", ".endc", ".end"]
    log = sim.run("\n".join(lines) + "\n", context.folder, tag)
    found = re.search(r"^i\(vh_tail\)\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise sim.SimulationError(f"{tag}: no tail current in the log")
    low = read_all(context.folder / f"{tag}_low.txt")
    harmonics = read_all(context.folder / f"{tag}_harmonics.txt")
    return {"current": float(found.group(1)), "frequency": low["frequency"],
            "low": grouped_density(low, CHAIN_GROUPS_ALL), "harmonics": grouped_density(harmonics, CHAIN_GROUPS_ALL)}


CHAIN_GROUPS_ALL = dict(CHAIN_GROUPS, bench=(r"x(cp|winc)",))


# phase noise by source

def dbc(phase):
    return phase_noise.ssb_dbc(phase)


def oscillator_noise(context, band, vctrl, frequency, ideal_tail=None, tag=None, kicks_per_node=KICKS_PER_NODE):
    """Phase noise of the oscillator at one band and vctrl, by source, as estimates from ISF and .noise.

    Returns figures (dBc/Hz at 1 MHz, tail current and its noise, df/dI) and `sources`, one dict per
    source with name, path, frequency_hz, psd (dBc/Hz), unit and carrier_hz for the loop model.
    """
    tag = tag or f"band{band}" + ("_ideal" if ideal_tail else "")
    devices = ring_devices(Path(context.netlist).read_text(), vco_text(False))
    time, waves, kicks, tail_start, stop = isf_run(context, band, vctrl, frequency, ideal_tail, f"isf_{tag}",
                                                   per_node=kicks_per_node)
    isf = analyse_isf(time, waves, kicks, tail_start, stop, 1 / frequency)
    noise = ring_noise(context, band, vctrl, isf["bias"], devices, ideal_tail, f"ringnoise_{tag}")
    carrier = isf["frequency"]
    offsets = numpy.append(OFFSETS, SPOT)
    white, flicker = ring_rates(isf["isf"], devices, noise, offsets)
    ring = phase_noise.phase_psd(white + flicker, offsets)
    figures = {"band": band, "vctrl_v": vctrl, "frequency_mhz": carrier / 1e6,
               "ring_dbc": float(dbc(ring[-1])),
               "ring_white_dbc": float(dbc(phase_noise.phase_psd(white, SPOT))),
               "ring_flicker_dbc": float(dbc(phase_noise.phase_psd(flicker[-1], SPOT))),
               "isf_linearity_pct": 100 * isf["linearity"], "isf_fit_residual_fs": isf["residual"] * 1e15,
               "df_di_mhz_per_ma": isf["df_di"] / 1e9,
               "df_di_isf_mhz_per_ma": float(numpy.mean(isf["isf"]["vtop"])) / (2 * math.pi) / 1e9,
               "ring_node_other_pct": 100 * float(numpy.sum(noise["other"]) /
                                                 (numpy.sum(noise["other"]) + numpy.sum(noise["white"])))}
    sources = {"ring": ring}
    if not ideal_tail:
        chain = chain_noise(context, band, vctrl, isf["vtop_mean"], carrier, f"chain_{tag}")
        harmonics = phase_noise.isf_harmonics(isf["isf"]["vtop"], HARMONICS)
        harmonics[0] = 0
        figures["tail_current_ma"] = chain["current"] * 1e3
        tail_total = 0
        for name in CHAIN_GROUPS:
            low = at_offsets(chain["frequency"], chain["low"][name], offsets)
            folded = phase_noise.stationary_rate(harmonics, 0.0, chain["harmonics"][name])
            sources[name] = (phase_noise.fm_phase_psd(isf["df_di"], low, offsets)
                             + phase_noise.phase_psd(folded, offsets))
            figures[f"tail_noise_{name}_pa"] = math.sqrt(low[-1]) * 1e12
            figures[f"{name}_dbc"] = float(dbc(sources[name][-1]))
            figures[f"{name}_folded_dbc"] = float(dbc(phase_noise.phase_psd(folded, SPOT))) if folded > 0 else -math.inf
            tail_total += low[-1]
        figures["tail_noise_pa"] = math.sqrt(tail_total) * 1e12
        bench = at_offsets(chain["frequency"], chain["low"]["bench"], [SPOT])[0]
        figures["tail_noise_bench_pa"] = math.sqrt(bench) * 1e12
    total = sum(sources.values())
    figures["total_dbc"] = float(dbc(total[-1]))
    figures["total_dbc_at_1ghz"] = figures["total_dbc"] + 20 * math.log10(1e9 / carrier)
    listed = [{"name": f"oscillator_{name}", "path": "oscillator", "frequency_hz": OFFSETS.tolist(),
               "psd": dbc(psd[:-1]).tolist(), "unit": "dBc/Hz", "carrier_hz": carrier} for name, psd in sources.items()]
    return {"figures": figures, "sources": listed,
            "isf": {node: values.tolist() for node, values in isf["isf"].items()},
            "grid": isf["grid"].tolist(), "total_dbc": dbc(total[:-1]).tolist()}


# other loop sources

EDGE_SWEEP = "dec 1 1e3 1e9"
REFERENCE_FLOOR_DBC = -150.0
ICP_CODE = (1, 0)
PFD_LAG = 1e-9
EDGE_PATHS = {
    "refbuf": ("xref.s", "ref_clk"),
    "divider": ("xdiv.xcell1.ym", "xdiv.xcell1.m", "xdiv.xcell1.mb", "fb_clk"),
    "pfd_up": ("xpfd.set_up", "xpfd.qu", "xpfd.up_m", "up"),
    "pfd_dn": ("xpfd.set_dn", "xpfd.qd", "xpfd.dn_m", "dn"),
    "qdiv": ("xqdiv.xb", "i"),
    "obuf": ("xoi.mid", "clk_i"),
}


def place(context, cell, name, nets):
    ports, _ = subckt(Path(context.netlist).read_text(), cell)
    return f"{name} {connect(ports, nets, cell)} {cell}"


def clock_driver(name, node, frequency, delay, inverted=False):
    """A 100 ps pulse through 50 ohm and two kit inverters into node; the pulse is the stimulus line."""
    period = 1 / frequency
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    stimulus = f"v{name} {name}_gen 0 pulse({low} {high} {delay:.6e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})"
    circuit = [f"r{name} {name}_gen {name}_src 50",
               f"x{name}1 {name}_src 0 0 vdd vdd {name}_mid sky130_fd_sc_hd__inv_2",
               f"x{name}2 {name}_mid 0 0 vdd vdd {node} sky130_fd_sc_hd__inv_4"]
    return stimulus, circuit


def flicker_density(columns):
    """Summed flicker part of every device's output density, V^2/Hz."""
    parts = [values ** 2 for name, values in columns.items()
             if name.startswith("onoise") and re.search(r"[._]1overf$", name)]
    if not parts:
        raise sim.SimulationError("no flicker vectors in the noise output")
    return sum(parts)


def driven_nodes(lines):
    return {line.split()[1].lower() for line in lines if line[:1].lower() == "v" and len(line.split()) > 2}


def holdable(names, driven):
    """Circuit nodes of a transient's vectors, leaving out branch currents, device-internal nodes and sources."""
    return [name for name in names if name != "time" and "#branch" not in name and name not in driven
            and ("." not in name or name.startswith("x"))]


def path_crossings(time, columns, path, edge, after, vdd, window):
    """The output crossing on edge after `after`, and each earlier stage's last crossing before the next."""
    found = measure.crossings(time, columns[path[-1]], vdd / 2, edge)
    found = found[found > after]
    if found.size == 0:
        raise ValueError(f"no {edge} edge on {path[-1]} after {after:.3e} s")
    chosen = [(path[-1], float(found[0]))]
    for node in reversed(path[:-1]):
        if node not in columns:
            raise ValueError(f"node {node} is not in the run")
        both = numpy.concatenate([measure.crossings(time, columns[node], vdd / 2, way) for way in ("rise", "fall")])
        before = both[(both < chosen[0][1]) & (both > chosen[0][1] - window)]
        if before.size == 0:
            raise ValueError(f"{node} does not switch within {window:.1e} s before {chosen[0][0]}")
        chosen.insert(0, (node, float(before.max())))
    return chosen


def edge_noise(context, tag, stimulus, circuit, paths, stop, step, settle, window, levels=(), cold=False):
    """Edge jitter of each named path (node list, output edge) from held-node .noise at each stage's crossing.

    Returns per path the white variance per edge (s^2), the flicker timing PSD on OFFSETS (s^2/Hz)
    and the stages with their noise current, charging current, window and capacitance. A cold
    transient starts from zero node voltages instead of an operating point.
    """
    includes = [f".include {context.header}", f".include {context.netlist}"] + [f".include {LEVELS / level}"
                                                                                  for level in levels]

    # node names from one time step, so the transient keeps node voltages only
    lines = [f"* {tag} nodes", *includes, *circuit, *stimulus, ".control", "set wr_vecnames",
             "tran 1e-12 1e-12 0 1e-12 uic", f"wrdata {tag}_nodes.txt all", ".endc", ".end"]
    sim.run("\n".join(lines) + "\n", context.folder, f"{tag}_nodes")
    with open(context.folder / f"{tag}_nodes.txt") as handle:
        names = handle.readline().split()
    nodes = holdable(names, driven_nodes(circuit) | {"0"})
    missing = [node for path, _ in paths.values() for node in path if node not in nodes]
    if missing:
        raise ValueError(f"{tag}: path nodes not in the circuit: {', '.join(missing)}")

    lines = [f"* {tag} transient", *includes, *circuit, *stimulus, ".option method=trap", ".control",
             "set wr_singlescale", "set wr_vecnames", "save " + " ".join(nodes),
             f"tran {step:.4e} {stop:.4e} 0 {step:.4e}{' uic' if cold else ''}",
             f"wrdata {tag}.txt {' '.join(nodes)}", ".endc", ".end"]
    sim.run("\n".join(lines) + "\n", context.folder, tag)
    time, columns = read_columns(context.folder / f"{tag}.txt", nodes)
    columns["time"] = time
    chosen = {name: path_crossings(time, columns, path, edge, settle, context.vdd, window)
              for name, (path, edge) in paths.items()}

    # one held snapshot per stage
    snapshots = [(name, node, moment) for name, stages in chosen.items() for node, moment in stages]
    index = {node: number for number, node in enumerate(nodes)}
    lines = [f"* {tag} noise", *includes, *circuit, "vin vin 0 dc 0 ac 1", "rin vin 0 1k"]
    lines += [f"vh{number} {node} 0 dc 0" for number, node in enumerate(nodes)]
    lines += [f"hs{number} sense{number} 0 vh{index[node]} 1" for number, (_, node, _) in enumerate(snapshots)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for number, (_, node, moment) in enumerate(snapshots):
        lines += [f"alter vh{count} dc={numpy.interp(moment, time, columns[name]):.6f}"
                  for count, name in enumerate(nodes)]
        lines += ["op", f"print i(vh{index[node]})", f"noise v(sense{number}) vin {EDGE_SWEEP} 1", "setplot noise1",
                  f"wrdata {tag}_{number}.txt all", "destroy all"]
    lines += [".endc", ".end"]
    log = sim.run("\n".join(lines) + "\n", context.folder, f"{tag}_noise")
    currents = re.findall(r"^i\(vh(\d+)\)\s*=\s*(\S+)", log, re.MULTILINE)
    if len(currents) != len(snapshots):
        raise sim.SimulationError(f"{tag}: {len(currents)} stage currents for {len(snapshots)} stages")

    results = {name: {"variance": 0.0, "flicker": numpy.zeros(len(OFFSETS)), "stages": []} for name in paths}
    for number, (name, node, moment) in enumerate(snapshots):
        noise = read_all(context.folder / f"{tag}_{number}.txt")
        total = noise["onoise_spectrum"] ** 2
        slow = flicker_density(noise)
        white = max(total[-1] - slow[-1], 0.0)
        current = float(currents[number][1])
        wave = columns[node]
        slew = abs(numpy.interp(moment + 1e-12, time, wave) - numpy.interp(moment - 1e-12, time, wave)) / 2e-12
        settled = time > settle
        swing = float(wave[settled].max() - wave[settled].min())
        duration = swing / slew
        results[name]["variance"] += phase_noise.edge_variance(white, duration, current)
        results[name]["flicker"] += phase_noise.edge_delay_psd(at_offsets(noise["frequency"], slow), duration, current)
        sigma = math.sqrt(phase_noise.edge_variance(white, duration, current))
        results[name]["stages"].append({"node": node, "noise_pa": math.sqrt(white) * 1e12, "current_ua": current * 1e6,
                                        "window_ps": duration * 1e12, "cap_ff": abs(current) / slew * 1e15,
                                        "sigma_fs": sigma * 1e15})
    return results, columns


def timing_source(name, path, variance, flicker, rate, carrier):
    """A timing-noise source for the loop model: white edges at the rate plus the flicker part."""
    density = phase_noise.sampled_timing_psd(variance, rate) + flicker
    return {"name": name, "path": path, "frequency_hz": OFFSETS.tolist(), "psd": density.tolist(), "unit": "s^2/Hz",
            "carrier_hz": carrier}


def pfd_edges(context, vctrl):
    """refbuf and PFD edge jitter and the PFD reset pulse, with fb_clk lagging so the two paths part."""
    ref_stimulus = f"vref ref_gen 0 pulse(0 {{vdd}} 2n 1n 1n {0.5 / F_REF - 1e-9:.6e} {1 / F_REF:.6e})"
    fb_stimulus, fb_circuit = clock_driver("fb", "fb_clk", F_REF, 2e-9 + 0.6e-9 + PFD_LAG)

    # The operating point can leave either PFD flop set, and then the first reference edge gives no
    # rise on up. pfd_rst holds both clear until 1 ns, as the logic does until the pump starts.
    reset_stimulus = "vrst rst_gen 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)"
    reset_circuit = ["rrst rst_gen rst_src 50", "xrst rst_src 0 0 vdd vdd pfd_rst sky130_fd_sc_hd__buf_2",
                     "cw_pfd_rst pfd_rst 0 16f"]
    bias_nets = dict(BIAS_NETS, pd="0")
    pump_nets = dict(up="up", upb="upb", dn="dn", dnb="dnb", cp_en="vdd", icp0="vdd" if ICP_CODE[0] else "0",
                     icp1="vdd" if ICP_CODE[1] else "0", ibias="ibias_cp", vctrl="vctrl", vdd="vdd", vss="0")
    circuit = ["vdd vdd 0 {vdd}", f"vctrl vctrl 0 {vctrl}", "rsource ref_gen ref_pin 50", "cpin ref_pin 0 1p",
               place(context, "refbuf", "xref", dict(ref_in="ref_pin", ref_clk="ref_clk", vdd="vdd", vss="0")),
               *fb_circuit, *reset_circuit,
               place(context, "pfd", "xpfd", dict(ref_clk="ref_clk", fb_clk="fb_clk", pfd_rst="pfd_rst", up="up",
                                                 upb="upb", dn="dn", dnb="dnb", vdd="vdd", vss="0")),
               place(context, "bias", "xbias", bias_nets), place(context, "cp", "xcp", pump_nets),
               "cw_ref_clk ref_clk 0 24f", "cw_fb_clk fb_clk 0 16f",
               "cw_up up 0 5.5f", "cw_upb upb 0 5.5f", "cw_dn dn 0 5.5f", "cw_dnb dnb 0 5.5f"]
    settle = 2e-9
    paths = {name: (EDGE_PATHS[name], "rise") for name in ("refbuf", "pfd_up", "pfd_dn")}
    stimulus = [ref_stimulus, fb_stimulus, reset_stimulus]
    results, columns = edge_noise(context, "edges_pfd", stimulus, circuit, paths, settle + 7e-9, 5e-12, settle, 2e-9)
    return results, reset_pulse(columns["time"], columns["up"], columns["dn"], context.vdd / 2, settle)


def reset_pulse(time, up, dn, level, after):
    """Width of the PFD's reset pulse with fb_clk lagging: dn rising after `after` to the first fall of
    up or dn. up must have risen before dn, as the lag makes it."""
    crossings = {(name, edge): measure.crossings(time, wave, level, edge)
                 for name, wave in (("up", up), ("dn", dn)) for edge in ("rise", "fall")}
    rises = crossings[("dn", "rise")][crossings[("dn", "rise")] > after]
    if rises.size == 0:
        raise ValueError("no rise on dn after the fb_clk edge")
    start = rises[0]
    falls = [crossings[(name, "fall")][crossings[(name, "fall")] > start] for name in ("up", "dn")]
    if min(fall.size for fall in falls) == 0:
        raise ValueError("up or dn never falls after the fb_clk edge")
    end = min(fall[0] for fall in falls)
    up_high = crossings[("up", "rise")][(crossings[("up", "rise")] < start) & (crossings[("up", "rise")] > after)]
    if up_high.size == 0 or not 0 < end - start < 2e-9:
        raise ValueError("no PFD reset pulse after the fb_clk edge")
    return end - start


def divider_edges(context, n, frequency):
    """Edge jitter of the divider's output path, ckd at the ring frequency, the PFD as its load."""
    code, ext = divider_code(n)
    ck_stimulus, ck_circuit = clock_driver("ck", "ckd", frequency, 0.2e-9)
    circuit = ["vdd vdd 0 {vdd}", *ck_circuit, "cw_ckd ckd 0 10f",
               f"xdiv ckd {' '.join('vdd' if bit else '0' for bit in [*code, ext])} fb_clk vdd 0 divider",
               place(context, "pfd", "xload", dict(ref_clk="0", fb_clk="fb_clk", pfd_rst="0", up="up", upb="upb",
                                                  dn="dn", dnb="dnb", vdd="vdd", vss="0")),
               "cw_fb_clk fb_clk 0 16f", "cw_up up 0 5.5f", "cw_upb upb 0 5.5f", "cw_dn dn 0 5.5f", "cw_dnb dnb 0 5.5f"]

    # The divider's operating point took over 100 s of CPU at ff_cold, so the run starts cold. The
    # count may be irregular for the first output periods, but the path from a ckd edge to fb_clk
    # is the same on every edge, so the first whole one after a few cycles serves.
    settle = 8 / frequency
    results, _ = edge_noise(context, f"edges_div{n}", [ck_stimulus], circuit,
                            {"divider": (EDGE_PATHS["divider"], "rise")}, settle + (n + 4) / frequency,
                            1 / (100 * frequency), settle, 2e-9, levels=("divider.spice",), cold=True)
    return results["divider"]


def divider_code(n):
    """N = 8 + P[2:0] with ext high for 13 to 15, N = 16 + P[3:0] with ext low for 16 to 20."""
    if 13 <= n <= 15:
        return [((n - 8) >> bit) & 1 for bit in range(4)], 1
    if 16 <= n <= 20:
        return [((n - 16) >> bit) & 1 for bit in range(4)], 0
    raise ValueError(f"N = {n} is outside 13 to 20")


def output_edges(context, frequency):
    """qdiv and obuf edge jitter at I, ck and ckb at the ring frequency, four obuf into 200 fF."""
    ck_stimulus, ck_circuit = clock_driver("ck", "ck", frequency, 0.1e-9)
    ckb_stimulus, ckb_circuit = clock_driver("ckb", "ckb", frequency, 0.1e-9, inverted=True)
    # a first state, so the balanced latch never starts at its metastable point
    stimulus = [ck_stimulus, ckb_stimulus, ".ic v(xqdiv.x)=0 v(xqdiv.xb)={vdd}"]
    circuit = ["vdd vdd 0 {vdd}", *ck_circuit, *ckb_circuit, "cw_ck ck 0 8.5f", "cw_ckb ckb 0 8.5f",
               place(context, "qdiv", "xqdiv", dict(ck="ck", ckb="ckb", pd="0", i="i", ib="ib", q="q", qb="qb",
                                                   vdd="vdd", vss="0"))]
    for output in ("i", "ib", "q", "qb"):
        nets = {"in": output, "out": f"clk_{output}", "vdd": "vdd", "vss": "0"}
        circuit += [f"cw_{output} {output} 0 7f", place(context, "obuf", f"xo{output}", nets),
                    f"cload_{output} clk_{output} 0 200f"]
    settle = 4 / frequency
    paths = {name: (EDGE_PATHS[name], "rise") for name in ("qdiv", "obuf")}
    results, _ = edge_noise(context, f"output_{frequency / 1e6:.0f}", stimulus, circuit, paths,
                            settle + 3 / frequency, 1 / (200 * frequency), settle, 2 / frequency)
    return results


def pump_noise(context, vctrl, pulse):
    """Time-averaged current noise of the pump into vctrl in lock: on only for the reset pulse."""
    bias_nets = dict(BIAS_NETS, pd="0")
    pump_nets = dict(up="vdd", upb="0", dn="vdd", dnb="0", cp_en="vdd", icp0="vdd" if ICP_CODE[0] else "0",
                     icp1="vdd" if ICP_CODE[1] else "0", ibias="ibias_cp", vctrl="held", vdd="vdd", vss="0")
    lines = ["* pump noise, up and dn on", f".include {context.header}", f".include {context.netlist}",
             "vdd vdd 0 {vdd}", place(context, "bias", "xbias", bias_nets), place(context, "cp", "xcp", pump_nets),
             f"vh held 0 dc {vctrl}", "hs sense 0 vh 1", "vload vload 0 {vdd}",
             "xvco_load ibias_vco ibias_vco vload vload sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 "
             "ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1",
             "xwinc ibias_winc ibias_winc vload vload sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 "
             "ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1",
             "vin vin 0 dc 0 ac 1", "rin vin 0 1k", ".control", "set wr_singlescale", "set wr_vecnames",
             f"noise v(sense) vin {CHAIN_SWEEP} 1", "setplot noise1", "wrdata pump_noise.txt all", ".endc", ".end"]
    sim.run("\n".join(lines) + "\n", context.folder, "pump_noise")
    noise = read_all(context.folder / "pump_noise.txt")
    total = noise["onoise_spectrum"] ** 2
    slow = flicker_density(noise)
    duty = pulse * F_REF
    white = max(total[-1] - slow[-1], 0.0)
    density = duty * white + duty ** 2 * at_offsets(noise["frequency"], slow)
    return {"name": "pump", "path": "pump", "frequency_hz": OFFSETS.tolist(), "psd": density.tolist(),
            "unit": "A^2/Hz", "carrier_hz": None}, math.sqrt(at_offsets(noise["frequency"], total, [SPOT])[0])


def resistor_noise(context, vctrl):
    """Noise voltage in series with the filter resistor: both ends held, 10 mV apart for its value."""
    lf_nets = dict(vctrl="held", vmid="vmid", preset="0", vdd="vdd", vss="0")
    lines = ["* filter resistor noise", f".include {context.header}", f".include {context.netlist}",
             "vdd vdd 0 {vdd}", "vmid vmid 0 0.9", place(context, "lf", "xlf", lf_nets),
             f"vh held 0 dc {vctrl}", f"vh_plate xlf.c1top 0 dc {vctrl + 0.01}", "hs sense 0 vh 1",
             "vin vin 0 dc 0 ac 1", "rin vin 0 1k", ".control", "set wr_singlescale", "set wr_vecnames", "op",
             "print i(vh)", f"noise v(sense) vin {CHAIN_SWEEP} 1", "setplot noise1", "wrdata lf_noise.txt all",
             ".endc", ".end"]
    log = sim.run("\n".join(lines) + "\n", context.folder, "lf_noise")
    found = re.search(r"^i\(vh\)\s*=\s*(\S+)", log, re.MULTILINE)
    if not found or float(found.group(1)) == 0:
        raise sim.SimulationError("no current through the filter resistor")
    resistance = abs(0.01 / float(found.group(1)))
    noise = read_all(context.folder / "lf_noise.txt")
    current = sum(power for path, power in device_totals(noise).items() if re.fullmatch(r"xlf\.xr1(\..*)?", path))
    density = at_offsets(noise["frequency"], current * resistance ** 2)
    kelvin = context.temp + 273.15
    source = {"name": "resistor", "path": "resistor", "frequency_hz": OFFSETS.tolist(), "psd": density.tolist(),
              "unit": "V^2/Hz", "carrier_hz": None}
    spot = int(numpy.argmin(abs(OFFSETS - SPOT)))
    return source, resistance, float(density[spot] / (4 * 1.380649e-23 * kelvin * resistance))


def loop_sources(context, n, frequency, vctrl):
    """Every noise source of the loop other than the oscillator, measured at N's ring frequency and vctrl."""
    edges, pulse = pfd_edges(context, vctrl)
    edges["divider"] = divider_edges(context, n, frequency)
    edges.update(output_edges(context, frequency))
    pump, pump_on = pump_noise(context, vctrl, pulse)
    resistor, resistance, thermal_ratio = resistor_noise(context, vctrl)
    edges["pfd"] = {"variance": edges["pfd_up"]["variance"] + edges["pfd_dn"]["variance"],
                    "flicker": edges["pfd_up"]["flicker"] + edges["pfd_dn"]["flicker"],
                    "stages": edges["pfd_up"]["stages"] + edges["pfd_dn"]["stages"]}
    blocks = {name: {"variance": edges[name]["variance"], "flicker": edges[name]["flicker"].tolist()}
              for name in ("refbuf", "divider", "pfd", "qdiv", "obuf")}
    spot = int(numpy.argmin(abs(OFFSETS - SPOT)))
    figures = {"pfd_reset_ps": pulse * 1e12, "pump_on_noise_pa": pump_on * 1e12,
               "pump_noise_pa": math.sqrt(pump["psd"][spot]) * 1e12, "filter_r_kohm": resistance / 1e3,
               "filter_r_noise_nv": math.sqrt(resistor["psd"][spot]) * 1e9, "filter_r_over_4ktr": thermal_ratio}
    for name, block in blocks.items():
        figures[f"{name}_sigma_fs"] = math.sqrt(block["variance"]) * 1e15
        figures[f"{name}_flicker_fs_per_rthz"] = math.sqrt(block["flicker"][spot]) * 1e15
    measured = {"figures": figures, "blocks": blocks, "pump": pump, "resistor": resistor,
                "stages": {name: edges[name]["stages"] for name in blocks}}
    measured["sources"] = loop_source_list(measured, frequency)
    return measured


def loop_source_list(measured, frequency):
    """The loop model's sources; the output path's edges come at half the ring frequency."""
    blocks = measured["blocks"]
    reference = {"name": "reference", "path": "input", "frequency_hz": OFFSETS.tolist(),
                 "psd": [REFERENCE_FLOOR_DBC] * len(OFFSETS), "unit": "dBc/Hz", "carrier_hz": F_REF}
    sources = [reference]
    for name in ("refbuf", "divider", "pfd"):
        sources.append(timing_source(name, "input", blocks[name]["variance"], numpy.array(blocks[name]["flicker"]),
                                     F_REF, F_REF))
    sources += [measured["pump"], measured["resistor"]]
    for name in ("qdiv", "obuf"):
        sources.append(timing_source(name, "output", blocks[name]["variance"], numpy.array(blocks[name]["flicker"]),
                                     frequency / 2, frequency / 2))
    return sources


# standalone run

DESCRIPTION = """\
Every figure is an estimate: ngspice has no periodic noise analysis and its devices are silent in
transient, so phase noise and jitter come from simulated sensitivities and device noise.
The ring's ISF comes from 24 charge kicks of 4 fC on each of p1, p3 and vtop in one transient at
200 steps a cycle, with bias and vco_dac attached. n1, p2 and n2 take p1's ISF and n3 takes p3's,
moved by their own crossing offsets; the isf_symmetry lines check that by kicking every node.
The ring devices' noise comes from .noise at 32 bias points of one cycle, with the ring nodes and
vtop held at their instantaneous voltages. Each device sees the difference of its drain and source
ISFs: white noise through the mean square, flicker through the mean.
The tail current's noise comes from .noise of bias and vco_dac into vtop held at its mean. It
reaches the phase as frequency modulation through the measured df/dI, plus the part folded down
from the harmonics of the vtop ISF (the *_folded_dbc lines).
The varactor bank's and vcobuf's own noise into the ring nodes is left out; ring_node_other_pct
gives its share of the white noise current into those nodes.
Edge jitter (refbuf, divider, PFD, qdiv, obuf) is each stage's white noise current at its
switching point, integrated over its edge and divided by the current charging the node. The
divider and the output path are measured at the ring frequency for N = 20 only. The reference is
taken at the plan's floor of -150 dBc/Hz, and the pump's noise is its on-state noise weighted by
the duty of the PFD reset pulse.
The n20_ideal_tail lines are the same estimate for the ring alone, fed by an ideal DC current equal
to the chain's tail current.
Names: nN_ lines are at the lock point for N. *_dbc is L(1 MHz) in dBc/Hz at the carrier and
*_at_1ghz the same referred to 1 GHz. tail_noise_*_pa is in pA/rtHz at 1 MHz. loop_ lines are the
loop's other sources at the N = 20 point. cpu_s is CPU seconds, ngspice included."""

def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(results["oscillator"]), figsize=(11, 4.2), sharey=True)
    for axis, (n, result) in zip(numpy.atleast_1d(axes), sorted(results["oscillator"].items())):
        for source in result["sources"]:
            axis.semilogx(source["frequency_hz"], source["psd"], label=source["name"].replace("oscillator_", ""))
        axis.semilogx(OFFSETS, result["total_dbc"], "k", linewidth=2, label="total")
        if n == 20 and "ideal_tail" in results:
            ideal = results["ideal_tail"]["sources"][0]
            axis.semilogx(ideal["frequency_hz"], ideal["psd"], "k:", label="ring on an ideal tail")
        figures = result["figures"]
        axis.set_title(f"N = {n}, band {figures['band']}, {figures['frequency_mhz']:.0f} MHz, "
                       f"vctrl {figures['vctrl_v']:.2f} V", fontsize=9)
        axis.set_xlabel("offset (Hz)")
        axis.set_ylim(-170, -20)
        axis.grid(True, which="both", alpha=0.3)
    numpy.atleast_1d(axes)[0].set_ylabel("L(f) (dBc/Hz)")
    numpy.atleast_1d(axes)[-1].legend(fontsize=8)
    figure.suptitle(f"Oscillator phase noise by source, {results['corner']}: estimate from ISF and .noise, schematic",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=120)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ideal-tail", action="store_true", help="also the ring alone on an ideal tail at N = 20")
    parser.add_argument("--plot", type=Path, help="write the PSD by source to this PNG")
    parser.add_argument("--symmetry", action="store_true", help="also kick every ring node once at N = 20")
    parser.add_argument("--describe", action="store_true", help="print how the figures are made, and stop")
    arguments = parser.parse_args()
    if arguments.describe:
        print("\n".join(f"# {line}" for line in DESCRIPTION.splitlines()))
        return
    context = Context(sim.work_folder("oscnoise"))
    results = {"corner": sim.corner_name(), "oscillator": {}}
    started = cpu_seconds()
    points = lock_points(context, sorted(TARGETS))
    print(f"lock_search_cpu_s = {cpu_seconds() - started:.0f}", flush=True)

    for n, (band, vctrl, frequency) in points.items():
        started = cpu_seconds()
        result = oscillator_noise(context, band, vctrl, frequency, tag=f"n{n}")
        result["figures"]["cpu_s"] = cpu_seconds() - started
        results["oscillator"][n] = result
        for name, value in result["figures"].items():
            print(f"n{n}_{name} = {value:.6g}", flush=True)

    started = cpu_seconds()
    band, vctrl, frequency = points[max(points)]
    loop = loop_sources(context, max(points), frequency, vctrl)
    loop["figures"]["cpu_s"] = cpu_seconds() - started
    results["loop"] = {"figures": loop["figures"], "stages": loop["stages"],
                       "sources": {n: loop_source_list(loop, points[n][2]) for n in points}}
    for name, value in loop["figures"].items():
        print(f"loop_{name} = {value:.6g}", flush=True)

    if arguments.ideal_tail:
        n = max(points)
        band, vctrl, frequency = points[n]
        ideal = oscillator_noise(context, band, vctrl, frequency,
                                 ideal_tail=results["oscillator"][n]["figures"]["tail_current_ma"] / 1e3,
                                 tag=f"n{n}_ideal")
        results["ideal_tail"] = ideal
        for name, value in ideal["figures"].items():
            print(f"n{n}_ideal_tail_{name} = {value:.6g}", flush=True)

    if arguments.symmetry:
        n = max(points)
        gaps = symmetry_check(context, *points[n])
        results["symmetry"] = gaps
        for node, gap in gaps.items():
            print(f"n{n}_isf_symmetry_{node}_pct = {100 * gap:.3g}", flush=True)

    (context.folder / "results.json").write_text(json.dumps(results, indent=1))
    if arguments.plot:
        plot(results, arguments.plot)
    print(f"oscnoise_cpu_s = {cpu_seconds():.0f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, OSError) as failure:
        print(f"oscnoise failed: {failure}", file=sys.stderr)
        sys.exit(1)
