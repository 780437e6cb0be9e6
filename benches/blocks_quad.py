#!/usr/bin/env python3
"""qdiv with four obuf into 200 fF at one corner, from kit-inverter clocks."""

import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

import clockmeasure
import sim

LOAD_FF = 200
ROUTE_FF = 5.5
EDGE_PS = 50
CYCLES = 12
OUTPUTS = ("clk_i", "clk_ib", "clk_q", "clk_qb")
PROBES = ["v(ck)", "v(ckb)", "v(clk_i)", "v(clk_ib)", "v(clk_q)", "v(clk_qb)",
          "i(vck)", "i(vckb)", "i(vqdiv)", "i(vobuf)"]

LIMITS = {"iq_error_deg": 3.0, "duty_error_pct": 2.0}
EDGE_LIMIT_PS = 150


def timing(clock_mhz):
    clock = 1e-6 / clock_mhz
    settle = 6 * clock
    window = 2 * clock * (CYCLES + 2)
    return clock, settle, window


def deck(clock_mhz, header, netlist, vdd):
    clock, settle, window = timing(clock_mhz)
    pd_at = settle + window
    stop = pd_at + 8 * clock
    edge = EDGE_PS * 1e-12
    high = clock / 2 - edge
    step = min(2e-12, clock / 400)
    return f"""* qdiv and obuf, ck at {clock_mhz:g} MHz
.include {header}
.include {netlist}
.options method=trap

* supplies, split for current
vclock vdd_clock 0 {{vdd}}
vqdiv vdd_qdiv 0 {{vdd}}
vobuf vdd_obuf 0 {{vdd}}
vpd pd 0 pwl(0 0 {pd_at:.6g} 0 {pd_at + 100e-12:.6g} {{vdd}})

* complementary sources through two kit inverters each, 20 um route to qdiv
vsource a 0 pulse(0 {{vdd}} 0 {edge:.6g} {edge:.6g} {high:.6g} {clock:.6g})
vsourceb ab 0 pulse({{vdd}} 0 0 {edge:.6g} {edge:.6g} {high:.6g} {clock:.6g})
xa1 a 0 0 vdd_clock vdd_clock a1 sky130_fd_sc_hd__inv_2
xa2 a1 0 0 vdd_clock vdd_clock ck_drive sky130_fd_sc_hd__inv_4
xb1 ab 0 0 vdd_clock vdd_clock ab1 sky130_fd_sc_hd__inv_2
xb2 ab1 0 0 vdd_clock vdd_clock ckb_drive sky130_fd_sc_hd__inv_4
cwck ck_drive 0 4f
cwckb ckb_drive 0 4f
vck ck_drive ck 0
vckb ckb_drive ckb 0

xqdiv ck ckb pd i ib q qb vdd_qdiv 0 qdiv

* routes to the buffers and the pin loads
cwi i 0 {ROUTE_FF}f
cwib ib 0 {ROUTE_FF}f
cwq q 0 {ROUTE_FF}f
cwqb qb 0 {ROUTE_FF}f
xobuf_i i clk_i vdd_obuf 0 obuf
xobuf_ib ib clk_ib vdd_obuf 0 obuf
xobuf_q q clk_q vdd_obuf 0 obuf
xobuf_qb qb clk_qb vdd_obuf 0 obuf
cload_i clk_i 0 {LOAD_FF}f
cload_ib clk_ib 0 {LOAD_FF}f
cload_q clk_q 0 {LOAD_FF}f
cload_qb clk_qb 0 {LOAD_FF}f

* first state, so a balanced latch never starts at its metastable point
.ic v(xqdiv.x)=0 v(xqdiv.xb)={vdd:g}

.control
tran {step:.3g} {stop:.6g} 0 {step:.3g}
wrdata waves.txt {' '.join(PROBES)}
quit
.endc
.end
"""


