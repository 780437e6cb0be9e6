#!/usr/bin/env python3
"""Oscillator bench: bias and vco over bands, control voltage and bank codes."""

import json
import math
import resource
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks_chain  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402

OFFSET_WEIGHT = 10
BANDS = tuple(range(32))
VCTRL = (0.45, 0.9, 1.35)
VMID = 0.9
MID_CODE = 24
TARGETS = {13: 650e6, 20: 1000e6}
BANK_CODES = (0, 24, 48)
SKIP = 1
CYCLES = 10
STEPS_PER_CYCLE = 50
ATTEMPTS = 3
SIGNALS = ("v(xvco.p3)", "v(xvco.n3)", "v(xvco.vtop)", "v(ck)", "v(ckb)", "v(ckd)", "i(vdd)")

# typical-corner guess, used only to size the first runs
GUESS = (440e6, 0.6, 0.15)

# the supply and temperature ends for pushing and drift at fixed codes
SUPPLY_ENDS = blocks_chain.SUPPLY_RANGE
TEMPERATURE_ENDS = (-40.0, 125.0)


class Point:
    def __init__(self, band, vctrl, code, guess, margin, supply=None, temp=None):
        self.band, self.vctrl, self.code = band, vctrl, code
        self.guess, self.margin = guess, margin
        self.supply, self.temp = supply, temp

    @property
    def key(self):
        """Band, vctrl and code, with supply and temperature where they differ from the corner's."""
        base = (self.band, self.vctrl, self.code)
        return base if self.supply is None and self.temp is None else base + (self.supply, self.temp)

    @property
    def units_on(self):
        """The merged bank's static group and whether the step unit is on, for this code."""
        static = min(self.code, 47)
        return static, self.code > static

    def times(self, cycles=CYCLES):
        """Transient stop and largest step from the guessed frequency and its margin."""
        stop = (SKIP + cycles + 0.7) / (self.guess * (1 - self.margin))
        step = 1 / (STEPS_PER_CYCLE * self.guess * (1 + self.margin))
        return stop, step


def ring_frequency(time, positive, negative, skip=SKIP, cycles=CYCLES):
    """Mean frequency of a differential pair over `cycles` periods, after `skip` rising zero crossings."""
    if positive is None or negative is None:
        raise ValueError("a ring node is missing")
    difference = numpy.asarray(positive, dtype=float) - numpy.asarray(negative, dtype=float)
    edges = measure.crossings(time, difference, 0.0, "rise")[skip:]
    if edges.size < cycles + 1:
        raise ValueError(f"{edges.size} rising crossings after skipping {skip}, need {cycles + 1}")
    edges = edges[:cycles + 1]
    return cycles / (edges[-1] - edges[0]), (edges[0], edges[-1])


def edge_offset(time, first, second, level):
    """Mean time from each rising crossing of `first` to the nearest falling crossing of `second`."""
    rises = measure.crossings(time, first, level, "rise")
    falls = measure.crossings(time, second, level, "fall")
    if rises.size < 3 or falls.size < 3:
        raise ValueError("too few clock edges for the skew")
    index = numpy.searchsorted(falls, rises)
    after = falls[numpy.clip(index, 0, falls.size - 1)]
    before = falls[numpy.clip(index - 1, 0, falls.size - 1)]
    nearest = numpy.where(abs(after - rises) < abs(before - rises), after, before)
    return float(numpy.mean(nearest - rises))


def skew(time, clock, complement, level):
    """Larger offset of the two edge pairs of a complementary clock, rise against fall either way."""
    return max(abs(edge_offset(time, clock, complement, level)), abs(edge_offset(time, complement, clock, level)))


