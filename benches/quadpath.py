"""qdiv's drive, its output loads and the output measurements, shared by the quadrature benches."""

import os
from pathlib import Path

import numpy

import blockmeasure
import clockmeasure
import sim

PINS = ("i", "ib", "q", "qb")
OUTPUTS = tuple(f"clk_{net}" for net in PINS)
LOAD_FF = 200
EDGE_PS = 50

# routes as in spice/pll.spice
OUTPUT_ROUTE_FF = 7
CLOCK_ROUTE_FF = 8.5


# Outputs that do not halve the clock have no quadrature to measure, so their spacing error reads as far from
# 90 degrees as a spacing can be. The row then fails with a value, which signoff needs to count a fault caught.
NOT_HALVED_DEG = 180.0


class DivisionError(ValueError):
    pass


# netlists

def leaf_includes(netlist, cells, folder):
    """Include lines for the leaves that a deck needs and the netlist lacks, from xschem's netlists in build/xschem."""
    present = blockmeasure.subckt_ports(Path(netlist).read_text())
    lines = []
    for cell in cells:
        if cell in present:
            continue
        source = sim.ROOT / "build/xschem" / f"{cell}.spice"
        if not source.exists():
            raise sim.SimulationError(f"{source} is missing: run make netlists")
        text = source.read_text().replace("**.subckt", ".subckt").replace("**.ends", ".ends")
        target = Path(folder) / f"{cell}.spice"
        target.write_text("\n".join(line for line in text.splitlines() if line.strip().lower() != ".end") + "\n")
        lines.append(f".include {target}")
    return lines


def ports(paths):
    return blockmeasure.subckt_ports("\n".join(Path(path).read_text() for path in paths))


def seeded_header(folder, seed):
    """The corner's header, or outside signoff one with the kit's mismatch at a fixed seed."""
    if seed is None:
        return sim.header_path(folder)
    if "SIGNOFF_HEADER" in os.environ:
        raise sim.SimulationError("a seed is for runs outside signoff, whose header carries its own")
    path = Path(folder) / "header.spice"
    path.write_text(sim.corner_header(sim.corner_name(), seed=seed))
    return path


# ngspice falls back to a long transient when it finds no operating point, which would start the run from
# an unsettled state. The fallback is cut to 2 ps here and its note in the log fails the run.
OPERATING_POINT_FALLBACK = "optran 1 1 1 1p 2p 0"


def run(text, folder, name):
    log = sim.run(text, folder, name, minutes=10)
    if "Transient op started" in log:
        raise sim.SimulationError(f"{Path(folder) / name}.sp: no operating point by gmin or source stepping")
    return log


# deck parts

# Clock drive, two kit inverters, sized against vcobuf's edges at tt, where signoff runs qdiv_alone's samples
# (92 to 96 ps rise, 64 to 65 ps fall and 48.8 to 49.7% duty in the quad bench). With the kit cells' junctions,
# inv_4 into inv_8 gives 113 to 117 ps, 54 to 56 ps and 48.5 to 49.3%, the nearest mean edge and duty of the
# pairs tried (doc/records/qdiv_alone_drive.txt).
CLOCK_FIRST = "sky130_fd_sc_hd__inv_4"
CLOCK_DRIVER = "sky130_fd_sc_hd__inv_8"
CLOCK_CELLS = (CLOCK_FIRST, CLOCK_DRIVER)


def kit_clock(frequency, start, supply):
    """ck and ckb from complementary sources through two kit inverters each, still until start.

    ck rests low and ckb high before start, as vcobuf leaves them in pd.
    """
    period = 1 / frequency
    edge = EDGE_PS * 1e-12
    high = period / 2 - edge
    lines = [f"vsource a 0 pulse(0 {{vdd}} {start:.6g} {edge:.6g} {edge:.6g} {high:.6g} {period:.6g})",
             f"vsourceb ab 0 pulse({{vdd}} 0 {start:.6g} {edge:.6g} {edge:.6g} {high:.6g} {period:.6g})"]
    for source, net in (("a", "ck"), ("ab", "ckb")):
        lines += [f"x{source}1 {source} 0 0 {supply} {supply} {source}1 {CLOCK_FIRST}",
                  f"x{source}2 {source}1 0 0 {supply} {supply} {net}_drive {CLOCK_DRIVER}",
                  f"cw{net}_drive {net}_drive 0 4f",
                  f"v{net} {net}_drive {net} 0"]
    return lines


