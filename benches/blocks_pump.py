#!/usr/bin/env python3
"""Pump, loop filter and window comparator at one corner (DITRA_CORNER), run by hand."""

import argparse
import functools
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import sim  # noqa: E402

VCTRL_POINTS = (0.45, 0.9, 1.35)
PULSE_POINTS = (0.65, 0.9, 1.15)
GRID_POINTS = (0.45, 0.65, 0.9, 1.15, 1.35)
CODES = (0, 1, 2, 3)
VMID = 0.9
VWL = 0.65
VWH = 1.15

# rows checked here
LIMITS = {
    "mismatch_pct": 5.0,
    "current_error_pct": 3.0,
    "leakage_na": 10.0,
    "idle_leakage_na": 10.0,
    "preset_us": 0.6,
    "trip_offset_mv": 15.0,
    "hysteresis_min_mv": 10.0,
    "hysteresis_max_mv": 40.0,
    "response_ns": 100.0,
    "node_error_pct": 15.0,
    "pulse_gain_error_pct": 15.0,
    "net_overlap_fc": 5.0,
    "aligned_fc": 1.5,
    "dump_error_mv": 10.0,
}

# pulse widths as the PFD gives them, 50 MHz reference
PULSE_WIDTH = 1e-9
DUMP_PULSE_WIDTH = 5e-9
DUMP_READ_AFTER = 19.5e-9
PULSE_PERIOD = 20e-9
SETTLE_CYCLES = 1
COUNTED_CYCLES = 1

# the crossing where the idle pump leaks most, from benches/crossings.toml
LEAKAGE_CROSSING = "ff_hot_low"

# follower devices and their kit models, for the saturation margins
FOLLOWER = {"ma1": "nfet_01v8_lvt", "ma2": "nfet_01v8_lvt", "ma3": "pfet_01v8_lvt", "ma4": "pfet_01v8_lvt",
            "ma5": "nfet_01v8", "mb1": "pfet_01v8_lvt", "mb2": "pfet_01v8_lvt", "mb3": "nfet_01v8_lvt",
            "mb4": "nfet_01v8_lvt", "mb5": "pfet_01v8"}
MARGIN_STATES = ("idle", "up", "down")


def nominal_current(code):
    return 54e-6 + 18e-6 * code


class MeasureError(ValueError):
    pass


def crossings(time, values, level, direction=0):
    """Crossing times of level; direction +1 rising, -1 falling, 0 both."""
    edges = {1: ["rise"], -1: ["fall"], 0: ["rise", "fall"]}[direction]
    try:
        found = numpy.concatenate([measure.crossings(time, values, level, edge) for edge in edges])
    except ValueError as error:
        raise MeasureError(str(error)) from None
    return sorted(found.tolist())


def first_crossing(time, values, level, direction, after=-math.inf, before=math.inf):
    """The first crossing inside (after, before); raises when there is none."""
    found = [t for t in crossings(time, values, level, direction) if after < t < before]
    if not found:
        raise MeasureError(f"no crossing of {level} between {after} and {before}")
    return found[0]


def value_at(time, values, when):
    time = numpy.asarray(time, dtype=float)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when} is outside the run")
    return float(numpy.interp(when, time, values))


def settling_time(time, values, target, tolerance, start):
    """Time from start until values stay within target +- tolerance to the end of the run."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size or tolerance <= 0:
        raise MeasureError("need samples of equal length and a positive tolerance")
    window = time >= start
    if not window.any():
        raise MeasureError("start is after the run")
    outside = numpy.abs(values - target) > tolerance
    if outside[-1]:
        raise MeasureError("never settled")
    indices = numpy.nonzero(outside & window)[0]
    if indices.size == 0:
        return 0.0
    last = indices[-1]

    # interpolate the exit from the band between the last outside and the first inside sample
    edge = target + math.copysign(tolerance, values[last] - target)
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def filter_parts(low, high):
    """R, C1 and the shunt C2 of a node C2 || (R + C1) from its admittance at two frequencies.

    low and high are (frequency in Hz, complex admittance) pairs, low well below the filter zero.
    """
    (f_low, y_low), (f_high, y_high) = low, high
    if not 0 < f_low < f_high:
        raise MeasureError("frequencies must be positive and increasing")
    w_low, w_high = 2 * math.pi * f_low, 2 * math.pi * f_high
    c2 = y_high.imag / w_high
    resistance = c1 = math.nan
    for _ in range(50):
        branch_low = 1 / (y_low - 1j * w_low * c2)
        c1 = -1 / (w_low * branch_low.imag)
        branch_high = 1 / (y_high - 1j * w_high * c2)
        resistance = branch_high.real
        series = 1 / (resistance + 1 / (1j * w_high * c1))
        updated = (y_high.imag - series.imag) / w_high
        if abs(updated - c2) < 1e-6 * abs(updated):
            c2 = updated
            break
        c2 = updated
    else:
        raise MeasureError("filter fit did not converge")
    if not (resistance > 0 and c1 > 0 and c2 > 0):
        raise MeasureError("filter fit gave a non-physical part")
    return resistance, c1, c2


def charge_per_cycle(time, current, start, cycles, period):
    """Mean charge per cycle of current over whole cycles from start, by trapezoids."""
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if time.size < 2 or time.size != current.size:
        raise MeasureError("need two or more samples of equal length")
    if cycles < 1 or period <= 0:
        raise MeasureError("need at least one cycle of positive length")
    stop = start + cycles * period
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"cycles from {start} to {stop} are outside the run")
    inside = (time > start) & (time < stop)
    edges = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(edges, time, current)
    return float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(edges)) / 2 / cycles)


def incremental_current(short_charge, long_charge, short_width, long_width):
    """Charge added per second of extra pulse width, the pump gain seen by the loop."""
    if not long_width > short_width > 0:
        raise MeasureError("need two positive, increasing pulse widths")
    if not (math.isfinite(short_charge) and math.isfinite(long_charge)):
        raise MeasureError("charges must be finite")
    return (long_charge - short_charge) / (long_width - short_width)


def signed_worst(values):
    """The value of largest magnitude, with its sign."""
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise MeasureError("need finite values")
    return float(values[numpy.argmax(numpy.abs(values))])


def includes(folder, header=None):
    return f".include {header or sim.header_path(folder)}\n.include {sim.netlist_path(folder)}\n"


DRIVER = """
.subckt driver in out outb vdd vss
X1 in vss vss vdd vdd outb sky130_fd_sc_hd__inv_2
X2 outb vss vss vdd vdd out sky130_fd_sc_hd__inv_2
.ends
"""


def pump_instance(name, up, dn, enable, code, supply="vdd"):
    icp0, icp1 = code & 1, code >> 1
    level = "{vdd}"
    off = "0"
    return f"""
