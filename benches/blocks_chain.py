#!/usr/bin/env python3
"""Oscillator current chain (bias and vco_dac, ring attached) at one corner (DITRA_CORNER), run by hand."""

import argparse
import math
import resource
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import sim  # noqa: E402

VMID = 0.9
SUPPLY_RANGE = (1.71, 1.89)
POLE_VCTRL = (0.45, 0.65, 0.9, 1.15, 1.35)
CURVE_VCTRL = (0.0, 0.45, 0.65, 0.9, 1.15, 1.35)
SPOT_HZ = 1e6
FLAT_SWEEP = (20, 1e3, 3e8)
FLAT_LOW_HZ = 1e3
FLAT_LOOP_HZ = 2e6
SETTLE_TOLERANCE = 0.01
MID_CODE = 24
# the ring's supply node while it runs, only to load the DAC in the start-up runs
VTOP_REPLICA = 1.15

# start-up cases: supply ramp time, or None for a release of pd at full supply
STARTUP_CASES = {"ramp_1us": 1e-6, "ramp_100us": 100e-6, "pd_release": None}
STARTUP_WAIT = 1e-6
STARTUP_AFTER = {"ramp_1us": 15e-6, "ramp_100us": 30e-6, "pd_release": 15e-6}


# measurements
def _pair(first, second, names):
    if first is None or second is None:
        raise ValueError(f"{names} missing")
    first = numpy.asarray(first, dtype=float)
    second = numpy.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or first.size < 2:
        raise ValueError(f"{names} must be two one-dimensional arrays of one length, at least two points")
    if not (numpy.all(numpy.isfinite(first)) and numpy.all(numpy.isfinite(second))):
        raise ValueError(f"{names} hold NaN or infinity")
    if numpy.any(numpy.diff(first) <= 0):
        raise ValueError(f"{names.split()[0]} is not strictly increasing")
    return first, second


def settle_time(time, values, start, tolerance=SETTLE_TOLERANCE):
    """Time after start from which values stay within tolerance of their last value."""
    time, values = _pair(time, values, "time and values")
    final = values[-1]
    if final == 0:
        raise ValueError("final value is zero, so no relative band exists")
    outside = numpy.nonzero(numpy.abs(values / final - 1) > tolerance)[0]
    tail = time >= time[-1] - 0.1 * (time[-1] - start)
    if numpy.any(numpy.abs(values[tail] / final - 1) > tolerance / 2):
        raise ValueError("still moving over the last tenth of the run")
    if outside.size == 0:
        return 0.0
    return max(time[outside[-1] + 1] - start, 0.0)


def corner_frequency(frequency, magnitude):
    """First frequency where the magnitude falls to 1/sqrt(2) of its lowest-frequency value, log-interpolated."""
    frequency, magnitude = _pair(frequency, magnitude, "frequency and magnitude")
    if numpy.any(frequency <= 0) or numpy.any(magnitude < 0):
        raise ValueError("frequency must be positive and magnitude not negative")
    level = magnitude[0] / math.sqrt(2)
    if level <= 0:
        raise ValueError("no response at the lowest frequency")
    below = numpy.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise ValueError(f"the response stays above -3 dB up to {frequency[-1]:.3g} Hz")
    index = below[0]
    f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
    m0, m1 = magnitude[index - 1], magnitude[index]
    return math.exp(f0 + (level - m0) / (m1 - m0) * (f1 - f0))


