#!/usr/bin/env python3
"""Loop bench: block measurements and fit, the settling run, ten locked cycles on transistors, the model."""

import json
import math
import os
import resource
import sys
import time as clock
from pathlib import Path

# one thread per process, as in the model bench
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import numpy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockmeasure  # noqa: E402
import loopcheck  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402
import osc  # noqa: E402
import settling  # noqa: E402
import sim  # noqa: E402

N = 20
F_REF = 50e6
PERIOD = 1 / F_REF
STEP = 2e-9
WINDOW = 100e-12
LOCK_CYCLES = 20
MID_CODE = 24
ICP_CODE = 1
PLL = sim.ROOT / "spice/pll.spice"

# oscillator points, in the loop's own loads
ANCHOR_BANDS = (0, 16, 31)
TUNING_OFFSETS = (-0.2, -0.1, 0.1, 0.2)
STEP_CODES = (MID_CODE - 1, MID_CODE + 1)
SKIP_CYCLES = 4

# the anchors only place the band table, where 1e-3 will do
ANCHOR_CYCLES = 10

# The divider's reload disturbs one oscillator cycle in every N, so a count over anything but whole
# divider periods reads up to 3e-4 off.
COUNT_CYCLES = N
STEPS_PER_CYCLE = 50
ATTEMPTS = 3

# settling run
SETTLE_ORIGIN = 15e-9
SETTLE_RELEASE = 8e-9
SETTLE_BEFORE = 4
SETTLE_AFTER = 110
SETTLE_MAX_STEP = 50e-12

# transistor run: the feedback lags the reference by OFFSET when the pump starts
OFFSET = 0.5e-9
LOCKED_CYCLES = 10
# The divider's power-up edges can fall among the last three of the first probe (a 12 ns
# period at ss_hot), so a longer probe follows before the lock point is refused.
PROBES = (60e-9, 100e-9)
PROBE_FIRST = 2e-9
ENABLE_AFTER_FB = 5e-9
SAMPLE_GUARD = 3e-9
TRANSISTOR_STEP = 20e-12

# fields that a phase step does not use, left at the plan's values
NOMINAL_FIELDS = ("preset_tau_s", "band_step_slow_share", "fixed_filter_tau_s", "vwl_v", "vwh_v", "window_hysteresis_v")


class LoopBench(model_bench.Bench):
    """The model bench's corner and cells, with the pll level, CPU kept per run group."""

    f_ref = F_REF
    ref_rise = model_bench.REF_RISE

    def __init__(self, folder):
        super().__init__(folder)
        self.ports.update(blockmeasure.subckt_ports(model_bench.netlist_text(PLL)))
        self.cpu = {}
        self.group = "measurements"

    def includes(self, temperature=None):
        # ngspice keeps the first of two definitions, so the netlist's own gates come before the kit's
        lines = [f".include {self.header}", f".include {self.netlist}", self.gates]
        lines += [f".include {path}" for path in (*model_bench.LEVELS, PLL)]
        if temperature is not None and temperature != self.temperature:
            lines.append(f".temp {temperature:g}")
        return "\n".join(lines)

    def run(self, title, body, control, name, minutes=30):
        text = "\n".join([f"* loop bench, {title}", self.includes(), body, ".control", control, ".endc", ".end", ""])
        self.decks += 1
        began = children_cpu()
        try:
            return sim.run(text, self.folder, name, minutes=minutes)
        finally:
            self.cpu[self.group] = self.cpu.get(self.group, 0.0) + children_cpu() - began


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def code_ties(prefix_bits):
    return [model_bench.tie(net, level) for net, level in prefix_bits]


def divider_ties(n):
    pattern, ext = model_bench.divider_code(n)
    return [(f"p{bit}", level) for bit, level in enumerate(pattern)] + [("ext", ext)]


# oscillator in the loop's loads

class Point:
    def __init__(self, band, vctrl, code, guess, margin, cycles=COUNT_CYCLES):
        self.band, self.vctrl, self.code = band, vctrl, code
        self.guess, self.margin, self.cycles = guess, margin, cycles

    @property
    def units_on(self):
        """Merged bank: the static group, and the step unit on for a code one above it."""
        return (self.code - 1, True) if self.code == MID_CODE + 1 else (self.code, False)

    def times(self):
        stop = (SKIP_CYCLES + self.cycles + 1.5) / (self.guess * (1 - self.margin))
        step = 1 / (STEPS_PER_CYCLE * self.guess * (1 + self.margin))
        return stop, step