v{name}u {name}_ui 0 {level if up else off}
v{name}d {name}_di 0 {level if dn else off}
x{name}u {name}_ui {name}_up {name}_upb vdd 0 driver
x{name}d {name}_di {name}_dn {name}_dnb vdd 0 driver
v{name}e {name}_en 0 {level if enable else off}
v{name}0 {name}_b0 0 {level if icp0 else off}
v{name}1 {name}_b1 0 {level if icp1 else off}
i{name}b {name}_ib 0 10u
x{name} {name}_up {name}_upb {name}_dn {name}_dnb {name}_en {name}_b0 {name}_b1 {name}_ib {name}_v {supply} 0 cp
v{name}m {name}_v vctrl 0
"""


def measure_pump(folder):
    lines = [f"* charge pump currents and leakage", includes(folder), DRIVER, "vdd vdd 0 {vdd}",
             "vcp vddcp 0 {vdd}", "vboth vddboth 0 {vdd}", f"vctrl vctrl 0 {VMID}"]
    names = []
    for code in CODES:
        lines.append(pump_instance(f"u{code}", True, False, True, code))
        lines.append(pump_instance(f"d{code}", False, True, True, code))
        names += [f"u{code}", f"d{code}"]
    lines.append(pump_instance("loff", False, False, False, 3))
    lines.append(pump_instance("lon", True, True, False, 3))
    lines.append(pump_instance("idle", False, False, True, 1, supply="vddcp"))
    lines.append(pump_instance("both", True, True, True, 1, supply="vddboth"))
    names += ["loff", "lon", "idle"]
    vectors = " ".join(f"i(v{name}m)" for name in names)
    lines.append(f"""
.control
dc vctrl 0.45 1.35 0.05
wrdata pump_dc.txt {vectors} i(vcp) i(vboth)
.endc
.end
""")
    sim.run("\n".join(lines), folder, "pump_dc")
    data = sim.read_wrdata(folder / "pump_dc.txt", names + ["supply_idle", "both"])
    sweep = data["time"]
    figures, failures = {}, []

    # up current leaves the pump through the ammeter into the vctrl source
    for code in CODES:
        up = data[f"u{code}"]
        down = -data[f"d{code}"]
        nominal = 54e-6 + 18e-6 * code
        for point in VCTRL_POINTS:
            label = f"{point:.2f}".replace(".", "p")
            figures[f"cp_up_ua_code{code}_{label}"] = numpy.interp(point, sweep, up) * 1e6
            figures[f"cp_dn_ua_code{code}_{label}"] = numpy.interp(point, sweep, down) * 1e6
        mismatch = 200 * (up - down) / (up + down)
        figures[f"cp_mismatch_pct_code{code}"] = float(mismatch[numpy.argmax(numpy.abs(mismatch))])
        error = 100 * (numpy.interp(VMID, sweep, up) - nominal) / nominal
        figures[f"cp_up_error_pct_code{code}"] = error
        if abs(figures[f"cp_mismatch_pct_code{code}"]) > LIMITS["mismatch_pct"]:
            failures.append(f"code {code} mismatch")
        if abs(error) > LIMITS["current_error_pct"]:
            failures.append(f"code {code} current")
    leakage = max(numpy.max(numpy.abs(data["loff"])), numpy.max(numpy.abs(data["lon"])))
    figures["cp_leakage_na"] = leakage * 1e9
    if not figures["cp_leakage_na"] < LIMITS["leakage_na"]:
        failures.append("leakage")

    # enabled and idle at code 1, as in lock between comparisons
    figures.update(idle_leakage(sweep, data["idle"], ""))
    if not abs(figures["cp_idle_leak_na"]) < LIMITS["idle_leakage_na"]:
        failures.append("enabled idle leakage")

    # supply at code 1, idle and with up and down both on
    figures["cp_supply_idle_ua"] = -numpy.interp(VMID, sweep, data["supply_idle"]) * 1e6
    figures["cp_supply_both_ua"] = -numpy.interp(VMID, sweep, data["both"]) * 1e6
    return figures, failures


def idle_leakage(sweep, current, suffix):
    """Net current into vctrl of the enabled, idle pump, worst and at each point."""
    figures = {f"cp_idle_leak_na{suffix}": signed_worst(current) * 1e9}
    for point in VCTRL_POINTS:
        label = f"{point:.2f}".replace(".", "p")
        figures[f"cp_idle_leak_na{suffix}_{label}"] = float(numpy.interp(point, sweep, current)) * 1e9
    return figures


def measure_idle_crossing(folder):
    """Enabled idle leakage at the leakage crossing, whatever corner the run is at."""
    header = (Path(folder) / "crossing_header.spice").resolve()
    header.write_text(sim.corner_header(LEAKAGE_CROSSING))
    lines = [f"* idle pump leakage at {LEAKAGE_CROSSING}", includes(folder, header), DRIVER, "vdd vdd 0 {vdd}",
             "vcp vddcp 0 {vdd}", f"vctrl vctrl 0 {VMID}", pump_instance("idle", False, False, True, 1, supply="vddcp"),
             """
