#!/usr/bin/env python3
"""Phase-window thresholds at the corner in $DITRA_CORNER, from the real pfd into the pump."""

import resource
import sys
import time as clock
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks_divpfd  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402

PERIOD = 20e-9
FIRST_EDGE = 5e-9
HIGH_TIME = 5e-9
INNER = 1.5e-9
OUTER = 6e-9
TOLERANCE_PCT = 30.0
MAX_TRANSISTORS = 80
MAX_LOAD_IMBALANCE_FF = 1.0
QUIET_TIME = 100e-9
SUPPLY_STEP = 0.05

# Trap stopped with "timestep too small" at a PWL corner under a 20 ps limit. The edges are
# resolved by the local truncation error anyway, so the limit is 100 ps.
MAX_STEP = 100e-12

# error magnitudes swept for each output, one comparison each
SWEEPS = {
    "ph_in": numpy.round(numpy.arange(0.5e-9, 2.55e-9, 0.1e-9), 13),
    "ph_out": numpy.round(numpy.arange(3.0e-9, 9.05e-9, 0.25e-9), 13),
}
# ph_in is high below its threshold, ph_out above
HIGH_ABOVE = {"ph_in": False, "ph_out": True}
NOMINAL = {"ph_in": INNER, "ph_out": OUTER}


class MeasureError(ValueError):
    pass


def scrambled(values):
    """Smallest, largest, next smallest, ... so that each comparison follows a very different one."""
    ordered = sorted(values)
    result = []
    while ordered:
        result.append(ordered.pop(0))
        if ordered:
            result.append(ordered.pop())
    return result


def comparison_plan():
    """Signed errors per reference cycle (feedback minus reference, positive when the reference
    leads), with None for an empty cycle between blocks."""
    plan = []
    for output in ("ph_in", "ph_out"):
        for sign in (1, -1):
            plan += [sign * value for value in scrambled(SWEEPS[output])]
            plan.append(None)
    return plan


def edge_times(plan):
    reference, feedback = [], []
    for index, error in enumerate(plan):
        if error is None:
            continue
        edge = FIRST_EDGE + index * PERIOD
        reference.append(edge)
        feedback.append(edge + error)
    return numpy.array(reference), numpy.array(feedback)


def threshold_deck(folder, vdd, stop, supply_offset=0.0):
    reference, feedback = edge_times(comparison_plan())
    header, netlist = sim.header_path(folder), sim.netlist_path(folder)
    return f"""* phase window thresholds
.include {header}
.include {netlist}
vdd vdd 0 {vdd + supply_offset:.4f}
vph vph 0 {vdd + supply_offset:.4f}
{blocks_divpfd.edge_clock("ref", "ref_clk", reference, vdd + supply_offset)}
{blocks_divpfd.edge_clock("fb", "fb_clk", feedback, vdd + supply_offset)}
xpfd ref_clk fb_clk 0 up upb dn dnb vdd 0 pfd

* pump at code 1, enabled, on a held vctrl
icp ibias 0 10u
xcp up_cp upb dn_cp dnb vdd vdd 0 ibias vctrl vdd 0 cp
vctrl vctrl 0 0.9
vsense_up up up_cp 0
vsense_dn dn dn_cp 0

* window detector on its own supply, into the synchroniser's D pins
* Their clock is held low so that ref_clk and fb_clk carry equal loads.
vsense_phup up_cp up_ph 0
vsense_phdn dn_cp dn_ph 0
xph up_ph dn_ph ph_in ph_out vph 0 phwin
xsync_in 0 ph_in 0 0 vdd vdd sync_in sky130_fd_sc_hd__dfxtp_1
xsync_out 0 ph_out 0 0 vdd vdd sync_out sky130_fd_sc_hd__dfxtp_1

* routes as in the loop
cw_up up 0 7f
cw_dn dn 0 7f
cw_upb upb 0 5.5f
cw_dnb dnb 0 5.5f
cw_ph_in ph_in 0 16f
cw_ph_out ph_out 0 16f
.options method=trap
.tran 5p {stop:.6e} 0 {MAX_STEP:.3g}
.end
"""