def oscillator_body(bench, units_on):
    """vco_loop on the bias block, loaded by the divider at N = 20, qdiv and four obuf into 200 fF."""
    x = bench.x
    lines = ["vsupply vdd 0 {vdd}", "vctrl vctrl 0 0.9", model_bench.bias_block(bench, ""),
             model_bench.pfet_diode("lc", "ibias_cp"), model_bench.pfet_diode("lw", "ibias_winc"),
             *[f"vb{bit} b{bit} 0 0" for bit in range(5)], "vbank_step bank_step 0 0",
             *code_ties([("pd", 0), ("filt_byp", 0), ("bank_on", 1), ("bank_off", 0)] + divider_ties(N)),
             x("vco", "vco_loop", f"units_on={units_on}", **{f"b{bit}": f"b{bit}" for bit in range(5)},
               vctrl="vctrl", ibias="ibias_vco", pd="pd", filt_byp="filt_byp", bank_on="bank_on",
               bank_step="bank_step", bank_off="bank_off", ck="ck", ckb="ckb", ckd="ckd", vdd="vdd", vss="0"),
             x("div", "divider", ckd="ckd", p0="p0", p1="p1", p2="p2", p3="p3", ext="ext", fb_clk="fb_clk",
               vdd="vdd", vss="0"),
             model_bench.pin_load("pfd_fb", "fb_clk"), model_bench.pin_load("count", "fb_clk"),
             x("qdiv", "qdiv", ck="ck", ckb="ckb", pd="pd", i="i", ib="ib", q="q", qb="qb", vdd="vdd", vss="0")]
    for net in ("i", "ib", "q", "qb"):
        lines += [x(f"o{net}", "obuf", **{"in": net}, out=f"clk_{net}", vdd="vdd", vss="0"),
                  f"cl_{net} clk_{net} 0 200f", f"cw_{net} {net} 0 7f"]
    lines += ["cw_ck ck 0 8.5f", "cw_ckb ckb 0 8.5f", "cw_ckd ckd 0 10f", "cw_fb_clk fb_clk 0 16f",
              "cw_ibias_vco ibias_vco 0 31f", "cw_vctrl vctrl 0 31f", "cw_vmid vmid 0 24f", "cw_vwl vwl 0 25f",
              "cw_vwh vwh 0 25f", ".ic v(xvco.p1)=0 v(xvco.n1)=0.8",
              # At ff_cold, band 12 and vctrl 1.14 V, gmin and source stepping both failed and the
              # transient operating point ran for over 15 minutes. A teraohm from every node lets the
              # first stepping converge and moves no current that the oscillator would notice.
              ".option method=trap rshunt=1e12"]
    return "\n".join(lines)


def oscillator_points(bench, points, tag):
    """Frequency at each point, one ngspice session per static bank group; short runs are retried longer."""
    def run_group(group, units_on, name):
        control = ["set wr_singlescale", "save v(ckd)"]
        for index, point in enumerate(group):
            stop, step = point.times()
            control += [f"alter vb{bit} dc={bench.vdd if point.band >> bit & 1 else 0}" for bit in range(5)]
            control += [f"alter vbank_step dc={bench.vdd if point.units_on[1] else 0}",
                        f"alter vctrl dc={point.vctrl:.6f}", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                        f"wrdata {name}_{index}.txt v(ckd)"]
        bench.run(f"oscillator points, {len(group)} at bank group {units_on}", oscillator_body(bench, units_on),
                  "\n".join(control), name)

    def read_point(name, index, point):
        data = sim.read_wrdata(bench.folder / f"{name}_{index}.txt", ["ckd"])
        frequency = loopcheck.clock_frequency(data["time"], data["ckd"], bench.vdd / 2, SKIP_CYCLES, point.cycles)
        return frequency, 1 / (frequency * numpy.max(numpy.diff(data["time"]))), frequency

    return osc.retry_points(points, tag, run_group, read_point,
                            lambda point: (point.band, round(point.vctrl, 6), point.code),
                            lambda point: f"oscillator, band {point.band} at {point.vctrl} V, code {point.code}")