.control
dc vctrl 0.45 1.35 0.05
wrdata idle_crossing.txt i(vidlem)
.endc
.end
"""]
    sim.run("\n".join(lines), folder, "idle_crossing")
    data = sim.read_wrdata(folder / "idle_crossing.txt", ["idle"])
    suffix = f"_{LEAKAGE_CROSSING}"
    figures = idle_leakage(data["time"], data["idle"], suffix)
    failures = [] if abs(figures[f"cp_idle_leak_na{suffix}"]) < LIMITS["idle_leakage_na"] else ["idle leakage at the crossing"]
    return figures, failures


PULSE_DRIVER = """
.subckt pulse_driver in out outb vdd vss
X1 in vss vss vdd vdd nb sky130_fd_sc_hd__inv_2
X2 nb vss vss vdd vdd outb sky130_fd_sc_hd__buf_8
X3 nb vss vss vdd vdd p sky130_fd_sc_hd__inv_1
X4 p vss vss vdd vdd out sky130_fd_sc_hd__buf_8
.ends
"""


def pulse_instance(name, up, dn, width, vctrl, code=1):
    """cp with up and/or dn pulsed through buf_8 like the pfd, each complement one inverter early.

    A side that is not pulsed is held by sources, because its drivers would only cost time."""
    pulse = f"pulse(0 {{vdd}} 2n 50p 50p {width * 1e9:g}n {PULSE_PERIOD * 1e9:g}n)"
    icp0 = "vdd" if code & 1 else "0"
    icp1 = "vdd" if code >> 1 else "0"
    sides = []
    for side, pulsed in (("u", up), ("d", dn)):
        true, complement = (f"{name}_up", f"{name}_upb") if side == "u" else (f"{name}_dn", f"{name}_dnb")
        if pulsed:
            sides.append(f"v{name}{side} {name}_{side}i 0 {pulse}\n"
                         f"x{name}{side} {name}_{side}i {true} {complement} vdd 0 pulse_driver")
        else:
            sides.append(f"v{name}{side} {true} 0 0\nv{name}{side}b {complement} 0 {{vdd}}")
    return f"""
{sides[0]}
{sides[1]}
i{name}b {name}_ib 0 10u
x{name} {name}_up {name}_upb {name}_dn {name}_dnb vdd {icp0} {icp1} {name}_ib {name}_v vdd 0 cp
v{name}m {name}_v 0 {vctrl}
"""


def aligned_instance(name, vctrl, code=1):
    """cp driven by the pfd from aligned reference and feedback edges, as in lock, with the phase
    window and the loop's routes on the pfd outputs."""
    pulse = f"pulse(0 {{vdd}} 2n 100p 100p {PULSE_PERIOD * 0.5e9 - 0.1:g}n {PULSE_PERIOD * 1e9:g}n)"
    return f"""
v{name}c {name}_gen 0 {pulse}
{pfd_driven_pump(name, f"{name}_gen", f"{name}_gen", code)}
v{name}m {name}_v 0 {vctrl}
"""


def pfd_driven_pump(name, ref_source, fb_source, code=1):
    """cp at the trim code behind the pfd, each pfd input from its source through 50 ohm and two
    kit inverters; the pump's output is NAME_v."""
    icp0 = "vdd" if code & 1 else "0"
    icp1 = "vdd" if code >> 1 else "0"
    sources = {"ref": ref_source, "fb": fb_source}
    clocks = "\n".join(f"""r{name}{side} {sources[side]} {name}_{side}s 50
x{name}{side}1 {name}_{side}s 0 0 vdd vdd {name}_{side}m sky130_fd_sc_hd__inv_2
x{name}{side}2 {name}_{side}m 0 0 vdd vdd {name}_{side} sky130_fd_sc_hd__inv_4""" for side in ("ref", "fb"))
    return f"""{clocks}
x{name}p {name}_ref {name}_fb 0 {name}_up {name}_upb {name}_dn {name}_dnb vdd 0 pfd
x{name}w {name}_up {name}_dn {name}_phi {name}_pho vdd 0 phwin
c{name}u {name}_up 0 7f
c{name}d {name}_dn 0 7f
c{name}ub {name}_upb 0 5.5f
c{name}db {name}_dnb 0 5.5f
i{name}b {name}_ib 0 10u
x{name} {name}_up {name}_upb {name}_dn {name}_dnb vdd {icp0} {icp1} {name}_ib {name}_v vdd 0 cp"""


def dump_error(time, vdump, level, when):
    """vdump - level at when, the follower's error seen by the next comparison."""
    time = numpy.asarray(time, dtype=float)
    vdump = numpy.asarray(vdump, dtype=float)
    if time.size < 2 or time.size != vdump.size or not numpy.all(numpy.isfinite(vdump)):
        raise MeasureError("need finite samples of equal length")
    return value_at(time, vdump, when) - level