def run_thresholds(folder, vdd, name, supply_offset=0.0):
    plan = comparison_plan()
    stop = FIRST_EDGE + len(plan) * PERIOD + QUIET_TIME
    text = threshold_deck(folder, vdd, stop, supply_offset)
    names = ["v(ref_clk)", "v(fb_clk)", "v(up)", "v(dn)", "v(ph_in)", "v(ph_out)", "i(vph)",
             "i(vsense_phup)", "i(vsense_phdn)"]
    text = text.replace(".tran", f".save {' '.join(names)}\n.tran")
    return blocks_divpfd.waves(text, folder, name, names)


def logic_levels(time, volts, when, vdd):
    """0 or 1 for the trace at each instant; a level between 20% and 80% of vdd is undecided."""
    time, volts = measure._trace(time, volts, "volts")
    when = numpy.asarray(when, dtype=float)
    if when.ndim != 1 or when.size == 0:
        raise MeasureError("no sample instants")
    if numpy.any(when < time[0]) or numpy.any(when > time[-1]):
        raise MeasureError("a sample instant is outside the run")
    values = numpy.interp(when, time, volts)
    undecided = (values > 0.2 * vdd) & (values < 0.8 * vdd)
    if numpy.any(undecided):
        raise MeasureError(f"{numpy.count_nonzero(undecided)} samples between logic levels")
    return (values >= 0.5 * vdd).astype(int)


def step_threshold(magnitudes, bits, high_above):
    """Threshold of a flag against error magnitude from one comparison per magnitude.

    The flag must read 1 on one side and 0 on the other with exactly one change once sorted by
    magnitude; high_above says which side is 1. Returns the midpoint of the two magnitudes that
    bracket the change, and half their gap as the resolution.
    """
    magnitudes = numpy.asarray(magnitudes, dtype=float)
    bits = numpy.asarray(bits)
    if magnitudes.ndim != 1 or magnitudes.size < 2 or magnitudes.size != bits.size:
        raise MeasureError("need one bit per magnitude, at least two")
    if not numpy.all(numpy.isfinite(magnitudes)) or numpy.any(magnitudes < 0):
        raise MeasureError("magnitudes must be finite and not negative")
    if not numpy.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be 0 or 1")
    order = numpy.argsort(magnitudes, kind="stable")
    magnitudes, bits = magnitudes[order], bits[order].astype(int)
    if numpy.any(numpy.diff(magnitudes) == 0):
        raise MeasureError("repeated magnitude")
    expected_first = 0 if high_above else 1
    changes = numpy.nonzero(numpy.diff(bits))[0]
    if changes.size == 0:
        raise MeasureError("the flag never changes over the sweep")
    if changes.size > 1 or bits[0] != expected_first:
        raise MeasureError("the flag is not monotonic in the error")
    low, high = magnitudes[changes[0]], magnitudes[changes[0] + 1]
    return 0.5 * (low + high), 0.5 * (high - low)


def worst_deviation_pct(values, nominal):
    """The signed deviation from nominal, in percent, with the largest magnitude."""
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise MeasureError("need finite values")
    if not nominal > 0:
        raise MeasureError("nominal must be positive")
    deviations = 100 * (values - nominal) / nominal
    return float(deviations[numpy.argmax(numpy.abs(deviations))])


def comparisons(data, vdd):
    """Measured error of every comparison and the instant at which its result is read."""
    ref = measure.crossings(data["time"], data["v(ref_clk)"], vdd / 2, "rise")
    fb = measure.crossings(data["time"], data["v(fb_clk)"], vdd / 2, "rise")
    plan = [error for error in comparison_plan() if error is not None]
    if ref.size != len(plan) or fb.size != len(plan):
        raise MeasureError(f"{ref.size} reference and {fb.size} feedback edges for {len(plan)} comparisons")
    errors = fb - ref
    if numpy.max(numpy.abs(errors - numpy.array(plan))) > 0.1e-9:
        raise MeasureError("the clock drivers moved an edge by over 100 ps")
    later = numpy.maximum(ref, fb)
    earlier_next = numpy.append(numpy.minimum(ref, fb)[1:], later[-1] + 2 * HIGH_TIME)
    return errors, 0.5 * (later + earlier_next)