def simulate(clock_mhz, folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    vdd = sim.corner_value("vdd")
    sim.run(deck(clock_mhz, header, netlist, vdd), folder, "quad")
    return sim.read_wrdata(folder / "waves.txt", PROBES)


def inside(waves, start, stop):
    keep = (waves["time"] >= start) & (waves["time"] <= stop)
    return {name: values[keep] for name, values in waves.items()}


def mean_current(time, current, start, stop):
    keep = (time >= start) & (time <= stop)
    return -numpy.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def switching_cap(time, voltage, current, level, vdd):
    """Charge drawn over each rising edge, from a quarter cycle before to a quarter cycle after, over vdd."""
    rising = clockmeasure.crossings(time, voltage, level, "rise")
    quarter = numpy.mean(numpy.diff(rising)) / 4
    charge = []
    for moment in rising[1:-1]:
        keep = (time >= moment - quarter) & (time <= moment + quarter)
        charge.append(numpy.trapezoid(current[keep], time[keep]))
    return float(numpy.mean(charge)) / vdd


def measure(waves, clock_mhz, vdd):
    clock, settle, window = timing(clock_mhz)
    level = vdd / 2
    run = inside(waves, settle, settle + window)
    time = run["time"]
    out = {name: run[f"v({name})"] for name in OUTPUTS}
    figures = {}

    # spacing and duty
    spacing = {}
    for edge in ("rise", "fall"):
        spacing[f"iq_{edge}"] = clockmeasure.spacing_deg(time, out["clk_i"], out["clk_q"], level, edge, CYCLES)
        spacing[f"ibqb_{edge}"] = clockmeasure.spacing_deg(time, out["clk_ib"], out["clk_qb"], level, edge, CYCLES)
    figures["iq_spacing_rise_deg"] = spacing["iq_rise"]
    figures["iq_spacing_fall_deg"] = spacing["iq_fall"]
    figures["iq_error_deg"] = clockmeasure.worst_deviation([spacing["iq_rise"], spacing["iq_fall"]], 90)
    figures["ibqb_error_deg"] = clockmeasure.worst_deviation([spacing["ibqb_rise"], spacing["ibqb_fall"]], 90)
    duty = [clockmeasure.duty_cycle_pct(time, out[name], level, CYCLES) for name in OUTPUTS]
    figures["duty_error_pct"] = clockmeasure.worst_deviation(duty, 50)
    figures["output_mhz"] = 1e-6 / clockmeasure.period(time, out["clk_i"], level, CYCLES)
    if abs(figures["output_mhz"] - clock_mhz / 2) > 0.01 * clock_mhz:
        raise sim.SimulationError(f"outputs run at {figures['output_mhz']:.1f} MHz, not half of {clock_mhz} MHz")

    # clock as delivered
    figures["ck_duty_pct"] = clockmeasure.duty_cycle_pct(time, run["v(ck)"], level, CYCLES)
    ck_rise = clockmeasure.crossings(time, run["v(ck)"], level, "rise")
    ckb_fall = clockmeasure.crossings(time, run["v(ckb)"], level, "fall")
    ckb_fall = numpy.array([ckb_fall[numpy.argmin(numpy.abs(ckb_fall - moment))] for moment in ck_rise])
    figures["ck_crossing_ps"] = 1e12 * float(numpy.mean(ckb_fall - ck_rise))

    # edges at the pins
    edges = [clockmeasure.edge_times(time, out[name], 0.2 * vdd, 0.8 * vdd, CYCLES) for name in OUTPUTS]
    figures["edge_rise_ps"] = 1e12 * max(rise for rise, _ in edges)
    figures["edge_fall_ps"] = 1e12 * max(fall for _, fall in edges)

    # supply current over whole output cycles
    starts = clockmeasure.crossings(time, out["clk_i"], level, "rise")
    first, last = starts[0], starts[-1]
    figures["qdiv_current_ma"] = 1e3 * mean_current(time, run["i(vqdiv)"], first, last)
    figures["obuf_current_ma"] = 1e3 * mean_current(time, run["i(vobuf)"], first, last)

    # switching input capacitance
    figures["ck_cap_ff"] = 1e15 * switching_cap(time, run["v(ck)"], run["i(vck)"], level, vdd)
    figures["ckb_cap_ff"] = 1e15 * switching_cap(time, run["v(ckb)"], run["i(vckb)"], level, vdd)

    # pd: the last five clock cycles must hold every output low
    held = inside(waves, waves["time"][-1] - 5 * clock, waves["time"][-1])
    figures["pd_output_max_v"] = max(float(numpy.max(held[f"v({name})"])) for name in OUTPUTS)
    figures["pd_qdiv_current_ua"] = 1e6 * mean_current(held["time"], held["i(vqdiv)"], held["time"][0],
                                                        held["time"][-1])
    return figures


def failures(figures, suffix, corner, vdd):
    found = []
    for name, limit in LIMITS.items():
        if figures[name] > limit:
            found.append(f"{name}{suffix} {figures[name]:.3g} over {limit}")
    if corner == "tt" and max(figures["edge_rise_ps"], figures["edge_fall_ps"]) > EDGE_LIMIT_PS:
        found.append(f"edge{suffix} over {EDGE_LIMIT_PS} ps")
    if figures["pd_output_max_v"] > 0.1 * vdd:
        found.append(f"pd{suffix} leaves an output at {figures['pd_output_max_v']:.2f} V")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mismatch", type=int, default=0, metavar="N",
                        help="also run seeds 1 to N with the kit's mismatch at 1.0 GHz")
    args = parser.parse_args()

    corner = sim.corner_name()
    vdd = sim.corner_value("vdd")
    folder = sim.work_folder("quad")
    header = sim.header_path(folder)
    netlist = sim.netlist_path(folder)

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
        return suffix, measure(simulate(clock_mhz, place, deck_header, netlist), clock_mhz, vdd)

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
            print(f"{name}_mismatch_worst = {max(figures[name] for figures in samples):.4g}")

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