def relative_error_worst(values, nominals):
    """Signed percent of the value furthest from its nominal."""
    values = numpy.asarray(values, dtype=float)
    nominals = numpy.asarray(nominals, dtype=float)
    if values.ndim != 1 or values.shape != nominals.shape or not numpy.all(nominals > 0):
        raise MeasureError("need one positive nominal for each value")
    return signed_worst(100 * (values - nominals) / nominals)


def saturation_margin(vds, vdsat):
    """(index, Vds - Vdsat) of the sample with the least margin; the kit models give both positive in
    saturation for either polarity."""
    vds = numpy.asarray(vds, dtype=float)
    vdsat = numpy.asarray(vdsat, dtype=float)
    if vds.ndim != 1 or vds.size == 0 or vds.shape != vdsat.shape:
        raise MeasureError("need Vds and Vdsat at the same points")
    if not (numpy.all(numpy.isfinite(vds)) and numpy.all(numpy.isfinite(vdsat))) or numpy.any(vdsat <= 0):
        raise MeasureError("Vds and Vdsat must be finite, Vdsat positive")
    margins = vds - vdsat
    index = int(numpy.argmin(margins))
    return index, float(margins[index])


def grid_deck(folder, code):
    """At each grid point and the code: the aligned comparison through the pfd, and 1 and 5 ns pulses of
    each sign for the gain and the dump node."""
    lines = [f"* pump pulses at code {code}", includes(folder), PULSE_DRIVER, "vdd vdd 0 {vdd}"]
    kinds = (("up", 1, 0, PULSE_WIDTH), ("upl", 1, 0, DUMP_PULSE_WIDTH), ("dn", 0, 1, PULSE_WIDTH),
             ("dnl", 0, 1, DUMP_PULSE_WIDTH))
    currents, dumps = [], []
    for index, point in enumerate(GRID_POINTS):
        for kind, up, dn, width in kinds:
            name = f"{kind}{index}"
            currents.append(name)
            lines.append(pulse_instance(name, up, dn, width, point, code))
            if width == DUMP_PULSE_WIDTH:
                dumps.append(name)
        currents.append(f"al{index}")
        lines.append(aligned_instance(f"al{index}", point, code))
    stop = (SETTLE_CYCLES + COUNTED_CYCLES) * PULSE_PERIOD + 2e-9
    vectors = " ".join([f"i(v{name}m)" for name in currents] + [f"v(x{name}.vdump)" for name in dumps])
    lines.append(f"""
.control
tran 5p {stop * 1e9:g}n 0 10p
wrdata grid.txt {vectors}
.endc
.end
""")
    return "\n".join(lines), currents + [f"{name}_vdump" for name in dumps]


def grid_figures(data, code):
    """Aligned charge, gain and dump-node error at each grid point of one code."""
    start = SETTLE_CYCLES * PULSE_PERIOD + 2e-9 - 0.5e-9
    last_pulse = 2e-9 + (SETTLE_CYCLES + COUNTED_CYCLES - 1) * PULSE_PERIOD

    def charge(name):
        return charge_per_cycle(data["time"], data[name], start, COUNTED_CYCLES, PULSE_PERIOD)

    # ammeter current is positive into vctrl, so down charges are negated
    figures = {}
    for index, point in enumerate(GRID_POINTS):
        label = f"code{code}_{point_label(point)}"
        figures[f"cp_aligned_fc_{label}"] = charge(f"al{index}") * 1e15
        for side, sign in (("up", 1), ("dn", -1)):
            short = sign * charge(f"{side}{index}")
            long = sign * charge(f"{side}l{index}")
            figures[f"cp_gain_{side}_ua_{label}"] = incremental_current(short, long, PULSE_WIDTH, DUMP_PULSE_WIDTH) * 1e6
            error = dump_error(data["time"], data[f"{side}l{index}_vdump"], point, last_pulse + DUMP_READ_AFTER)
            figures[f"cp_dump_error_mv_{side}_{label}"] = error * 1e3
    return figures


def grid_run(folder, code):
    place = Path(folder) / f"grid_code{code}"
    place.mkdir(parents=True, exist_ok=True)
    deck, names = grid_deck(place, code)
    sim.run(deck, place, "grid")
    return grid_figures(sim.read_wrdata(place / "grid.txt", names), code)


def measure_grid(folder, jobs=1):
    """The pulse figures over GRID_POINTS and every code, one deck a code, with their worsts."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda code: grid_run(folder, code), CODES))
    figures = {name: value for part in found for name, value in part.items()}
    failures = []
    labels = [(code, f"code{code}_{point_label(point)}") for code in CODES for point in GRID_POINTS]

    aligned = [figures[f"cp_aligned_fc_{label}"] for _, label in labels]
    figures["cp_aligned_fc_worst"] = signed_worst(aligned)
    for (_, label), value in zip(labels, aligned):
        if abs(value) > LIMITS["aligned_fc"]:
            failures.append(f"aligned charge {value:+.2f} fC at {label}")

    for side in ("up", "dn"):
        gains = [figures[f"cp_gain_{side}_ua_{label}"] for _, label in labels]
        nominals = [nominal_current(code) * 1e6 for code, _ in labels]
        worst = relative_error_worst(gains, nominals)
        figures[f"cp_gain_{side}_error_pct_worst"] = worst
        if abs(worst) > LIMITS["pulse_gain_error_pct"]:
            failures.append(f"{side} gain {worst:+.1f} % off its code's current")
        errors = [figures[f"cp_dump_error_mv_{side}_{label}"] for _, label in labels]
        figures[f"cp_dump_error_mv_{side}_worst"] = signed_worst(errors)
        for (_, label), value in zip(labels, errors):
            if abs(value) > LIMITS["dump_error_mv"]:
                failures.append(f"dump node {value:+.1f} mV off after a 5 ns {side} pulse at {label}")
    return figures, failures


def margin_deck(folder):
    """The enabled pump at every code, idle, with up held and with down held, swept over vctrl."""
    lines = ["* follower saturation margins", includes(folder), DRIVER, "vdd vdd 0 {vdd}", f"vctrl vctrl 0 {VMID}"]
    vectors, names = [], []
    for code in CODES:
        for state in MARGIN_STATES:
            instance = f"m{state[0]}{code}"
            lines.append(pump_instance(instance, state == "up", state == "down", True, code))
            for device, model in FOLLOWER.items():
                handle = f"@m.x{instance}.x{device}.msky130_fd_pr__{model}"
                vectors += [f"{handle}[vds]", f"{handle}[vdsat]"]
                names += [f"{instance}_{device}_vds", f"{instance}_{device}_vdsat"]
    saved = " ".join(vectors)
    lines.append(f"""