def deck(points, units_on, header, netlist, vdd, folder, tag, merged=True):
    """One ngspice session that runs the points in turn, all with the same static bank."""
    temp = sim.corner_value("temp")
    lines = [f"* oscillator bench, {tag}",
             f".include {header}", f".include {netlist}", f".include {sim.ROOT / 'spice/vco.spice'}",
             f"vdd vdd 0 {vdd}", "vpd pd 0 0", "vfb filt_byp 0 0", "vctrl vctrl 0 0.9", f"von bank_on 0 {vdd}",
             "vstep bank_step 0 0", "voff bank_off 0 0"]
    lines += [f"vb{bit} b{bit} 0 0" for bit in range(5)]
    lines.append("xbias pd ibias_vco ibias_cp ibias_winc vmid vwl vwh vdd 0 bias")
    if merged:
        lines.append("xvco b0 b1 b2 b3 b4 vctrl ibias_vco pd filt_byp bank_on bank_step bank_off ck ckb ckd vdd 0 "
                     f"vco_loop units_on={units_on}")
    else:
        controls = ["bank_on"] * units_on + ["bank_step"] + ["bank_off"] * (47 - units_on)
        lines.append(f"xvco b0 b1 b2 b3 b4 vctrl ibias_vco pd filt_byp {' '.join(controls)} ck ckb ckd vdd 0 vco")

    # next stages: pump and comparator mirror diodes, then the clock inputs as MIM dummies. The quadrature
    # divider takes about 34 fF at ck and the divider about 11 fF at ckd (tt, by .ac), routes added.
    lines += [f"vload vload 0 {vdd}",
              "xcp ibias_cp ibias_cp vload vload sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 "
              "nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1",
              "xwinc ibias_winc ibias_winc vload vload sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 "
              "ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1",
              "xqck ck 0 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1 m=1",
              "xqckb ckb 0 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1 m=1",
              "xdckd ckd 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1"]
    lines += ["cw_ck ck 0 17.5f", "cw_ckb ckb 0 17.5f", "cw_ckd ckd 0 13f", "cw_ibias_vco ibias_vco 0 31f",
              "cw_vctrl vctrl 0 31f", "cw_vmid vmid 0 24f", "cw_vwl vwl 0 25f", "cw_vwh vwh 0 25f"]

    # each run starts from the operating point with one ring stage held apart; the supply, the logic levels
    # and the temperature are set again for every point, since a pushing or drift point changes them
    lines += [".ic v(xvco.p1)=0 v(xvco.n1)=0.8", ".option method=trap", ".control", "set wr_singlescale",
              "save " + " ".join(SIGNALS)]
    for index, point in enumerate(points):
        stop, step = point.times()
        supply = vdd if point.supply is None else point.supply
        lines += [f"option temp={temp if point.temp is None else point.temp}"]
        lines += [f"alter {source} dc={supply}" for source in ("vdd", "vload", "von")]
        lines += [f"alter vb{bit} dc={supply if point.band >> bit & 1 else 0}" for bit in range(5)]
        lines += [f"alter vstep dc={supply if point.units_on[1] else 0}", f"alter vctrl dc={point.vctrl}",
                  f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                  f"wrdata {folder / f'{tag}_{index}.txt'} " + " ".join(SIGNALS)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_point(path, vdd):
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != len(SIGNALS) + 1:
        raise ValueError(f"{path.name} has {data.shape[1]} columns, expected {len(SIGNALS) + 1}")
    time = data[:, 0]
    columns = dict(zip(SIGNALS, data[:, 1:].T))
    frequency, (first, last) = ring_frequency(time, columns["v(xvco.p3)"], columns["v(xvco.n3)"])
    kept = (time >= first) & (time <= last)
    window = time[kept]

    # the buffer's coupling bias settles more slowly than the ring, so skew takes the second half
    settled = window >= (first + last) / 2
    swings = [(columns[f"v({net})"][kept].min(), columns[f"v({net})"][kept].max()) for net in ("ck", "ckd")]
    return {"f": frequency, "step_ratio": 1 / (frequency * numpy.max(numpy.diff(time))),
            "vtop": float(numpy.trapezoid(columns["v(xvco.vtop)"][kept], window) / (last - first)),
            "supply_ma": float(-numpy.trapezoid(columns["i(vdd)"][kept], window) / (last - first) * 1e3),
            "skew_ps": skew(window[settled], columns["v(ck)"][kept][settled], columns["v(ckb)"][kept][settled],
                            vdd / 2) * 1e12,
            "ck_full": bool(swings[0][0] < 0.1 * vdd and swings[0][1] > 0.9 * vdd),
            "ckd_full": bool(swings[1][0] < 0.1 * vdd and swings[1][1] > 0.9 * vdd)}


def retry_points(points, tag, run_group, read_point, key, describe):
    """Run the points in one session per static bank group, and rerun any that ended short or coarse.

    run_group(group, units_on, name) simulates a group; read_point(name, index, point) returns the
    point's frequency, its time steps a cycle and its result, or raises ValueError for a short run.
    A short run gets a longer window, a coarse one a guess at the measured frequency.
    """
    results = {}
    pending = list(points)
    for attempt in range(ATTEMPTS):
        failed = []
        for units_on in sorted({point.units_on[0] for point in pending}):
            group = [point for point in pending if point.units_on[0] == units_on]
            name = f"{tag}{attempt}_{units_on}"
            run_group(group, units_on, name)
            for index, point in enumerate(group):
                try:
                    frequency, steps, result = read_point(name, index, point)
                except ValueError as short:
                    failed.append((point, str(short)))
                    point.margin = min(2 * point.margin + 0.2, 0.6)
                    continue
                if steps < STEPS_PER_CYCLE:
                    failed.append((point, f"{steps:.0f} steps a cycle"))
                    point.guess, point.margin = frequency, 0.05
                    continue
                results[key(point)] = result
        pending = [point for point, _ in failed]
        if not pending:
            return results
    point, reason = failed[0]
    raise ValueError(f"{describe(point)}: {reason}")


def run_points(points, context, tag, merged=True):
    """Run the points, grouped by static bank, and rerun any that ended short or coarse."""
    header, netlist, vdd, folder = context

    def run_group(group, units_on, name):
        sim.run(deck(group, units_on, header, netlist, vdd, folder, name, merged), folder, name)

    def read_point(name, index, point):
        result = measure_point(folder / f"{name}_{index}.txt", vdd if point.supply is None else point.supply)
        return result["f"], result["step_ratio"], result

    return retry_points(points, tag, run_group, read_point, lambda point: point.key,
                        lambda point: f"band {point.band} at {point.vctrl} V, code {point.code}")


def typical_guess(band, vctrl):
    scale, slope, gain = GUESS
    return scale * ((OFFSET_WEIGHT + band) / OFFSET_WEIGHT) ** slope * math.exp(gain * (vctrl - VCTRL[0]))


def interpolated_guess(known, band, vctrl):
    """Frequency from the measured bands either side, linear in log frequency and log DAC weight."""
    bands = sorted(b for (b, v) in known if v == vctrl)
    below = max(b for b in bands if b <= band)
    above = min(b for b in bands if b >= band)
    if below == above:
        return known[(below, vctrl)]
    weight = lambda b: math.log(OFFSET_WEIGHT + b)
    share = (weight(band) - weight(below)) / (weight(above) - weight(below))
    low, high = math.log(known[(below, vctrl)]), math.log(known[(above, vctrl)])
    return math.exp(low + share * (high - low))


def sweep(context):
    """The 32 bands at each vctrl with the bank at mid-code: a few anchor bands first, then the rest."""
    ends = [Point(band, VMID, MID_CODE, typical_guess(band, VMID), 0.3) for band in (BANDS[0], BANDS[-1])]
    results = run_points(ends, context, "ends")
    low, high = (results[(point.band, VMID, MID_CODE)]["f"] / point.guess for point in ends)

    # the corner's offset from the typical guess, scaled across the bands
    def scaled(band, vctrl):
        share = math.log((OFFSET_WEIGHT + band) / OFFSET_WEIGHT) / math.log((OFFSET_WEIGHT + BANDS[-1]) / OFFSET_WEIGHT)
        return typical_guess(band, vctrl) * low ** (1 - share) * high ** share

    anchors = (0, 8, 16, 24, 31)
    points = [Point(band, vctrl, MID_CODE, scaled(band, vctrl), 0.06)
              for band in anchors for vctrl in VCTRL if (band, vctrl) not in ((0, VMID), (31, VMID))]
    results.update(run_points(points, context, "anchor"))
    known = {(band, vctrl): results[(band, vctrl, MID_CODE)]["f"] for band in anchors for vctrl in VCTRL}
    points = [Point(band, vctrl, MID_CODE, interpolated_guess(known, band, vctrl), 0.02)
              for band in BANDS if band not in anchors for vctrl in VCTRL]
    results.update(run_points(points, context, "bands"))
    return {(band, vctrl): result for (band, vctrl, _), result in results.items()}


def figures(table_results, bank, band_for):
    table = numpy.array([[table_results[(band, vctrl)]["f"] for vctrl in VCTRL] for band in BANDS])
    low, high = table[:, 0], table[:, -1]
    span = high - low
    overlap = [(high[band] - low[band + 1]) / max(span[band], span[band + 1]) * 100 for band in BANDS[:-1]]
    log_table = numpy.log(table)
    kvco = numpy.diff(log_table, axis=1) / numpy.diff(VCTRL)
    slope = numpy.diff(log_table, axis=0) / numpy.diff(numpy.log(OFFSET_WEIGHT + numpy.array(BANDS)))[:, None]
    # mean unit step over each half of the bank
    steps = [(math.exp(math.log(bank[(band, fewer)]["f"] / bank[(band, more)]["f"]) / (more - fewer)) - 1) * 100
             for band in band_for.values() for fewer, more in zip(BANK_CODES, BANK_CODES[1:])]
    band0 = [table_results[(0, vctrl)] for vctrl in VCTRL]
    values = {
        "f_low_mhz": low.min() / 1e6,
        "f_high_mhz": high.max() / 1e6,
        "overlap_min_pct": min(overlap),
        "unit_step_min_pct": min(steps),
        "unit_step_max_pct": max(steps),
        "slope_min": slope.min(),
        "slope_max": slope.max(),
        "ring_supply_band31_v": table_results[(31, VCTRL[-1])]["vtop"],
        "kvco_over_f_min": kvco.min(),
        "kvco_over_f_max": kvco.max(),
        "ck_full_swing": int(all(result["ck_full"] for result in band0)),
        "ckd_full_swing": int(all(result["ckd_full"] for result in band0)),
    }
    for n, band in band_for.items():
        values[f"band_n{n}"] = band
        values[f"kvco_n{n}_mhz_per_v"] = (table[band, 2] - table[band, 0]) / (VCTRL[2] - VCTRL[0]) / 1e6
    values["ck_skew_ps"] = max(abs(bank[(band, MID_CODE)]["skew_ps"]) for band in band_for.values())
    values["supply_n20_ma"] = bank[(band_for[20], MID_CODE)]["supply_ma"]
    return values


def fixed_code_points(table, band_for, vdd, temp):
    """Pushing and drift points in the bands for N = 13 and 20, bank at mid-code, vctrl at vmid."""
    points = []
    for band in sorted(set(band_for.values())):
        nominal = table[(band, VMID)]["f"]
        points += [Point(band, VMID, MID_CODE, nominal, 0.2, supply=supply)
                   for supply in SUPPLY_ENDS if not math.isclose(supply, vdd)]
        points += [Point(band, VMID, MID_CODE, nominal, 0.3, temp=end)
                   for end in TEMPERATURE_ENDS if not math.isclose(end, temp)]
    return points


def fixed_code_figures(table, fixed, band_for, vdd, temp):
    """Supply pushing and drift at fixed codes, each band's and the one of largest magnitude."""
    def frequency(band, supply=None, end=None):
        if supply is not None and math.isclose(supply, vdd):
            supply = None
        if end is not None and math.isclose(end, temp):
            end = None
        if supply is None and end is None:
            return table[(band, VMID)]["f"]
        key = (band, VMID, MID_CODE, supply, end)
        if key not in fixed:
            raise ValueError(f"no fixed-code run for band {band} at supply {supply} and {end} C")
        return fixed[key]["f"]

    values, pushing, drift = {}, {}, {}
    for n, band in band_for.items():
        pushing[n] = blocks_chain.pushing_pct_per_v(frequency(band, supply=SUPPLY_ENDS[0]),
                                                    frequency(band, supply=SUPPLY_ENDS[1]), frequency(band),
                                                    *SUPPLY_ENDS)
        drift[n] = blocks_chain.drift_pct(frequency(band, end=TEMPERATURE_ENDS[0]),
                                          frequency(band, end=TEMPERATURE_ENDS[1]))
        values[f"supply_pushing_n{n}_pct_per_v"] = pushing[n]
        values[f"drift_n{n}_pct"] = drift[n]
    values["supply_pushing_pct_per_v"] = blocks_chain.largest_magnitude(pushing)[1]
    values["drift_pct"] = blocks_chain.largest_magnitude(drift)[1]
    return values


def chain_figures(context, table, band_for):
    """What a reviewer asks of the current chain first, from short runs of bias and vco_dac with the ring."""
    values = {}
    reference = blocks_chain.reference(context, band_for[20])
    values["ref_ua"], values["ref_supply_pct"] = reference["ref_ua"], reference["ref_supply_pct"]
    poles = []
    for n, band in band_for.items():
        noise = blocks_chain.tail_noise(context, band, f"n{n}")
        values[f"tail_n{n}_ma"] = noise["tail_ma"]
        values[f"tail_noise_n{n}_pa"] = noise["noise_pa"]
        if n == 20:
            values["chain_power_n20_mw"] = noise["chain_power_mw"]
        poles += blocks_chain.vtoi_pole(context, band).values()
        values[f"kvco_over_f_n{n}"] = ((table[(band, VCTRL[-1])]["f"] - table[(band, VCTRL[0])]["f"])
                                       / (VCTRL[-1] - VCTRL[0]) / table[(band, VMID)]["f"])
    values["vtoi_pole_min_mhz"] = min(poles) / 1e6
    values["bias_startup_us"] = blocks_chain.startup(context, band_for[20], "ramp_1us")["reference_us"]
    return values


def main():
    folder = sim.work_folder("osc")
    vdd, temp = sim.corner_value("vdd"), sim.corner_value("temp")
    context = (sim.header_path(folder), sim.netlist_path(folder), vdd, folder)

    table = sweep(context)
    band_for = {n: min(BANDS, key=lambda band: abs(table[(band, VMID)]["f"] - target))
                for n, target in TARGETS.items()}
    # about 40% and 30% either side of mid-code
    ratios = {0: 1.4, 48: 1 / 1.3}
    points = [Point(band, VMID, code, table[(band, VMID)]["f"] * ratios[code], 0.15)
              for band in sorted(set(band_for.values())) for code in ratios]
    bank = {(band, code): result for (band, _, code), result in run_points(points, context, "bank").items()}
    for band in band_for.values():
        bank[(band, MID_CODE)] = table[(band, VMID)]

    # the full bank once, against its merged form
    check = Point(band_for[20], VMID, MID_CODE, table[(band_for[20], VMID)]["f"], 0.05)
    full = run_points([check], context, "full", merged=False)[(check.band, VMID, MID_CODE)]

    fixed = run_points(fixed_code_points(table, band_for, vdd, temp), context, "fixed")

    values = figures(table, bank, band_for)
    values["merged_bank_error_pct"] = (table[(check.band, VMID)]["f"] / full["f"] - 1) * 100
    values.update(fixed_code_figures(table, fixed, band_for, vdd, temp))
    values.update(chain_figures(context, table, band_for))
    saved = {"corner": sim.corner_name(), "vctrl": VCTRL, "bands": BANDS,
             "frequency_hz": [[table[(band, vctrl)]["f"] for vctrl in VCTRL] for band in BANDS],
             "figures": values}
    (folder / "results.json").write_text(json.dumps(saved, indent=1))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"osc bench CPU {sum(usage.ru_utime + usage.ru_stime for usage in used):.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, OSError) as failure:
        print(f"osc bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