def measure_oscillator(bench, vmid):
    """Anchors at vmid, the band nearest N f_ref at vmid, then vctrl and bank steps in that band."""
    target = N * F_REF
    anchors = oscillator_points(bench, [Point(band, vmid, MID_CODE, osc.typical_guess(band, 0.9), 0.3, ANCHOR_CYCLES)
                                        for band in ANCHOR_BANDS], "anchor")
    known = {(band, vmid): anchors[(band, round(vmid, 6), MID_CODE)] for band in ANCHOR_BANDS}
    estimate = {band: osc.interpolated_guess(known, band, vmid) for band in range(32)}
    guess = min(range(32), key=lambda band: abs(estimate[band] - target))
    near = [band for band in (guess - 1, guess, guess + 1) if 0 <= band <= 31]
    found = dict(anchors)

    def tuning(band):
        middle = found.get((band, round(vmid, 6), MID_CODE), estimate[band])
        points = [Point(band, vmid + offset, MID_CODE, middle * (1 + 0.15 * offset), 0.12) for offset in TUNING_OFFSETS]
        points += [Point(band, vmid, code, middle * (1.012 ** (MID_CODE - code)), 0.1) for code in STEP_CODES]
        return points

    # an anchor among them is measured again over whole divider periods
    first = [Point(band, vmid, MID_CODE, estimate[band], 0.1) for band in near]
    found.update(oscillator_points(bench, first + tuning(guess), "near"))
    measured = lambda code: found[(code, round(vmid, 6), MID_CODE)]
    band = min(near, key=lambda code: abs(measured(code) - target))

    # the interpolated guess missed: walk on while the nearest band is the outermost one measured
    for _ in range(ATTEMPTS):
        outward = band + (1 if measured(band) < target else -1)
        if not 0 <= outward <= 31 or (outward, round(vmid, 6), MID_CODE) in found:
            break
        found.update(oscillator_points(bench, [Point(outward, vmid, MID_CODE, estimate[outward], 0.1)], "walk"))
        if abs(measured(outward) - target) >= abs(measured(band) - target):
            break
        band = outward
    if band != guess:
        found.update(oscillator_points(bench, tuning(band), "band"))
    rows = [(bench.temperature, code, vctrl, bank, frequency) for (code, vctrl, bank), frequency in sorted(found.items())]
    return band, rows


# the corner's loop parameters

def measure_blocks(bench):
    """What the comparison needs, on transistors at the corner; returns the raw measurements."""
    raw = {"corner": sim.corner_name(), "vdd_v": bench.vdd, "temperature_c": bench.temperature}
    raw.update(model_bench.measure_delays(bench))
    raw.update(model_bench.measure_dc(bench))
    raw.update(model_bench.measure_trim(bench))
    band, rows = measure_oscillator(bench, raw["vmid_v"])
    raw["band"] = band
    raw["oscillator"] = [list(row) for row in rows]
    frequency, impedance = model_bench.measure_node(bench, band)
    raw["node"] = {"frequency_hz": frequency.tolist(), "impedance_re": impedance.real.tolist(),
                   "impedance_im": impedance.imag.tolist()}
    raw["pole"] = model_bench.measure_pole(bench, band)
    holds = model_bench.pump_schedule()
    run = model_bench.run_pump(bench, model_bench.feedback_lead(raw), holds)
    raw.update(model_bench.pump_results(*run, holds, bench.vdd / 2))
    raw.update(model_bench.window_results(*run, holds, bench.vdd / 2))
    return raw