.control
save {saved}
dc vctrl {GRID_POINTS[0]} {GRID_POINTS[-1]} 0.05
wrdata margins.txt {saved}
.endc
.end
""")
    return "\n".join(lines), names


def measure_margins(folder):
    """Each follower device's Vds - Vdsat, worst over codes and states, at each grid point and overall."""
    deck, names = margin_deck(folder)
    sim.run(deck, folder, "margins")
    data = sim.read_wrdata(folder / "margins.txt", names)
    sweep = data["time"]
    figures = {}
    for device in FOLLOWER:
        for point in GRID_POINTS:
            vds, vdsat = [], []
            for code in CODES:
                for state in MARGIN_STATES:
                    instance = f"m{state[0]}{code}"
                    vds.append(numpy.interp(point, sweep, data[f"{instance}_{device}_vds"]))
                    vdsat.append(numpy.interp(point, sweep, data[f"{instance}_{device}_vdsat"]))
            figures[f"cp_vds_margin_mv_{device}_{point_label(point)}"] = saturation_margin(vds, vdsat)[1] * 1e3
        figures[f"cp_vds_margin_mv_{device}_worst"] = min(
            figures[f"cp_vds_margin_mv_{device}_{point_label(point)}"] for point in GRID_POINTS)
    return figures, []


# mismatch runs: one pump sample per deck, every transient on that one sample
SAMPLE_SETTLE_CYCLES = 1
SAMPLE_COUNTED_CYCLES = 1
STATIC_POINTS = sorted(set(VCTRL_POINTS + PULSE_POINTS))
HOLD = 80e-9
HOLD_AVERAGE = 20e-9


def pulse_vector(low, high, delay, edge, width, period):
    return f"[ {low:g} {high:g} {delay:.6g} {edge:.6g} {edge:.6g} {width:.6g} {period:.6g} ]"


def sample_runs(vdd):
    """Each transient of a mismatch sample at code 1 as (name, ref, fb, vctrl), the sources as pulse vectors.

    In a static run the pfd holds one output high.
    """
    width = PULSE_PERIOD / 2 - 0.1e-9
    clock = pulse_vector(0, vdd, 2e-9, 100e-12, width, PULSE_PERIOD)
    runs = [(f"aligned{index}", clock, clock, pulse_vector(point, point, 0, 1e-9, 1, 4))
            for index, point in enumerate(PULSE_POINTS)]
    # both inputs rise at 2 ns to clear whatever state the pfd starts in, then only the held side rises again
    edges = pulse_vector(0, vdd, 2e-9, 100e-12, 4.9e-9, 10e-9)
    still = pulse_vector(0, vdd, 2e-9, 100e-12, 1, 4)
    for index, point in enumerate(STATIC_POINTS):
        level = pulse_vector(point, point, 0, 1e-9, 1, 4)
        runs.append((f"static_up{index}", edges, still, level))
        runs.append((f"static_down{index}", still, edges, level))
    return runs


def sample_deck(header, netlist, vdd):
    """pfd_driven_pump with a clock source of its own on each input.

    ngspice draws the mismatch once, when it reads the deck, so each condition is a transient of
    its own inside one deck, set up by alter.
    """
    runs = sample_runs(vdd)
    stop = (SAMPLE_SETTLE_CYCLES + SAMPLE_COUNTED_CYCLES) * PULSE_PERIOD + 2e-9
    steps = []
    for name, ref, fb, level in runs:
        steps += [f"alter @vref[pulse] = {ref}", f"alter @vfb[pulse] = {fb}", f"alter @vpoint[pulse] = {level}"]
        # the holds step at 0.1 ns because at 2 ns the held down current read up to 16 % low at 0.45 V
        if name.startswith("static"):
            steps.append(f"tran 0.1n {HOLD * 1e9:g}n 0 0.1n")
        else:
            steps.append(f"tran 5p {stop * 1e9:g}n 0 10p")
        steps += [f"wrdata {name}.txt i(vm) v(vctrl) v(s_ref) v(s_fb)", "destroy all"]
    control = "\n".join(steps)
    _, ref, fb, level = runs[0]

    def source(vector):
        return "pulse(" + vector.strip("[] ") + ")"

    return f"""* pump aligned charge and currents of one sample
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vref ref_gen 0 {source(ref)}
vfb fb_gen 0 {source(fb)}
{pfd_driven_pump("s", "ref_gen", "fb_gen")}
vm s_v vctrl 0
vpoint vctrl 0 {source(level)}

.control
{control}
.endc
.end
"""