def thresholds(data, vdd):
    """ph_in and ph_out thresholds for each sign of the error, as {(output, sign): (value, resolution)}."""
    errors, reads = comparisons(data, vdd)
    found = {}
    for output in ("ph_in", "ph_out"):
        bits = logic_levels(data["time"], data[f"v({output})"], reads, vdd)
        for sign, label in ((1, "ref_leads"), (-1, "ref_lags")):
            chosen = numpy.sign(errors) == sign
            found[(output, label)] = step_threshold(numpy.abs(errors[chosen]), bits[chosen], HIGH_ABOVE[output])
    return found


def load_imbalance(data, vdd):
    """Charge drawn by phwin on the rising edges of up and dn, as capacitance."""
    loads = {}
    for pin in ("up", "dn"):
        loads[pin] = blocks_divpfd.pin_charge(data, f"v({pin})", f"i(vsense_ph{pin})", vdd)
    return loads


def device_count(folder):
    text = blocks_divpfd.netlist_text(sim.netlist_path(folder))
    return blocks_divpfd.mos_count(text, "phwin")


def main():
    begin = clock.process_time()
    vdd = sim.corner_value("vdd")
    folder = sim.work_folder("phwin")
    figures, failures = {}, []

    try:
        count = device_count(folder)
        figures["phwin_transistors"] = count
        if not 0 < count <= MAX_TRANSISTORS:
            failures.append(f"phwin holds {count} transistors")
    except (OSError, IndexError, sim.SimulationError) as error:
        failures.append(f"device count: {error}")

    results = {}
    for name, offset in (("nominal", 0.0), ("low_supply", -SUPPLY_STEP)):
        try:
            data = run_thresholds(folder, vdd, f"phwin_{name}", offset)
            results[name] = thresholds(data, vdd)
        except (sim.SimulationError, ValueError) as error:
            failures.append(f"{name}: {error}")
            continue
        if name != "nominal":
            continue

        # pin loads, static current and mean current
        try:
            loads = load_imbalance(data, vdd)
        except ValueError as error:
            failures.append(f"pin loads: {error}")
        else:
            figures["phwin_up_cap_ff"] = loads["up"] * 1e15
            figures["phwin_dn_cap_ff"] = loads["dn"] * 1e15
            imbalance = (loads["up"] - loads["dn"]) * 1e15
            figures["phwin_load_imbalance_ff"] = imbalance
            if not abs(imbalance) <= MAX_LOAD_IMBALANCE_FF:
                failures.append(f"up and dn loads differ by {imbalance:.3f} fF")
        supply = -data["i(vph)"]
        quiet = data["time"] > data["time"][-1] - QUIET_TIME / 2
        figures["phwin_idle_supply_na"] = float(numpy.mean(supply[quiet])) * 1e9
        busy = data["time"] < data["time"][-1] - QUIET_TIME
        figures["phwin_mean_supply_ua"] = float(numpy.trapezoid(supply[busy], data["time"][busy])
                                                / (data["time"][busy][-1] - data["time"][0])) * 1e6

    if "nominal" in results:
        for output in ("ph_in", "ph_out"):
            values = []
            for label in ("ref_leads", "ref_lags"):
                value, resolution = results["nominal"][(output, label)]
                figures[f"{output}_threshold_{label}_ns"] = value * 1e9
                values.append(value)
            figures[f"{output}_resolution_ns"] = resolution * 1e9
            worst = worst_deviation_pct(values, NOMINAL[output])
            figures[f"{output}_worst_deviation_pct"] = worst
            if not abs(worst) <= TOLERANCE_PCT:
                failures.append(f"{output} threshold {worst:+.1f}% from nominal")
            if "low_supply" in results:
                moves = [results["low_supply"][(output, label)][0] - results["nominal"][(output, label)][0]
                         for label in ("ref_leads", "ref_lags")]
                worst_move = moves[numpy.argmax(numpy.abs(moves))]
                figures[f"{output}_supply_shift_ps_per_50mv"] = worst_move * 1e12

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {clock.process_time() - begin + children.ru_utime + children.ru_stime:.1f}")
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