def fit_parameters(raw):
    """LoopParameters for the corner from the model's own fits; returns them and the fields kept nominal."""
    from model import fits, parameters

    fields = {"corner": raw["corner"], "temperature_c": raw["temperature_c"], "vdd_v": raw["vdd_v"], "f_ref_hz": F_REF}
    tables = list(raw["pump"].values())
    fields.update(fits.fit_pump([table["vctrl_v"] for table in tables for _ in table["width_s"]],
                                [width for table in tables for width in table["width_s"]],
                                [charge for table in tables for charge in table["charge_c"]]))
    node = raw["node"]
    fields.update(fits.fit_vctrl_node(node["frequency_hz"],
                                      numpy.array(node["impedance_re"]) + 1j * numpy.array(node["impedance_im"])))
    columns = list(zip(*raw["oscillator"]))
    fields.update(fits.fit_oscillator(*columns, raw["vmid_v"], bank_mid=MID_CODE))
    pole = raw["pole"]
    found, misses = model_bench.pole_fields(pole["frequency_hz"],
                                            numpy.array(pole["transfer_re"]) + 1j * numpy.array(pole["transfer_im"]))
    fields.update(fits.vtoi_by_band([raw["band"]], [found]))
    fields.update(fits.fit_tuning_range(pole["vctrl_v"], pole["tail_a"], raw["vmid_v"], rails_v=(0.0, raw["vdd_v"])))
    for state in ("enabled", "disabled"):
        fields[f"leakage_{state}_a"] = fits.fit_leakage(raw["leakage"]["vctrl_v"], raw["leakage"][f"{state}_a"])
    fields.update({key: raw[key] for key in ("pfd_reset_s", "refbuf_delay_s", "divider_delay_s", "vmid_v", "icp_a",
                                             "icp_trim_ratio")})
    for flag in ("in", "out"):
        for side in ("lag", "lead"):
            fields[f"phwin_{flag}_{side}_s"] = raw[f"ph_{flag}_{side}_s"]

    plan = parameters.nominal_parameters()
    kept = sorted(name for name in parameters.to_dict(plan) if name not in fields and name != "notes")
    unexpected = set(kept) - set(NOMINAL_FIELDS) - {"bank_units", "bank_mid", "icp_trim_reset"}
    if unexpected:
        raise ValueError(f"no measurement gives {', '.join(sorted(unexpected))}")
    loop = plan.replace(**fields, notes={"source": f"loop bench, schematic, {raw['corner']}",
                                         "plan_values": ", ".join(kept)})
    return loop, kept, misses


def measured_lock_point(raw):
    """vctrl at N f_ref in the chosen band at mid-code, from the oscillator points alone."""
    points = sorted((row[2], row[4]) for row in raw["oscillator"] if row[1] == raw["band"] and row[3] == MID_CODE)
    if not points:
        raise ValueError(f"no oscillator points in band {raw['band']}")
    vctrl, frequency = zip(*points)
    return loopcheck.lock_point(vctrl, frequency, N * F_REF)


# settling run

def settling_run(bench, params, raw, band, vctrl):
    """Transistor blocks around the behavioural oscillator and divider, reference stepped STEP late.

    The oscillator's law runs through the measured points themselves, so a tuning fit that
    misses them shows as a gap between the model and this run.
    """
    law = settling.measured_law(raw["oscillator"], band, MID_CODE, params.tuning_low_v, params.tuning_high_v)
    feedback_path = raw["feedback_path_s"]
    pole_hz, delay_s, ratios, taus = params.vtoi_at(band)
    core = settling.core("osc_divider", law, N, F_REF, pole_hz, delay_s,
                         params.divider_delay_s - feedback_path, SETTLE_ORIGIN, bench.vdd,
                         doublets=list(zip(ratios, taus)))

    # reference edges reach ref_clk with the feedback's first edge, then step late
    first = SETTLE_ORIGIN + feedback_path - raw["reference_path_s"] - bench.ref_rise / 2
    cycles = SETTLE_BEFORE + SETTLE_AFTER
    edges = [first + index * PERIOD + (STEP if index >= SETTLE_BEFORE else 0.0) for index in range(cycles)]
    stop = edges[-1] + PERIOD / 2
    body, control = settling.settling_deck(bench, core, band, vctrl, edges, SETTLE_RELEASE, stop, SETTLE_MAX_STEP,
                                           model_bench.RING_DIODE, ICP_CODE)
    bench.run("settling run", body, control, "settle", minutes=60)
    names = ["ref_clk", "fb_clk", "vctrl", "up", "dn", "ph_in", "ph_out"]
    data = sim.read_wrdata(bench.folder / "settle.txt", names)
    level = bench.vdd / 2
    ref_edges = measure.crossings(data["time"], data["ref_clk"], level, "rise")
    fb_edges = measure.crossings(data["time"], data["fb_clk"], level, "rise")
    errors = loopcheck.cycle_errors(ref_edges, fb_edges, cycles)
    step_time = ref_edges[SETTLE_BEFORE]
    slips = measure.cycle_slips(ref_edges, fb_edges, after=ref_edges[-LOCK_CYCLES])
    return {"errors": errors, "ref_edges": ref_edges, "locked": measure.locked(errors, LOCK_CYCLES, WINDOW, slips=slips),
            "slips": slips, "run_slips": measure.cycle_slips(ref_edges, fb_edges),
            "settle_us": (measure.settle_time(ref_edges, errors, WINDOW, start=step_time) - step_time) * 1e6,
            "peak_ns": blockmeasure.worst(errors[SETTLE_BEFORE:]) * 1e9, "vctrl_end_v": float(data["vctrl"][-1])}


