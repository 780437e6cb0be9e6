#!/usr/bin/env python3
"""qdiv with four obuf into 200 fF at one corner, from kit-inverter clocks."""

import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

import clockmeasure
import quadpath
import sim

EDGE_LIMIT_PS = 150
CYCLES = 12
PROBES = ["v(ck)", "v(ckb)", "v(clk_i)", "v(clk_ib)", "v(clk_q)", "v(clk_qb)",
          "i(vck)", "i(vckb)", "i(vqdiv)", "i(vobuf)"]

LIMITS = {"iq_error_deg": 3.0, "duty_error_pct": 2.0}


def timing(clock_mhz):
    clock = 1e-6 / clock_mhz
    settle = 6 * clock
    window = 2 * clock * (CYCLES + 2)
    return clock, settle, window


def deck(clock_mhz, header, netlist, cells):
    clock, settle, window = timing(clock_mhz)
    pd_at = settle + window
    stop = pd_at + 8 * clock
    step = min(2e-12, clock / 400)
    lines = [f"* qdiv and obuf, ck at {clock_mhz:g} MHz", f".include {header}", f".include {netlist}",
             sim.kit_gates_defined(netlist, quadpath.CLOCK_CELLS), ".options method=trap",
             "vclock vdd_clock 0 {vdd}", "vqdiv vdd_qdiv 0 {vdd}", "vobuf vdd_obuf 0 {vdd}",
             f"vpd pd 0 pwl(0 0 {pd_at:.6g} 0 {pd_at + 100e-12:.6g} {{vdd}})",
             *quadpath.kit_clock(clock_mhz * 1e6, 0, "vdd_clock"),
             *quadpath.divider_and_loads(cells, "pd", "vdd_qdiv", "vdd_obuf"),
             # first state, so a balanced latch never starts at its metastable point
             ".ic v(xqdiv.x)=0 v(xqdiv.xb)={vdd}",
             ".control", f"tran {step:.3g} {stop:.6g} 0 {step:.3g}", f"wrdata waves.txt {' '.join(PROBES)}",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(clock_mhz, folder, header, netlist, cells):
    folder.mkdir(parents=True, exist_ok=True)
    sim.run(deck(clock_mhz, header, netlist, cells), folder, "quad")
    columns = sim.read_wrdata(folder / "waves.txt", PROBES)
    waves = {"time": columns["time"]}
    waves.update({name[2:-1]: values for name, values in columns.items() if name != "time"})
    return waves


def measure(waves, clock_mhz, vdd):
    clock, settle, window = timing(clock_mhz)
    level = vdd / 2
    run = quadpath.window(waves, settle, settle + window)
    time = run["time"]
    figures = quadpath.output_figures(run, vdd, CYCLES)
    halved = quadpath.division_failure(run, vdd) is None
    if halved and abs(figures["output_mhz"] - clock_mhz / 2) > 0.01 * clock_mhz:
        raise sim.SimulationError(f"outputs run at {figures['output_mhz']:.1f} MHz, not half of {clock_mhz} MHz")

    # clock as delivered
    figures["ck_duty_pct"] = clockmeasure.duty_cycle_pct(time, run["ck"], level, CYCLES)
    ck_rise = clockmeasure.crossings(time, run["ck"], level, "rise")
    ckb_fall = clockmeasure.crossings(time, run["ckb"], level, "fall")
    ckb_fall = numpy.array([ckb_fall[numpy.argmin(numpy.abs(ckb_fall - moment))] for moment in ck_rise])
    figures["ck_crossing_ps"] = 1e12 * float(numpy.mean(ckb_fall - ck_rise))

    # supply current over whole output cycles
    starts = clockmeasure.crossings(time, run["clk_i"], level, "rise")
    first, last = (starts[0], starts[-1]) if halved else (time[0], time[-1])
    figures["qdiv_current_ma"] = 1e3 * quadpath.mean_current(time, run["vqdiv"], first, last)
    figures["obuf_current_ma"] = 1e3 * quadpath.mean_current(time, run["vobuf"], first, last)

    # switching input capacitance
    figures["ck_cap_ff"] = 1e15 * quadpath.switching_cap(time, run["ck"], run["vck"], level, vdd)
    figures["ckb_cap_ff"] = 1e15 * quadpath.switching_cap(time, run["ckb"], run["vckb"], level, vdd)

    # pd: the last five clock cycles must hold every output low
    held = quadpath.window(waves, waves["time"][-1] - 5 * clock, waves["time"][-1])
    figures["pd_output_max_v"] = max(float(numpy.max(held[name])) for name in quadpath.OUTPUTS)
    figures["pd_qdiv_current_ua"] = 1e6 * quadpath.mean_current(held["time"], held["vqdiv"], held["time"][0],
                                                                 held["time"][-1])
    return figures


def failures(figures, suffix, corner, vdd):
    found = []
    if figures["iq_error_deg"] == quadpath.NOT_HALVED_DEG:
        found.append(f"outputs{suffix} do not halve the clock")
    for name, limit in LIMITS.items():
        if name not in figures:
            found.append(f"{name}{suffix} could not be measured")
        elif figures[name] > limit:
            found.append(f"{name}{suffix} {figures[name]:.3g} over {limit}")
    if corner == "tt" and max(figures.get("pin_rise_ps", 0), figures.get("pin_fall_ps", 0)) > EDGE_LIMIT_PS:
        found.append(f"edge{suffix} over {EDGE_LIMIT_PS} ps")
    if figures["pd_output_max_v"] > 0.1 * vdd:
        found.append(f"pd{suffix} leaves an output at {figures['pd_output_max_v']:.2f} V")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mismatch", type=int, default=0, metavar="N",
                        help="also run seeds 1 to N with the kit's mismatch at 1.0 GHz")
    parser.add_argument("--schematic", action="store_true", help="simulate qdiv's schematic instead of its extraction")
    args = parser.parse_args()

    corner = sim.corner_name()
    vdd = sim.corner_value("vdd")
    folder = sim.work_folder("blocks_quad/schematic" if args.schematic else "blocks_quad")
    header = sim.header_path(folder)
    netlist = sim.netlist_path(folder, schematic=args.schematic, cells=quadpath.CLOCK_CELLS)
    cells = quadpath.ports([netlist])

    jobs = [("", 1000, folder / "ck1000", header)]
    jobs.append(("_650", 650, folder / "ck650", header))
    for seed in range(1, args.mismatch + 1):
        seed_folder = folder / f"seed{seed}"
        seed_folder.mkdir(parents=True, exist_ok=True)
        seed_header = seed_folder / "header.spice"
        seed_header.write_text(sim.corner_header(corner, seed=seed))
        jobs.append((f"_seed{seed}", 1000, seed_folder, seed_header))

    # two ngspice processes at most
    def one(job):
        suffix, clock_mhz, place, deck_header = job
        return suffix, measure(simulate(clock_mhz, place, deck_header, netlist, cells), clock_mhz, vdd)

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, jobs))

    print(f"corner = {corner}")
    found = []
    for suffix, figures in results:
        for name, value in figures.items():
            print(f"{name}{suffix} = {value:.4g}")
        found += failures(figures, suffix, corner, vdd)

    samples = [figures for suffix, figures in results if suffix.startswith("_seed")]
    if samples:
        for name in LIMITS:
            values = [figures[name] for figures in samples if name in figures]
            if values:
                print(f"{name}_mismatch_worst = {max(values):.4g}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    for line in found:
        print(f"FAIL {line}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, ValueError) as error:
        sys.exit(f"blocks_quad: {error}")