def divider_and_loads(cells, pd, qdiv_supply, obuf_supply):
    """qdiv on ck and ckb, each output routed to an obuf that drives 200 fF."""
    lines = [blockmeasure.instance("qdiv", "qdiv", dict(ck="ck", ckb="ckb", pd=pd, i="i", ib="ib", q="q", qb="qb",
                                                        vdd=qdiv_supply, vss="0"), cells)]
    for net in PINS:
        lines += [f"cw_{net} {net} 0 {OUTPUT_ROUTE_FF}f",
                  blockmeasure.instance(f"obuf_{net}", "obuf", {"in": net, "out": f"clk_{net}", "vdd": obuf_supply,
                                                                "vss": "0"}, cells),
                  f"cload_{net} clk_{net} 0 {LOAD_FF}f"]
    return lines


# measurements

def window(waves, start, stop):
    keep = (waves["time"] >= start) & (waves["time"] <= stop)
    if numpy.count_nonzero(keep) < 3:
        raise ValueError(f"no samples between {start:.4g} and {stop:.4g} s")
    return {name: values[keep] for name, values in waves.items()}


def mean_current(time, current, start, stop):
    """Mean current out of a supply source's positive node (ngspice's sign turned) between start and stop."""
    keep = (time >= start) & (time <= stop)
    if numpy.count_nonzero(keep) < 2:
        raise ValueError(f"no samples between {start:.4g} and {stop:.4g} s")
    return -numpy.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def switching_cap(time, voltage, current, level, vdd):
    """Charge into a clock input over each inner rising edge, a quarter cycle either side, over vdd."""
    rising = clockmeasure.crossings(time, voltage, level, "rise")
    if len(rising) < 3:
        raise ValueError(f"{len(rising)} rising edges, need 3")
    quarter = numpy.mean(numpy.diff(rising)) / 4
    charge = []
    for moment in rising[1:-1]:
        keep = (time >= moment - quarter) & (time <= moment + quarter)
        charge.append(numpy.trapezoid(current[keep], time[keep]))
    return float(numpy.mean(charge)) / vdd


def division_failure(run, vdd):
    """Why the outputs of run do not divide ck by exactly 2, or None where they do."""
    level = vdd / 2
    clock_rises = clockmeasure.crossings(run["time"], run["ck"], level, "rise")
    for name in OUTPUTS:
        rises = clockmeasure.crossings(run["time"], run[name], level, "rise")
        if len(rises) < 3:
            return f"{name} has {len(rises)} rising edges: it does not divide"
        counts = clockmeasure.clock_edges_per_cycle(clock_rises, rises)
        if numpy.any(counts != 2):
            return f"{name} holds {sorted(set(counts.tolist()))} clock cycles per cycle, not exactly 2"
    return None


def check_division(run, vdd):
    """Every output cycle must hold exactly two clock cycles."""
    failure = division_failure(run, vdd)
    if failure:
        raise DivisionError(failure)