def point_label(point):
    return f"{point:.2f}".replace(".", "p")


def current_mismatch(up, down):
    """Signed worst of 200 (up - down) / (up + down) in percent over matching points."""
    up = numpy.asarray(up, dtype=float)
    down = numpy.asarray(down, dtype=float)
    if up.ndim != 1 or up.shape != down.shape or up.size == 0:
        raise MeasureError("need up and down currents at the same points")
    if not numpy.all((up > 0) & (down > 0)):
        raise MeasureError("up and down currents must be positive")
    return signed_worst(200 * (up - down) / (up + down))


def mean_current(time, current, start, stop):
    """Time average of current from start to stop, by trapezoids."""
    return charge_per_cycle(time, current, start, 1, stop - start) / (stop - start)


def input_skew(time, ref, fb, level, start):
    """Mean delay of fb's rising edges after ref's, from start on."""
    ref_edges = [t for t in crossings(time, ref, level, +1) if t > start]
    fb_edges = [t for t in crossings(time, fb, level, +1) if t > start]
    if not ref_edges or len(ref_edges) != len(fb_edges):
        raise MeasureError("ref and fb need the same number of rising edges")
    return float(numpy.mean(numpy.subtract(fb_edges, ref_edges)))


def measure_sample(folder, header, netlist):
    """Aligned charge and static phase offset at each point, and the DC mismatch, of one sample."""
    vdd = sim.corner_value("vdd")
    folder.mkdir(parents=True, exist_ok=True)
    sim.run(sample_deck(header, netlist, vdd), folder, "sample")
    columns = ["current", "vctrl", "ref", "fb"]
    figures = {}

    # held currents, both positive
    currents = {"up": [], "down": []}
    for index, point in enumerate(STATIC_POINTS):
        for side, sign in (("up", 1), ("down", -1)):
            data = sim.read_wrdata(folder / f"static_{side}{index}.txt", columns)
            currents[side].append(sign * mean_current(data["time"], data["current"], HOLD - HOLD_AVERAGE, HOLD))
            figures[f"{side}_ua_{point_label(point)}"] = currents[side][-1] * 1e6
    figures["mismatch_pct_worst"] = current_mismatch(currents["up"], currents["down"])

    # the loop's gain is the mean of up and down
    start = SAMPLE_SETTLE_CYCLES * PULSE_PERIOD + 2e-9 - 0.5e-9
    for index, point in enumerate(PULSE_POINTS):
        label = point_label(point)
        gain = (figures[f"up_ua_{label}"] + figures[f"down_ua_{label}"]) / 2 * 1e-6
        data = sim.read_wrdata(folder / f"aligned{index}.txt", columns)
        net = charge_per_cycle(data["time"], data["current"], start, SAMPLE_COUNTED_CYCLES, PULSE_PERIOD)
        figures[f"aligned_fc_{label}"] = net * 1e15
        figures[f"offset_ps_{label}"] = net / gain * 1e12
        figures[f"input_skew_ps_{label}"] = input_skew(data["time"], data["ref"], data["fb"], vdd / 2, start) * 1e12
    for name in ("aligned_fc", "offset_ps"):
        figures[f"{name}_worst"] = signed_worst([figures[f"{name}_{point_label(point)}"] for point in PULSE_POINTS])
    return figures


def worst_over_seeds(results, seeds, name):
    """(seed, value) of the largest magnitude of name over seeds; every seed needs a finite figure."""
    values = []
    for seed in seeds:
        figures = results.get(seed)
        if figures is None or name not in figures:
            raise MeasureError(f"seed {seed} has no {name}")
        values.append(figures[name])
    worst = signed_worst(values)
    return seeds[values.index(worst)], worst


def three_sigma(values):
    """|mean| + 3 standard deviations (n - 1) of finite samples, two or more."""
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not numpy.all(numpy.isfinite(values)):
        raise MeasureError("need two or more finite values")
    return float(abs(values.mean()) + 3 * values.std(ddof=1))


def vctrl_loads(prefix, pump_enable="{vdd}", vco=True):
    """cp at code 1 with up and dn low, winc, and the vco input as a 0.1 pF MIM, all on PREFIX_v."""
    text = f"""
x{prefix}pu {prefix}_ui {prefix}_up {prefix}_upb vdd 0 driver
x{prefix}pd {prefix}_ui {prefix}_dn {prefix}_dnb vdd 0 driver
v{prefix}ui {prefix}_ui 0 0
v{prefix}en {prefix}_en 0 {pump_enable}
i{prefix}cp {prefix}_icp 0 10u
x{prefix}cp {prefix}_up {prefix}_upb {prefix}_dn {prefix}_dnb {prefix}_en vdd 0 {prefix}_icp {prefix}_v vdd 0 cp
i{prefix}wc {prefix}_iwc 0 10u
x{prefix}wc {prefix}_v vwl vwh {prefix}_iwc 0 {prefix}_lo {prefix}_hi vdd 0 winc
"""
    if vco:
        text += f"x{prefix}vco {prefix}_v 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1\n"
    return text


