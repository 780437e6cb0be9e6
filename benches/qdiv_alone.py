#!/usr/bin/env python3
"""qdiv alone at 1 GHz from kit inverters, each output through obuf into 200 fF: the drawn block's bench."""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clockmeasure  # noqa: E402
import quadpath  # noqa: E402
import sim  # noqa: E402

CLOCK_HZ = 1e9
PERIOD = 1 / CLOCK_HZ
STEP = 5e-12

# pd high with the clock still, then pd falls as the clock starts
PD_HOLD = 3e-9
LEAK_FROM = 1e-9
PD_EDGE = 100e-12

# settled window, then the block's supply at -5% and +5%
SETTLE_CYCLES = 4
CYCLES = 4
SUPPLY_SHARE = 0.05
SUPPLY_EDGE = 1e-9
SUPPLY_SETTLE = 1e-9
SUPPLY_CYCLES = 2

# the specification's I-to-Q limit, as the start-up criterion
STARTUP_TOLERANCE_DEG = 3.0

PROBES = ("ck", "ckb", "clk_i", "clk_ib", "clk_q", "clk_qb", "i", "ib", "q", "qb")
CURRENTS = ("vck", "vckb", "vqdiv", "vobuf")


def span(cycles):
    """Time that whole_cycles needs for `cycles` output cycles from any start, with a quarter cycle to spare."""
    return (cycles + 2.25) * 2 * PERIOD


def schedule():
    release = PD_HOLD
    main = release + SETTLE_CYCLES * PERIOD
    low = main + span(CYCLES)
    high = low + SUPPLY_EDGE + SUPPLY_SETTLE + span(SUPPLY_CYCLES)
    stop = high + SUPPLY_EDGE + SUPPLY_SETTLE + span(SUPPLY_CYCLES)
    return {"release": release, "main": main, "low": low, "high": high, "stop": stop}