def output_figures(run, vdd, cycles):
    """Spacing, duty, frequency and pin edges over a settled run window of whole output cycles.

    run holds time, ck and the four pins by name. iq_error_deg is the worst of the I-to-Q and IB-to-QB
    spacings on either edge, duty_error_pct the worst pin. Outputs that do not halve ck give
    NOT_HALVED_DEG and whatever else can still be read from them.
    """
    if division_failure(run, vdd):
        return undivided_figures(run, vdd, cycles)
    level = vdd / 2
    time = run["time"]
    pins = {name: run[name] for name in OUTPUTS}

    figures = {}
    spacings = []
    for first, second in (("clk_i", "clk_q"), ("clk_ib", "clk_qb")):
        for edge in ("rise", "fall"):
            spacing = clockmeasure.spacing_deg(time, pins[first], pins[second], level, edge, cycles)
            figures[f"{first[4:]}{second[4:]}_{edge}_deg"] = spacing
            spacings.append(spacing)
    figures["iq_error_deg"] = clockmeasure.worst_deviation(spacings, 90)
    duty = [clockmeasure.duty_cycle_pct(time, pins[name], level, cycles) for name in OUTPUTS]
    figures.update({f"duty_{name[4:]}_pct": value for name, value in zip(OUTPUTS, duty)})
    figures["duty_error_pct"] = clockmeasure.worst_deviation(duty, 50)
    figures["output_mhz"] = 1e-6 / clockmeasure.period(time, pins["clk_i"], level, cycles)

    edges = [clockmeasure.edge_times(time, pins[name], 0.2 * vdd, 0.8 * vdd, cycles) for name in OUTPUTS]
    figures["pin_rise_ps"] = 1e12 * max(rise for rise, _ in edges)
    figures["pin_fall_ps"] = 1e12 * max(fall for _, fall in edges)
    return figures


def _readable(function, *args):
    try:
        return function(*args)
    except ValueError:
        return None


def undivided_figures(run, vdd, cycles):
    """NOT_HALVED_DEG, and each pin's duty, clk_i's frequency and the pin edges where they can still be read."""
    level = vdd / 2
    time = run["time"]
    figures = {"iq_error_deg": NOT_HALVED_DEG}
    duty = {name: _readable(clockmeasure.duty_cycle_pct, time, run[name], level, cycles) for name in OUTPUTS}
    figures.update({f"duty_{name[4:]}_pct": value for name, value in duty.items() if value is not None})
    if None not in duty.values():
        figures["duty_error_pct"] = clockmeasure.worst_deviation(list(duty.values()), 50)
    period = _readable(clockmeasure.period, time, run["clk_i"], level, cycles)
    if period is not None:
        figures["output_mhz"] = 1e-6 / period
    edges = [_readable(clockmeasure.edge_times, time, run[name], 0.2 * vdd, 0.8 * vdd, cycles) for name in OUTPUTS]
    if None not in edges:
        figures["pin_rise_ps"] = 1e12 * max(rise for rise, _ in edges)
        figures["pin_fall_ps"] = 1e12 * max(fall for _, fall in edges)
    return figures


def whole_cycles(waves, start, cycles, vdd):
    """The run from the first I rise after start, long enough for `cycles` whole cycles of every phase."""
    rises = clockmeasure.crossings(waves["time"], waves["clk_i"], vdd / 2, "rise")
    rises = rises[rises >= start]
    if len(rises) < cycles + 2:
        raise DivisionError(f"clk_i has {len(rises)} rising edges after {start:.4g} s, need {cycles + 2}")
    eighth = (rises[cycles + 1] - rises[0]) / (cycles + 1) / 8
    return window(waves, rises[0] - eighth, rises[cycles + 1] - eighth)


def settled(waves, start, stop, cycles, vdd):
    """The settled run, its output figures and why it does not divide by 2 (None where it does).

    The run is whole_cycles from start, or where the outputs do not halve ck, start to stop, which keeps
    the clock's own figures on as many ck cycles as a dividing circuit gives them.
    """
    try:
        run = whole_cycles(waves, start, cycles, vdd)
        if division_failure(run, vdd) is None:
            return run, output_figures(run, vdd, cycles), None
    except DivisionError:
        pass
    run = window(waves, start, stop)
    return run, output_figures(run, vdd, cycles), division_failure(run, vdd)


def print_figures(figures, judged):
    """One 'name = value' line each; the judged figures to a ten-thousandth, so none reads as a stray exponent."""
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name in judged else f"{name} = {value:.5g}", flush=True)