def measure_node(folder):
    low, high = 1e4, 1e7
    deck = f"""* vctrl node by ac
{includes(folder)}
{DRIVER}
vdd vdd 0 {{vdd}}
vwl vwl 0 {VWL}
vwh vwh 0 {VWH}
vmid vmid 0 {VMID}

* filter alone
vf f_v 0 dc {VMID} ac 1
xf f_v vmid 0 vdd 0 lf

* pump and comparators alone, with the vco input
vb b_v 0 dc {VMID} ac 1
{vctrl_loads("b", vco=False)}

* whole node
vn n_v 0 dc {VMID} ac 1
{vctrl_loads("n")}
xnf n_v vmid 0 vdd 0 lf

.control
ac lin 1 {low} {low}
let yf = -i(vf)
let yb = -i(vb)
let yn = -i(vn)
wrdata node_low.txt real(yf) imag(yf) real(yb) imag(yb) real(yn) imag(yn)
ac lin 1 {high} {high}
let yf = -i(vf)
let yb = -i(vb)
let yn = -i(vn)
wrdata node_high.txt real(yf) imag(yf) real(yb) imag(yb) real(yn) imag(yn)
.endc
.end
"""
    sim.run(deck, folder, "node_ac")
    columns = ["f_re", "f_im", "b_re", "b_im", "n_re", "n_im"]
    admittance = {}
    for band, frequency in (("low", low), ("high", high)):
        data = sim.read_wrdata(folder / f"node_{band}.txt", columns)
        admittance[band] = {key: complex(data[f"{key}_re"][0], data[f"{key}_im"][0]) for key in "fbn"}
    figures, failures = {}, []
    resistance, c1, c2_filter = filter_parts((low, admittance["low"]["f"]), (high, admittance["high"]["f"]))
    _, _, c2_node = filter_parts((low, admittance["low"]["n"]), (high, admittance["high"]["n"]))
    figures["lf_r_kohm"] = resistance / 1e3
    figures["lf_c1_pf"] = c1 * 1e12
    figures["lf_c2_own_pf"] = c2_filter * 1e12
    figures["cp_winc_node_pf"] = admittance["high"]["b"].imag / (2 * math.pi * high) * 1e12
    figures["vctrl_node_pf"] = c2_node * 1e12
    if abs(c2_node - 1.5e-12) / 1.5e-12 * 100 > LIMITS["node_error_pct"]:
        failures.append("vctrl node capacitance")
    return figures, failures


def measure_preset(folder):
    deck = f"""* preset from 0 V
{includes(folder)}
{DRIVER}
vdd vdd 0 {{vdd}}
vwl vwl 0 {VWL}
vwh vwh 0 {VWH}
vbuffer vbuf 0 {VMID}
rbuffer vbuf vmid 1k
vpi preset_in 0 pulse(0 {{vdd}} 20n 100p 100p 10u 20u)
xpd preset_in preset presetb vdd 0 driver
{vctrl_loads("p", pump_enable="0")}
xpf p_v vmid preset vdd 0 lf
.ic v(p_v)=0 v(xpf.c1top)=0
.control
tran 1n 1.2u
wrdata preset.txt v(preset) v(p_v)
.endc
.end
"""
    sim.run(deck, folder, "preset")
    data = sim.read_wrdata(folder / "preset.txt", ["preset", "vctrl"])
    start = first_crossing(data["time"], data["preset"], sim.corner_value("vdd") / 2, +1)
    settle = settling_time(data["time"], data["vctrl"], VMID, 0.01, start)
    figures = {"preset_settle_us": settle * 1e6}
    failures = [] if settle * 1e6 < LIMITS["preset_us"] else ["preset settling"]
    return figures, failures


def comparator_stimulus():
    """vctrl as (time in us, volts): slow ramps across each threshold, then 50 mV steps."""
    return [(0, VMID), (2, VMID), (3, VWL + 0.05), (23, VWL - 0.05), (43, VWL + 0.05),
            (45, VWH - 0.05), (65, VWH + 0.05), (85, VWH - 0.05), (87, VWL + 0.05),
            (88, VWL + 0.05), (88.001, VWL - 0.05), (89, VWL - 0.05), (89.001, VWL + 0.05),
            (90, VWL + 0.05), (91, VWH - 0.05), (92, VWH - 0.05), (92.001, VWH + 0.05),
            (93, VWH + 0.05), (93.001, VWH - 0.05), (94, VWH - 0.05)]