# transistor run

def pll_deck(bench, band, vctrl, ref_edges, enable, stop):
    """The whole pll_loop on transistors, pump off and PFD held clear until enable."""
    x = bench.x
    vdd = bench.vdd
    static = [("pd", 0), ("preset", 0), ("filt_byp", 0), ("icp0", ICP_CODE & 1), ("icp1", ICP_CODE >> 1),
              ("bank_on", 1), ("bank_step", 0), ("bank_off", 0)]
    static += [(f"b{bit}", band >> bit & 1) for bit in range(5)] + divider_ties(N)
    ports = {name: name for name in ("ref_in", "clk_i", "clk_ib", "clk_q", "clk_qb", "b0", "b1", "b2", "b3", "b4",
                                     "bank_on", "bank_step", "bank_off", "p0", "p1", "p2", "p3", "ext", "cp_en",
                                     "icp0", "icp1", "preset", "pd", "filt_byp", "pfd_rst", "vctrl", "ref_clk",
                                     "fb_clk", "win_lo", "win_hi", "ph_in", "ph_out", "vdd")}
    lines = ["vsupply vdd 0 {vdd}", "vlogic vlogic 0 {vdd}",
             f"vref ref_src 0 pwl({model_bench.clock_pwl(ref_edges, PERIOD / 2, bench.ref_rise, vdd)})",
             "rref ref_src ref_in 50", "cref ref_in 0 1p",
             settling.control_edge("cp_en", "cp_en", enable, True, vdd),
             settling.control_edge("pfd_rst", "pfd_rst", enable, False, vdd),
             *[settling.tie(net, level) for net, level in static],
             x("pll", "pll_loop", f"units_on={MID_CODE}", **ports, vss="0"),
             *[f"cl_{net} {net} 0 200f" for net in ("clk_i", "clk_ib", "clk_q", "clk_qb")],
             settling.logic_pin("logic_clock", "ref_clk"), settling.logic_pin("count", "fb_clk"),
             *[settling.logic_pin(f"sync_{net}", net) for net in ("win_lo", "win_hi", "ph_in", "ph_out")],
             # The ring starts from one stage held apart, as in the oscillator points. From its balanced
             # operating point instead, its start kicks the fixed share's filtered gate by 1.6 mV, which
             # then holds the oscillator 0.7% fast for tens of microseconds.
             f".ic v(vctrl)={vctrl:.6f} v(xpll.xlf.c1top)={vctrl:.6f} v(xpll.xvco.p1)=0 v(xpll.xvco.n1)=0.8",
             # as in the oscillator points: without it the operating point at ff_cold never converged
             ".options method=trap klu rshunt=1e12"]
    control = [f"tran {TRANSISTOR_STEP:.4e} {stop:.6e}",
               "wrdata pll.txt v(ref_clk) v(fb_clk) v(clk_i) i(vsupply) v(vctrl) v(xpll.ckd)"]
    return "\n".join(lines), "\n".join(control)


PLL_NAMES = ["ref_clk", "fb_clk", "clk_i", "supply", "vctrl", "ckd"]


def reference_edges(first, stop):
    count = int(math.floor((stop - first) / PERIOD)) + 1
    return [first + index * PERIOD for index in range(count)]