def supply_pwl(times, vdd):
    low, high = vdd * (1 - SUPPLY_SHARE), vdd * (1 + SUPPLY_SHARE)
    points = [(0, vdd), (times["low"], vdd), (times["low"] + SUPPLY_EDGE, low), (times["high"], low),
              (times["high"] + SUPPLY_EDGE, high)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def deck(header, netlist, extra, cells, vdd):
    times = schedule()
    release = times["release"]
    supply = supply_pwl(times, vdd)
    lines = [f"* qdiv alone, ck at {CLOCK_HZ / 1e6:g} MHz", f".include {header}", f".include {netlist}", *extra,
             sim.kit_gates_defined(netlist, quadpath.CLOCK_CELLS), ".options method=trap",
             "vclock vdd_clock 0 {vdd}", f"vqdiv vdd_qdiv 0 {supply}", f"vobuf vdd_obuf 0 {supply}",
             f"vpd pd 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + PD_EDGE:.6g} 0)",
             *quadpath.kit_clock(CLOCK_HZ, release, "vdd_clock"),
             f"cwck ck 0 {quadpath.CLOCK_ROUTE_FF}f", f"cwckb ckb 0 {quadpath.CLOCK_ROUTE_FF}f",
             *quadpath.divider_and_loads(cells, "pd", "vdd_qdiv", "vdd_obuf"),
             # a balanced latch must not start at its metastable point
             ".ic v(xqdiv.x)=0 v(xqdiv.xb)={vdd}",
             ".control", quadpath.OPERATING_POINT_FALLBACK,
             f"tran {STEP:.3g} {times['stop']:.6g} 0 {STEP:.3g}",
             "wrdata waves.txt " + " ".join([f"v({net})" for net in PROBES] + [f"i({name})" for name in CURRENTS]),
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", times


def read(folder):
    names = [f"v({net})" for net in PROBES] + [f"i({name})" for name in CURRENTS]
    columns = sim.read_wrdata(folder / "waves.txt", names)
    waves = {"time": columns["time"]}
    waves.update({net: columns[f"v({net})"] for net in PROBES})
    waves.update({name: columns[f"i({name})"] for name in CURRENTS})
    return waves


def supply_point(waves, start, vdd, cycles):
    run = quadpath.whole_cycles(waves, start, cycles, vdd)
    quadpath.check_division(run, vdd)
    spacing = clockmeasure.spacing_deg(run["time"], run["clk_i"], run["clk_q"], vdd / 2, "rise", cycles)
    return spacing, clock_to_output(waves, run, vdd / 2)


def clock_to_output(waves, run, level):
    """Mean delay from ck's rise to clk_i's, over the run's I edges; ck is read from the whole waveform
    because the rise that starts the run's first I edge comes before the run."""
    ck_rises = clockmeasure.crossings(waves["time"], waves["ck"], level, "rise")
    return clockmeasure.delay(ck_rises, clockmeasure.crossings(run["time"], run["clk_i"], level, "rise"))


def measure(waves, times, vdd, notes=None):
    """The bench's figures; a circuit that does not divide or never comes into order is noted in notes."""
    notes = [] if notes is None else notes
    level = vdd / 2

    # settled, at the corner's supply
    run, figures, failure = quadpath.settled(waves, times["main"], times["low"], CYCLES, vdd)
    if run["time"][-1] > times["low"]:
        raise ValueError("the settled window runs into the supply step")
    if failure:
        notes.append(f"{failure}, so iq_error_deg reads {quadpath.NOT_HALVED_DEG:g}")
    first, last = run["time"][0], run["time"][-1]
    figures["qdiv_current_ma"] = 1e3 * quadpath.mean_current(run["time"], run["vqdiv"], first, last)
    figures["obuf_current_ma"] = 1e3 * quadpath.mean_current(run["time"], run["vobuf"], first, last)
    figures["ck_cap_ff"] = 1e15 * quadpath.switching_cap(run["time"], run["ck"], run["vck"], level, vdd)
    figures["ckb_cap_ff"] = 1e15 * quadpath.switching_cap(run["time"], run["ckb"], run["vckb"], level, vdd)
    figures["ck_rise_ps"], figures["ck_fall_ps"] = (1e12 * value for value in clockmeasure.edge_times(
        run["time"], run["ck"], 0.2 * vdd, 0.8 * vdd, 2 * CYCLES))
    figures["ck_duty_pct"] = clockmeasure.duty_cycle_pct(run["time"], run["ck"], level, 2 * CYCLES)

    # pd with the clock still
    held = quadpath.window(waves, LEAK_FROM, times["release"])
    figures["pd_output_max_mv"] = 1e3 * max(float(held[net].max()) for net in quadpath.PINS + quadpath.OUTPUTS)
    figures["pd_qdiv_leak_na"] = 1e9 * quadpath.mean_current(held["time"], held["vqdiv"], LEAK_FROM, times["release"])
    figures["pd_obuf_leak_na"] = 1e9 * quadpath.mean_current(held["time"], held["vobuf"], LEAK_FROM, times["release"])

    # start-up from the release of pd; where order never comes, every ck cycle up to the window's end
    started = quadpath.window(waves, times["release"], last)
    ck_rises = clockmeasure.crossings(started["time"], started["ck"], level, "rise")
    release = times["release"] + PD_EDGE / 2
    if failure:
        figures["startup_ck_cycles"] = clockmeasure.edges_between(ck_rises, release, last)
        return figures
    rises = [clockmeasure.crossings(started["time"], started[name], level, "rise")
             for name in ("clk_i", "clk_q", "clk_ib", "clk_qb")]
    try:
        figures["startup_ck_cycles"] = clockmeasure.startup_cycles(ck_rises, release, rises, 2 * PERIOD,
                                                                   STARTUP_TOLERANCE_DEG)
    except clockmeasure.OutOfOrder:
        figures["startup_ck_cycles"] = clockmeasure.edges_between(ck_rises, release, last)
        notes.append(f"the outputs never come into quadrature order within {STARTUP_TOLERANCE_DEG:g} deg, "
                     "so startup_ck_cycles counts every ck cycle of the run")

    # the block's supply at -5% and +5%, the clock drivers at the corner's
    try:
        low_spacing, low_delay = supply_point(waves, times["low"] + SUPPLY_EDGE + SUPPLY_SETTLE,
                                              vdd * (1 - SUPPLY_SHARE), SUPPLY_CYCLES)
        high_spacing, high_delay = supply_point(waves, times["high"] + SUPPLY_EDGE + SUPPLY_SETTLE,
                                                vdd * (1 + SUPPLY_SHARE), SUPPLY_CYCLES)
    except quadpath.DivisionError as error:
        notes.append(f"at {SUPPLY_SHARE:.0%} off the supply {error}, so the supply figures are left out")
    else:
        swing = 2 * SUPPLY_SHARE * vdd
        figures["iq_supply_deg_per_v"] = (high_spacing - low_spacing) / swing
        figures["ck_to_i_pushing_ps_per_v"] = 1e12 * (high_delay - low_delay) / swing
    figures["ck_to_i_delay_ps"] = 1e12 * clock_to_output(waves, run, level)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, help="mismatch seed, for runs outside signoff")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate qdiv's schematic instead of its extraction, outside signoff")
    args = parser.parse_args()

    name = "qdiv_alone" if args.seed is None else f"qdiv_alone/seed{args.seed}"
    folder = sim.work_folder(name + ("/schematic" if args.schematic else ""))
    vdd = sim.corner_value("vdd")
    header = quadpath.seeded_header(folder, args.seed)
    netlist = sim.netlist_path(folder, schematic=args.schematic, cells=quadpath.CLOCK_CELLS)
    extra = quadpath.leaf_includes(netlist, ["obuf"], folder)
    cells = quadpath.ports([netlist] + [line.split()[1] for line in extra])

    text, times = deck(header, netlist, extra, cells, vdd)
    quadpath.run(text, folder, "qdiv_alone")
    notes = []
    figures = measure(read(folder), times, vdd, notes)

    quadpath.print_figures(figures, ("iq_error_deg", "duty_error_pct"))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    for note in notes:
        print(f"qdiv_alone: {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, ValueError, OSError) as error:
        sys.exit(f"qdiv_alone: {error}")