def spot_density(frequency, density, at=SPOT_HZ):
    """Noise density at one frequency, interpolated in log-log."""
    frequency, density = _pair(frequency, density, "frequency and density")
    if numpy.any(frequency <= 0) or numpy.any(density <= 0):
        raise ValueError("frequency and density must be positive")
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:.3g} Hz lies outside {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    return float(numpy.exp(numpy.interp(math.log(at), numpy.log(frequency), numpy.log(density))))


def gain_ratio(frequency, magnitude, low=FLAT_LOW_HZ, high=FLAT_LOOP_HZ):
    """Gain at low over gain at high, each interpolated in log-log."""
    frequency, magnitude = _pair(frequency, magnitude, "frequency and magnitude")
    if numpy.any(frequency <= 0) or numpy.any(magnitude <= 0):
        raise ValueError("frequency and magnitude must be positive")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError(f"{low:.3g} and {high:.3g} Hz must lie in order within {frequency[0]:.3g} to "
                         f"{frequency[-1]:.3g} Hz")
    log_f, log_m = numpy.log(frequency), numpy.log(magnitude)
    at_low, at_high = (numpy.interp(math.log(value), log_f, log_m) for value in (low, high))
    return float(math.exp(at_low - at_high))


def pushing_pct_per_v(f_low, f_high, f_nominal, v_low=SUPPLY_RANGE[0], v_high=SUPPLY_RANGE[1]):
    """Frequency change per volt of supply, in percent of the nominal frequency."""
    values = (f_low, f_high, f_nominal, v_low, v_high)
    if any(value is None or not math.isfinite(value) for value in values):
        raise ValueError("a frequency or supply is missing")
    if min(f_low, f_high, f_nominal) <= 0 or v_high <= v_low:
        raise ValueError("frequencies must be positive and the supplies in order")
    return (f_high - f_low) / (v_high - v_low) / f_nominal * 100


def drift_pct(f_cold, f_hot):
    """f(hot) / f(cold) - 1, in percent."""
    if f_cold is None or f_hot is None or not (math.isfinite(f_cold) and math.isfinite(f_hot)):
        raise ValueError("a frequency is missing")
    if f_cold <= 0 or f_hot <= 0:
        raise ValueError("frequencies must be positive")
    return (f_hot / f_cold - 1) * 100


def largest_magnitude(values):
    """Key and signed value of the entry of largest magnitude."""
    if not values:
        raise ValueError("no values")
    for key, value in values.items():
        if value is None or not math.isfinite(value):
            raise ValueError(f"{key} is missing")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


# decks
def ties(band, pd=False, filt_byp=False):
    """Band bits, pd and filt_byp tied to the rails through 1 ohm, so they follow a swept supply."""
    lines = [f"r_b{bit} b{bit} {'vdd' if band >> bit & 1 else '0'} 1" for bit in range(5)]
    lines += [f"r_pd pd {'vdd' if pd else '0'} 1", f"r_fb filt_byp {'vdd' if filt_byp else '0'} 1"]
    return lines


def chain_deck(header, netlist, band, vctrl, supply, body, title):
    """bias and vco_dac with the ring and the mid-code bank on the tail, vcobuf on its own supply."""
    lines = [f"* current chain, {title}", f".include {header}", f".include {netlist}",
             f"vdd vdd 0 {supply}", f"vbuf vdd_buf 0 {supply}", f"vload vload 0 {supply}",
             f"vctrl vctrl 0 {vctrl} ac 1"]
    lines += ties(band)
    lines += ["xbias pd ibias_vco ibias_cp ibias_winc vmid vwl vwh vdd 0 bias",
              "vref ibias_vco ibias_dac 0",
              "xdac b0 b1 b2 b3 b4 vctrl ibias_dac pd filt_byp itail vdd 0 vco_dac",
              "vsense itail vtop 0",
              "hsense tail_sense 0 vsense 1",
              "xring vtop p1 n1 p2 n2 p3 n3 0 ring",
              f"xon p1 n1 p2 n2 p3 n3 vdd vdd 0 varunit m={MID_CODE}",
              f"xoff p1 n1 p2 n2 p3 n3 0 vdd 0 varunit m={48 - MID_CODE}",
              "xbuf p3 n3 0 ck ckb ckd vdd_buf 0 vcobuf"]

    # the vco level's routes, the next stages and the pump and comparator diodes
    lines += ["cw_vtop vtop 0 4f", "cw_p1 p1 0 22.6f", "cw_n1 n1 0 22.6f", "cw_p2 p2 0 22.6f", "cw_n2 n2 0 22.6f",
              "cw_p3 p3 0 25.9f", "cw_n3 n3 0 25.9f", "cw_ibias ibias_vco 0 31f", "cw_vctrl vctrl 0 31f",
              "xqck ck 0 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1 m=1",
              "xqckb ckb 0 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1 m=1",
              "xdckd ckd 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1",
              "xcp ibias_cp ibias_cp vload vload sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 mult=1 m=1",
              "xwinc ibias_winc ibias_winc vload vload sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 mult=1 m=1"]
    return "\n".join(lines + [".control"] + body + [".endc", ".end"]) + "\n"


def startup_deck(header, netlist, band, supply, case):
    """bias with the DAC on a fixed ring-node replica, from a supply ramp or a release of pd."""
    ramp = STARTUP_CASES[case]
    if ramp is None:
        stop = STARTUP_WAIT + STARTUP_AFTER[case]
        supply_line = f"vdd vdd 0 {supply}"
        pd_line = f"vpd pd 0 pwl(0 {supply} {STARTUP_WAIT} {supply} {STARTUP_WAIT + 1e-9} 0)"
    else:
        stop = ramp + STARTUP_AFTER[case]
        supply_line = f"vdd vdd 0 pwl(0 0 {ramp} {supply})"
        pd_line = "vpd pd 0 0"

    # the logic holds filt_byp high until the band search ends
    lines = [f"* bias start-up, {case}", f".include {header}", f".include {netlist}", supply_line, pd_line,
             f"r_fb filt_byp vdd 1", "vctrl vctrl 0 0.9"]
    lines += [f"r_b{bit} b{bit} {'vdd' if band >> bit & 1 else '0'} 1" for bit in range(5)]
    lines += ["xbias pd ibias_vco ibias_cp ibias_winc vmid vwl vwh vdd 0 bias",
              "vref ibias_vco ibias_dac 0",
              "xdac b0 b1 b2 b3 b4 vctrl ibias_dac pd filt_byp itail vdd 0 vco_dac",
              f"vtop itail 0 {VTOP_REPLICA}",
              "xcp ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 mult=1 m=1",
              "xwinc ibias_winc ibias_winc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 mult=1 m=1",
              "cw_ibias ibias_vco 0 31f", "cw_vmid vmid 0 24f", "cw_vwl vwl 0 25f", "cw_vwh vwh 0 25f",
              ".option method=gear", ".control",
              f"tran 5n {stop:.6g} 0 {min(20e-9, stop / 2000):.4g}",
              f"wrdata startup_{case}.txt i(vref) i(vtop)", ".endc", ".end"]
    return "\n".join(lines) + "\n", (STARTUP_WAIT if ramp is None else 0.0)


# runs
def read_columns(path, count):
    path = Path(path)
    if not path.exists():
        raise sim.SimulationError(f"{path} was not written")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise sim.SimulationError(f"{path.name} has {data.shape[1]} columns, expected {2 * count}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def reference(context, band):
    """Reference current into the DAC diode at the corner's supply and its change over 1.71 to 1.89 V."""
    header, netlist, supply, folder = context
    body = [f"dc vdd {SUPPLY_RANGE[0]} {SUPPLY_RANGE[1]} 0.01", f"wrdata {folder / 'reference.txt'} i(vref)"]
    sim.run(chain_deck(header, netlist, band, VMID, supply, body, "supply sweep"), folder, "reference")
    swept, (current,) = read_columns(folder / "reference.txt", 1)
    current = -current
    if numpy.any(current <= 0):
        raise ValueError("the reference current is not flowing")
    at_corner = float(numpy.interp(supply, swept, current))
    change = (numpy.interp(SUPPLY_RANGE[1], swept, current) / numpy.interp(SUPPLY_RANGE[0], swept, current) - 1)
    return {"ref_ua": at_corner * 1e6, "ref_supply_pct": float(change * 100)}


def tail_noise(context, band, name):
    """Tail current, its noise at 1 MHz and the chain's supply current, ring attached, default solver."""
    header, netlist, supply, folder = context
    body = ["op", f"print i(vsense) i(vdd) > {folder / f'noise_op_{name}.txt'}",
            "noise v(tail_sense) vctrl dec 10 1e5 1e7 1", "setplot noise1",
            f"wrdata {folder / f'noise_{name}.txt'} onoise_spectrum"]
    sim.run(chain_deck(header, netlist, band, VMID, supply, body, f"noise, band {band}"), folder, f"noise_{name}")
    frequency, (density,) = read_columns(folder / f"noise_{name}.txt", 1)
    operating = {}
    for line in (folder / f"noise_op_{name}.txt").read_text().splitlines():
        if "=" in line:
            key, value = line.split("=")
            operating[key.strip()] = float(value)
    if set(operating) != {"i(vsense)", "i(vdd)"}:
        raise ValueError(f"operating point of the noise run not read: {sorted(operating)}")
    return {"tail_ma": operating["i(vsense)"] * 1e3, "chain_power_mw": -operating["i(vdd)"] * supply * 1e3,
            "noise_pa": spot_density(frequency, density) * 1e12}


def vtoi_pole(context, band):
    """-3 dB frequency of the tail current against vctrl at each control voltage, ring attached."""
    header, netlist, supply, folder = context
    body = []
    for index, vctrl in enumerate(POLE_VCTRL):
        body += [f"alter vctrl dc={vctrl}", "ac dec 20 1e5 3e9", f"wrdata {folder / f'pole_{index}.txt'} i(vsense)"]
    sim.run(chain_deck(header, netlist, band, VMID, supply, body, f"V-to-I pole, band {band}"), folder, "pole")
    poles = {}
    for index, vctrl in enumerate(POLE_VCTRL):
        path = folder / f"pole_{index}.txt"
        if not path.exists():
            raise sim.SimulationError(f"{path} was not written")
        data = numpy.loadtxt(path, ndmin=2)
        if data.shape[1] != 3:
            raise sim.SimulationError(f"{path.name} has {data.shape[1]} columns, expected 3")
        poles[vctrl] = corner_frequency(data[:, 0], numpy.hypot(data[:, 1], data[:, 2]))
    return poles


def vtoi_flatness(context, band, vctrl):
    """Tail current against vctrl from 1 kHz, filt_byp low, and one pole and a delay fitted to it."""
    from model import fits

    header, netlist, supply, folder = context
    points, low, high = FLAT_SWEEP
    body = [f"ac dec {points} {low:g} {high:g}", f"wrdata {folder / 'flat.txt'} i(vsense)"]
    sim.run(chain_deck(header, netlist, band, vctrl, supply, body, f"V-to-I flatness, band {band}"), folder, "flat")
    path = folder / "flat.txt"
    if not path.exists():
        raise sim.SimulationError(f"{path} was not written")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 3:
        raise sim.SimulationError(f"{path.name} has {data.shape[1]} columns, expected 3")
    frequency, transfer = data[:, 0], data[:, 1] + 1j * data[:, 2]
    magnitude = numpy.abs(transfer)
    values = {f"flat_gain_ma_per_v_at_{at:g}_hz": float(numpy.interp(math.log(at), numpy.log(frequency), magnitude)) * 1e3
              for at in (1e3, 1e4, 1e5, 1e6, FLAT_LOOP_HZ)}
    values["flat_gain_ratio"] = gain_ratio(frequency, magnitude)
    try:
        found = fits.fit_pole(frequency, transfer)
        values.update(flat_pole_mhz=found["pole_hz"] / 1e6, flat_delay_ps=found["vtoi_delay_s"] * 1e12)
    except fits.FitError as error:
        print(f"flatness fit: {error}", file=sys.stderr)
        values["flat_fit_ok"] = 0.0
    else:
        values["flat_fit_ok"] = 1.0
    return values


def vtoi_curve(context, band):
    """Tail current over vctrl, ring attached."""
    header, netlist, supply, folder = context
    body = ["dc vctrl 0 1.8 0.01", f"wrdata {folder / 'curve.txt'} i(vsense)"]
    sim.run(chain_deck(header, netlist, band, VMID, supply, body, f"V-to-I curve, band {band}"), folder, "curve")
    swept, (current,) = read_columns(folder / "curve.txt", 1)
    return swept, current


def startup(context, band, case):
    """Time from the ramp start or the pd release until the reference is within 1% of its final value."""
    header, netlist, supply, folder = context
    text, start = startup_deck(header, netlist, band, supply, case)
    sim.run(text, folder, f"startup_{case}")
    time, (reference_current, tail) = read_columns(folder / f"startup_{case}.txt", 2)
    return {"reference_us": settle_time(time, -reference_current, start) * 1e6,
            "tail_us": settle_time(time, tail, start) * 1e6}


def context_for(name):
    folder = sim.work_folder(name)
    return sim.header_path(folder), sim.netlist_path(folder), sim.corner_value("vdd"), folder


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, default=16, help="band code for the DC, noise and pole runs")
    parser.add_argument("--startup", action="store_true", help="only the three start-up cases")
    parser.add_argument("--flatness", type=float, metavar="VCTRL",
                        help="only the .ac of the tail from 1 kHz at this vctrl, filt_byp low")
    arguments = parser.parse_args()
    context = context_for("chain")
    values = {}
    if arguments.flatness is not None:
        values.update(vtoi_flatness(context, arguments.band, arguments.flatness))
    elif not arguments.startup:
        values.update(reference(context, arguments.band))
        values.update(tail_noise(context, arguments.band, "band"))
        swept, current = vtoi_curve(context, arguments.band)
        for vctrl in CURVE_VCTRL:
            values[f"tail_ma_at_{vctrl:.2f}_v"] = float(numpy.interp(vctrl, swept, current)) * 1e3
        slope = numpy.gradient(current, swept) / current
        for vctrl in POLE_VCTRL:
            values[f"dlni_dv_at_{vctrl:.2f}_v"] = float(numpy.interp(vctrl, swept, slope))
        for vctrl, pole in vtoi_pole(context, arguments.band).items():
            values[f"vtoi_pole_mhz_at_{vctrl:.2f}_v"] = pole / 1e6
    for case in STARTUP_CASES if arguments.flatness is None else ():
        for key, value in startup(context, arguments.band, case).items():
            values[f"startup_{case}_{key}"] = value
    where = "" if arguments.flatness is None else f", vctrl {arguments.flatness:g} V"
    print(f"# {sim.corner_name()}, band {arguments.band}{where}, schematic")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"chain check CPU {sum(usage.ru_utime + usage.ru_stime for usage in used):.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, OSError) as failure:
        print(f"chain check failed: {failure}", file=sys.stderr)
        sys.exit(1)