def measure_comparators(folder):
    points = " ".join(f"{t}u {v:.4f}" for t, v in comparator_stimulus())
    deck = f"""* window comparator trips and response
{includes(folder)}
vdd vdd 0 {{vdd}}
vwc vddwc 0 {{vdd}}
vwl vwl 0 {VWL}
vwh vwh 0 {VWH}
vctrl vctrl 0 pwl({points})
vpd pd 0 {{vdd}}
iwc iwc 0 10u
xwc vctrl vwl vwh iwc 0 lo hi vddwc 0 winc
iwd iwd 0 10u
xwd vctrl vwl vwh iwd pd lo_pd hi_pd vdd 0 winc
clo lo 0 5f
chi hi 0 5f
.control
tran 2n 94u 0 10n
wrdata winc.txt v(vctrl) v(lo) v(hi) v(lo_pd) v(hi_pd) i(vwc)
.endc
.end
"""
    sim.run(deck, folder, "winc")
    data = sim.read_wrdata(folder / "winc.txt", ["vctrl", "lo", "hi", "lo_pd", "hi_pd", "supply"])
    time, vctrl = data["time"], data["vctrl"]
    half = sim.corner_value("vdd") / 2
    us = 1e-6
    figures, failures = {}, []

    # trip points on the slow ramps
    lo_fall = value_at(time, vctrl, first_crossing(time, data["lo"], half, +1, 3 * us, 23 * us))
    lo_rise = value_at(time, vctrl, first_crossing(time, data["lo"], half, -1, 23 * us, 43 * us))
    hi_rise = value_at(time, vctrl, first_crossing(time, data["hi"], half, +1, 45 * us, 65 * us))
    hi_fall = value_at(time, vctrl, first_crossing(time, data["hi"], half, -1, 65 * us, 85 * us))
    figures.update(winc_lo_trip_falling_v=lo_fall, winc_lo_trip_rising_v=lo_rise,
                   winc_hi_trip_rising_v=hi_rise, winc_hi_trip_falling_v=hi_fall)
    for name, rising, falling, centre in (("lo", lo_rise, lo_fall, VWL), ("hi", hi_rise, hi_fall, VWH)):
        hysteresis = (rising - falling) * 1e3
        offset = ((rising + falling) / 2 - centre) * 1e3
        figures[f"winc_{name}_hysteresis_mv"] = hysteresis
        figures[f"winc_{name}_offset_mv"] = offset
        if not LIMITS["hysteresis_min_mv"] <= hysteresis <= LIMITS["hysteresis_max_mv"]:
            failures.append(f"{name} hysteresis")
        if abs(offset) > LIMITS["trip_offset_mv"]:
            failures.append(f"{name} offset")

    # response to 50 mV steps
    delays = []
    for output, level, direction, start in (("lo", VWL, -1, 88), ("lo", VWL, +1, 89),
                                            ("hi", VWH, +1, 92), ("hi", VWH, -1, 93)):
        edge = first_crossing(time, vctrl, level, direction, (start - 0.01) * us, (start + 0.01) * us)
        answer = first_crossing(time, data[output], half, 0, edge, edge + 0.5 * us)
        delays.append(answer - edge)
    figures["winc_response_ns"] = max(delays) * 1e9
    if not figures["winc_response_ns"] < LIMITS["response_ns"]:
        failures.append("response")

    # power-down keeps both outputs low
    figures["winc_pd_output_max_v"] = float(max(numpy.max(data["lo_pd"]), numpy.max(data["hi_pd"])))
    if not figures["winc_pd_output_max_v"] < 0.1 * sim.corner_value("vdd"):
        failures.append("power-down outputs")
    figures["winc_supply_ua"] = -value_at(time, data["supply"], 1.5 * us) * 1e6
    return figures, failures


def run_mismatch(count, jobs):
    """The no-mismatch sample and seeds 1 to count; returns figures by seed (0 without mismatch) and failures."""
    corner = sim.corner_name()
    folder = sim.work_folder("pump_mismatch")
    netlist = sim.netlist_path(folder)
    places = {seed: folder / (f"seed{seed}" if seed else "nominal") for seed in range(count + 1)}
    headers = {0: sim.header_path(folder)}
    for seed in range(1, count + 1):
        places[seed].mkdir(parents=True, exist_ok=True)
        headers[seed] = places[seed] / "header.spice"
        headers[seed].write_text(sim.corner_header(corner, seed=seed))

    def one(seed):
        try:
            return seed, measure_sample(places[seed], headers[seed], netlist), None
        except (sim.SimulationError, MeasureError) as error:
            return seed, None, f"seed {seed}: {error}"

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(one, headers))
    results = {seed: figures for seed, figures, _ in done if figures is not None}
    failures = [error for _, _, error in done if error]
    return results, failures


def mismatch_main(count, jobs):
    results, failures = run_mismatch(count, jobs)
    print(f"corner = {sim.corner_name()}")
    for seed in sorted(results):
        suffix = f"_seed{seed}" if seed else "_nominal"
        for name, value in results[seed].items():
            print(f"{name}{suffix} = {value:.4g}")
        if abs(results[seed]["mismatch_pct_worst"]) > LIMITS["mismatch_pct"]:
            failures.append(f"seed {seed} mismatch {results[seed]['mismatch_pct_worst']:.2f} %")
        if abs(results[seed]["aligned_fc_worst"]) > LIMITS["net_overlap_fc"]:
            failures.append(f"seed {seed} aligned charge {results[seed]['aligned_fc_worst']:.2f} fC")

    # over the seeds, a missing seed fails here
    seeds = list(range(1, count + 1))
    names = [f"{kind}_{point_label(point)}" for kind in ("aligned_fc", "offset_ps") for point in PULSE_POINTS]
    try:
        for name in names + ["aligned_fc_worst", "offset_ps_worst", "mismatch_pct_worst"]:
            seed, worst = worst_over_seeds(results, seeds, name)
            print(f"{name}_over_seeds = {worst:.4g} (seed {seed})")
        for name in names:
            values = [results[seed][name] for seed in seeds]
            print(f"{name}_mean = {numpy.mean(values):.4g}")
            print(f"{name}_sigma = {numpy.std(values, ddof=1):.4g}")
            print(f"{name}_3sigma = {three_sigma(values):.4g}")
    except MeasureError as error:
        failures.append(str(error))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mismatch", type=int, default=0, metavar="N",
                        help="run the aligned comparison and the DC currents at seeds 1 to N with the kit's "
                             "mismatch, in place of the block rows")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once for --mismatch and the pulse decks")
    args = parser.parse_args()
    if args.mismatch:
        return mismatch_main(args.mismatch, args.jobs)

    folder = sim.work_folder("pump")
    figures, failures = {}, []
    steps = (measure_pump, measure_idle_crossing, functools.partial(measure_grid, jobs=args.jobs), measure_margins,
             measure_node, measure_preset, measure_comparators)
    for step in steps:
        try:
            found, failed = step(folder)
        except (sim.SimulationError, MeasureError) as error:
            failures.append(f"{getattr(step, 'func', step).__name__}: {error}")
            continue
        figures.update(found)
        failures += failed

    for name, value in figures.items():
        if not math.isfinite(value):
            failures.append(f"{name} is not a number")
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