def transistor_run(bench, band, vctrl):
    """Ten reference cycles from lock with the feedback OFFSET behind the reference."""
    level = bench.vdd / 2

    # pump off: where the feedback edges fall, and the reference path's delay
    for probe in PROBES:
        body, control = pll_deck(bench, band, vctrl, reference_edges(PROBE_FIRST, probe), 2 * probe, probe)
        bench.run("alignment", body, control, "align", minutes=60)
        data = sim.read_wrdata(bench.folder / "pll.txt", PLL_NAMES)
        feedback = measure.crossings(data["time"], data["fb_clk"], level, "rise")
        reference = measure.crossings(data["time"], data["ref_clk"], level, "rise")
        if reference.size < 1:
            raise ValueError(f"alignment: {feedback.size} feedback and {reference.size} reference edges")

        # The divider's first edge comes 20 ckd periods after the ring starts, so at a slow corner
        # the third can fall just past the short probe; the longer one must then hold three.
        if feedback.size < 3:
            reason = f"{feedback.size} feedback and {reference.size} reference edges in {probe * 1e9:.0f} ns"
            continue
        periods = numpy.diff(feedback[-3:])
        if numpy.all(numpy.abs(periods * F_REF - 1) <= 0.01):
            break
        reason = f"feedback periods {periods * 1e9} ns at the lock point, not 20 ns"
    else:
        raise ValueError(f"alignment: {reason}")
    delay = reference[0] - PROBE_FIRST
    last = feedback[-1]
    first = (last - OFFSET - delay) % PERIOD
    enable = last + ENABLE_AFTER_FB
    expected = [last + index * PERIOD - OFFSET for index in range(1, LOCKED_CYCLES + 2)]
    stop = expected[-1] + SAMPLE_GUARD

    body, control = pll_deck(bench, band, vctrl, reference_edges(first, stop), enable, stop)
    bench.run("ten cycles from lock", body, control, "pll", minutes=60)
    data = sim.read_wrdata(bench.folder / "pll.txt", PLL_NAMES)
    time = data["time"]
    ref_edges = measure.crossings(time, data["ref_clk"], level, "rise")
    fb_edges = measure.crossings(time, data["fb_clk"], level, "rise")
    after = ref_edges[ref_edges > enable]
    if after.size < LOCKED_CYCLES + 1:
        raise ValueError(f"{after.size} reference edges after the pump starts, need {LOCKED_CYCLES + 1}")
    after = after[:LOCKED_CYCLES + 1]
    counts = loopcheck.edges_per_cycle(ref_edges, fb_edges, enable, LOCKED_CYCLES)
    running = fb_edges[(fb_edges > enable - PERIOD / 2) & (fb_edges < after[-1])]
    ratios = loopcheck.divide_ratios(running, measure.crossings(time, data["ckd"], level, "rise"))
    samples = loopcheck.samples_before(time, data["vctrl"], after, SAMPLE_GUARD - 1e-9)
    _, errors = measure.phase_errors(after[:-1], fb_edges)
    start, end = after[0], after[-1]
    return {"counts": counts, "ratios": ratios, "errors": errors, "vctrl_samples": samples,
            "sign": loopcheck.correction_sign(samples, OFFSET),
            "spur_dbc": float(measure.spur_dbc(time, data["clk_i"], F_REF, N * F_REF / 2, start=enable)),
            "power_mw": float(measure.power_mw(time, data["supply"], bench.vdd, start, end)),
            "alignment_error_ns": float((after[0] - expected[0]) * 1e9)}


def main():
    folder = sim.work_folder("loop")
    bench = LoopBench(folder)
    failures = []
    results = {}
    began = clock.process_time()

    def stage(name, action):
        try:
            return action()
        except (sim.SimulationError, ValueError, KeyError, OSError) as error:
            failures.append(f"{name}: {error}")
            print(f"loop bench, {name} failed: {error}", file=sys.stderr, flush=True)
            return None

    # block measurements and the lock point
    raw = stage("block measurements", lambda: measure_blocks(bench))
    band = raw and raw["band"]
    measured_vctrl = raw and stage("lock point", lambda: measured_lock_point(raw))
    if measured_vctrl:
        results["lock_point"] = (band, measured_vctrl)

    # fit, settling run and the model
    fitted = raw and stage("fit", lambda: fit_parameters(raw))
    if fitted:
        from model import parameters, runs
        from model.oscillator import Oscillator

        params, kept, misses = fitted

        # a V-to-I the model describes only loosely still runs the settling run, but no comparison
        if misses:
            results["pole_misses"] = misses
        parameters.save(params, folder / "parameters.json")
        vctrl = Oscillator(params).lock_vctrl(band, MID_CODE, params.temperature_c, N * F_REF)
        tuned = [row[2] for row in raw["oscillator"] if row[1] == band and row[3] == MID_CODE]
        if vctrl is None or not min(tuned) <= vctrl <= max(tuned):
            failures.append(f"lock point: the model's {vctrl} V lies outside the measured points of band {band}")
            fitted = None

    if fitted:
        print("fit: schematic block benches at this corner; the oscillator in the loop's loads at band "
              f"{band}, bank {MID_CODE}; {', '.join(kept)} stay at the plan's values (a phase step does not use them)")
        law = settling.measured_law(raw["oscillator"], band, MID_CODE, params.tuning_low_v, params.tuning_high_v)
        model = Oscillator(params)
        pole_hz, delay_s, ratios, taus = params.vtoi_at(band)
        for name, value in (("band", band), ("model_vctrl_lock_v", vctrl),
                            ("f_mid_mhz", model.base_hz(band, MID_CODE, params.temperature_c) / 1e6),
                            ("kvco_over_f_per_v", model.kvco_over_f(band, params.temperature_c, vctrl)),
                            ("points_kvco_over_f_per_v", law.kvco_over_f(vctrl)),
                            ("pump_gain_ua", params.pump_gain_at(vctrl) * 1e6), ("c1_pf", params.c1_f * 1e12),
                            ("c2_pf", params.c2_f * 1e12), ("r_kohm", params.r_ohm / 1e3),
                            ("pole_mhz", pole_hz / 1e6), ("vtoi_delay_ps", delay_s * 1e12),
                            *[(f"vtoi_doublet_{index}_ratio", ratio) for index, ratio in enumerate(ratios)],
                            *[(f"vtoi_doublet_{index}_tau_us", tau * 1e6) for index, tau in enumerate(taus)],
                            ("divider_delay_ps", params.divider_delay_s * 1e12),
                            ("refbuf_delay_ps", params.refbuf_delay_s * 1e12),
                            ("pfd_reset_ps", params.pfd_reset_s * 1e12),
                            ("leakage_enabled_na", params.leakage_enabled_a * 1e9)):
            print(f"{name} = {value:.6g}", flush=True)

        bench.group = "settling run"
        settled = stage("settling run", lambda: settling_run(bench, params, raw, band, vctrl))
        if settled:
            results["settling"] = settled
            bench.group = "model"
            model_began = clock.process_time()

            trajectory = stage("model", lambda: runs.trajectory(
                params, N, band, MID_CODE, vctrl, settled["errors"].size, reference_step_s=STEP,
                step_cycle=SETTLE_BEFORE, start_error_s=float(settled["errors"][0])))
            bench.cpu["model"] = clock.process_time() - model_began
            if trajectory:
                gap = stage("comparison", lambda: loopcheck.trajectory_gap(
                    settled["errors"], trajectory["errors_s"], SETTLE_BEFORE, STEP))
                if gap:
                    results["gap"] = gap
                    results["model_errors"] = trajectory["errors_s"]

    # The transistor run starts from the measured points' own lock point, so it runs at this
    # corner even where the fit fails.
    if measured_vctrl:
        bench.group = "transistor run"
        locked_run = stage("transistor run", lambda: transistor_run(bench, band, measured_vctrl))
        if locked_run:
            results["transistor"] = locked_run

        # the model from the transistor run's own start, as a second look at agreement
        if locked_run and fitted:
            errors = locked_run["errors"]
            follow = stage("model from lock", lambda: runs.trajectory(
                params, N, band, MID_CODE, vctrl, errors.size, step_cycle=1, start_error_s=float(errors[0])))
            gap = follow and stage("comparison from lock", lambda: loopcheck.trajectory_gap(
                errors, follow["errors_s"], 0, OFFSET))
            if gap:
                results["transistor_gap"] = gap
                results["transistor_model_errors"] = follow["errors_s"]
    report(results, bench, failures, folder)
    print(f"loop bench Python CPU {clock.process_time() - began:.0f} s, {bench.decks} ngspice runs", file=sys.stderr)
    for failure in failures:
        print(f"loop bench failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


def report(results, bench, failures, folder):
    settled = results.get("settling")
    if settled:
        print("settling run: refbuf, pfd with pfd_rst, phwin, cp, lf, winc, bias and vco_dac on transistors "
              "(schematic), oscillator and dividers behavioural, the oscillator through this corner's measured points; "
              "reference 2 ns late "
              f"from cycle {SETTLE_BEFORE}")
        for index, error in enumerate(settled["errors"]):
            model = results.get("model_errors")
            against = f" model {model[index] * 1e9:+.4f}" if model is not None else ""
            print(f"  cycle {index:3d}  error {error * 1e9:+.4f} ns{against}")
        for name in ("settle_us", "peak_ns", "slips", "run_slips", "vctrl_end_v"):
            print(f"settling_{name} = {settled[name]:.6g}")
        print(f"settling_locked = {settled['locked']}")
    for miss in results.get("pole_misses", []):
        print(f"note: V-to-I fit: {miss.replace('the phase margin', 'step_error_pct')}")
    if "gap" in results and "pole_misses" not in results:
        percent, cycle = results["gap"]
        print(f"model against the settling run: largest gap at cycle {cycle}")
        print(f"step_error_pct = {percent:.4g}")

    if "lock_point" in results:
        band, vctrl = results["lock_point"]
        print(f"lock point: band {band} at mid-code, vctrl where a quadratic through the oscillator points "
              f"(transistors, schematic) reaches {N * F_REF / 1e6:g} MHz")
        print(f"vctrl_lock_v = {vctrl:.6g}")

    locked_run = results.get("transistor")
    if locked_run:
        print("transistor run: the whole pll_loop on transistors (schematic) from lock, feedback "
              f"{OFFSET * 1e9:g} ns behind the reference when the pump starts, {LOCKED_CYCLES} reference cycles; "
              f"spur_dbc and power_mw come from these {LOCKED_CYCLES} cycles")
        model = results.get("transistor_model_errors")
        for index, (count, error) in enumerate(zip(locked_run["counts"], locked_run["errors"])):
            against = f"  model {model[index] * 1e9:+.4f}" if model is not None else ""
            print(f"  cycle {index}  fb edges {count}  error {error * 1e9:+.4f} ns{against}  "
                  f"vctrl {locked_run['vctrl_samples'][index]:.5f} V")
        count_ok = int(numpy.all(locked_run["counts"] == 1))
        ratio_ok = int(locked_run["ratios"].size >= LOCKED_CYCLES and numpy.all(locked_run["ratios"] == N))
        samples = locked_run["vctrl_samples"]
        print(f"transistor_count_ok = {count_ok}")
        print(f"transistor_ratio_ok = {ratio_ok}")
        print(f"transistor_ratio_min = {int(locked_run['ratios'].min())}")
        print(f"transistor_ratio_max = {int(locked_run['ratios'].max())}")
        print(f"transistor_sign_ok = {int(locked_run['sign'] == 1)}")
        print(f"transistor_vctrl_move_mv = {(samples[-1] - samples[0]) * 1e3:.4g}")
        print(f"transistor_first_error_ns = {locked_run['errors'][0] * 1e9:.4g}")
        print(f"transistor_last_error_ns = {locked_run['errors'][-1] * 1e9:.4g}")
        if "transistor_gap" in results:
            percent, cycle = results["transistor_gap"]
            print(f"model from the same start: largest gap at cycle {cycle}, as a share of the {OFFSET * 1e9:g} ns offset")
            print(f"transistor_model_gap_pct = {percent:.4g}")
        print(f"spur_dbc = {locked_run['spur_dbc']:.4g}")
        print(f"power_mw = {locked_run['power_mw']:.4g}")

    if settled and locked_run:
        locked = loopcheck.two_run_lock(settled["locked"], locked_run["counts"], locked_run["ratios"], N,
                                        LOCKED_CYCLES, locked_run["sign"])
        print("locked: the settling run locks, and the transistor run shows one feedback edge per reference "
              "cycle, N oscillator cycles per feedback cycle and vctrl moving against the offset")
        print(f"locked = {locked}")
    for group in ("measurements", "settling run", "model", "transistor run"):
        if group in bench.cpu:
            print(f"{group.replace(' ', '_')}_cpu_min = {bench.cpu[group] / 60:.3g}")
    print(f"total_cpu_min = {(children_cpu() + clock.process_time()) / 60:.3g}", flush=True)

    keep = {"failures": failures, "cpu_s": bench.cpu}
    if settled:
        keep["settling_errors_s"] = settled["errors"].tolist()
    if "model_errors" in results:
        keep["model_errors_s"] = list(map(float, results["model_errors"]))
    if locked_run:
        keep["transistor_errors_s"] = locked_run["errors"].tolist()
    (folder / "loop_bench.json").write_text(json.dumps(keep, indent=1))


if __name__ == "__main__":
    sys.exit(main())
