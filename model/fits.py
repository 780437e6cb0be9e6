"""Loop parameters fitted from raw block measurements."""

import math

import numpy
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares

from model.linear import minus_3db_hz
from model.network import doublet_response
from model.parameters import BANDS


class FitError(ValueError):
    pass


def _vector(name, values, complex_ok=False):
    array = numpy.asarray(values, dtype=complex if complex_ok else float)
    if array.ndim != 1 or array.size == 0:
        raise FitError(f"{name}: need a non-empty 1-D array")
    if not numpy.all(numpy.isfinite(array)):
        raise FitError(f"{name}: non-finite values")
    return array


def _pair(first_name, first, second_name, second, complex_second=False):
    first = _vector(first_name, first)
    second = _vector(second_name, second, complex_second)
    if first.size != second.size:
        raise FitError(f"{first_name} and {second_name} differ in length")
    return first, second


def _pump_table(width, charge, span_s, where):
    order = numpy.argsort(width)
    width, charge = width[order], charge[order]
    if width.size < 5:
        raise FitError(f"pump table{where}: need at least 5 widths")
    if numpy.any(numpy.diff(width) <= 0):
        raise FitError(f"pump table{where}: repeated widths")
    if not width[0] < 0 < width[-1]:
        raise FitError(f"pump table{where}: widths must span zero")
    near = numpy.abs(width) <= span_s
    if near.sum() < 3 or width[near].min() >= 0 or width[near].max() <= 0:
        raise FitError(f"pump table{where}: need 3 or more widths within {span_s:g} s on both sides of zero")
    gain, offset = numpy.polyfit(width[near], charge[near], 1)
    if gain <= 0:
        raise FitError(f"pump table{where}: charge falls with up - dn width")
    return width.tolist(), charge.tolist(), float(gain), float(offset)


def fit_pump(vctrl_v, width_s, charge_c, span_s=0.3e-9):
    """Pump tables by vctrl with the gain and offset of each near zero width.

    Each row is one measured point: vctrl, up - dn width and the charge per cycle into vctrl. A
    scalar vctrl_v stands for one table. Points within 1 uV of each other in vctrl form one
    table, kept as measured (sorted) for the large-signal model. Gain and offset come from a
    straight line through its points with |width| <= span_s.
    """
    width, charge = _pair("width_s", width_s, "charge_c", charge_c)
    if numpy.ndim(vctrl_v) == 0:
        vctrl_v = numpy.full(width.size, vctrl_v, dtype=float)
    vctrl, width = _pair("vctrl_v", vctrl_v, "width_s", width)
    levels = numpy.unique(numpy.round(vctrl, 6))
    result = {name: [] for name in ("pump_vctrl_v", "pump_width_s", "pump_charge_c", "pump_gain_a",
                                    "pump_offset_c")}
    for level in levels:
        here = numpy.abs(vctrl - level) < 1e-6
        table = _pump_table(width[here], charge[here], span_s, f" at {level:g} V")
        result["pump_vctrl_v"].append(float(numpy.median(vctrl[here])))
        for name, value in zip(("pump_width_s", "pump_charge_c", "pump_gain_a", "pump_offset_c"), table):
            result[name].append(value)
    return result


def _node_admittance(parameters, omega):
    r, c1, c2 = numpy.exp(parameters)
    return 1j * omega * c2 + 1 / (r + 1 / (1j * omega * c1))


def fit_vctrl_node(frequency_hz, impedance_ohm, tolerance=0.05):
    """R, C1 and the whole-node C2 from the .ac impedance of vctrl.

    The grid must reach well below the filter zero and above 1 / (2 pi R C2). A node that does
    not look like C2 across R + C1 (rms admittance error above tolerance) raises.
    """
    frequency, impedance = _pair("frequency_hz", frequency_hz, "impedance_ohm", impedance_ohm,
                                 complex_second=True)
    if frequency.size < 6 or frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise FitError("node: need 6 or more positive, increasing frequencies")
    if numpy.any(impedance == 0):
        raise FitError("node: zero impedance")
    omega = 2 * math.pi * frequency
    admittance = 1 / impedance
    capacitance = admittance.imag / omega
    if capacitance[0] <= 0 or capacitance[-1] <= 0 or capacitance[0] <= capacitance[-1]:
        raise FitError("node: the node must look capacitive and fall from C1 + C2 to C2")

    # first guess from the two ends, then R from the branch
    c2 = capacitance[-1]
    c1 = capacitance[0] - c2
    branch = 1 / (admittance - 1j * omega * c2)
    r = float(numpy.median(branch.real))
    if r <= 0:
        raise FitError("node: no series resistance found")

    def residual(parameters):
        error = (_node_admittance(parameters, omega) - admittance) / numpy.abs(admittance)
        return numpy.concatenate((error.real, error.imag))

    solution = least_squares(residual, numpy.log([r, c1, c2]), method="lm", max_nfev=2000)
    rms = math.sqrt(numpy.mean(residual(solution.x) ** 2) * 2)
    if not solution.success or rms > tolerance:
        raise FitError(f"node: R + C1 with C2 across does not fit ({rms:.3g} rms)")
    r, c1, c2 = (float(x) for x in numpy.exp(solution.x))
    return {"r_ohm": r, "c1_f": c1, "c2_f": c2}


def _tuning_points(vctrl, frequency, middle, vmid_v, where):
    """f / f_mid at each measured vctrl of one band, vmid included, checked to rise."""
    order = numpy.argsort(vctrl)
    vctrl, ratio = vctrl[order], frequency[order] / middle
    if numpy.any(numpy.diff(vctrl) < 1e-6):
        raise FitError(f"oscillator: {where} has repeated vctrl points")
    below, above = int(numpy.sum(vctrl < vmid_v)), int(numpy.sum(vctrl > vmid_v))
    if below < 2 or above < 2:
        raise FitError(f"oscillator: {where} needs two or more vctrl points on each side of vmid, "
                       f"has {below} below and {above} above")
    knots = numpy.insert(vctrl, below, vmid_v)
    ratio = numpy.insert(ratio, below, 1.0)
    falls = numpy.flatnonzero(numpy.diff(ratio) <= 0)
    if falls.size:
        k = falls[0]
        raise FitError(f"oscillator: {where} does not rise from {knots[k]:.4g} to {knots[k + 1]:.4g} V "
                       f"({ratio[k]:.6g} to {ratio[k + 1]:.6g} of f at vmid)")
    return knots, ratio


def fit_oscillator(temperature_c, band, vctrl_v, bank, f_hz, vmid_v, bank_mid=24, bands=BANDS):
    """Band table, tuning curves and unit steps at each temperature from oscillator points.

    Each row is one measured point. At every temperature the band anchors (bank at mid-code,
    vctrl at vmid) must include bands 0 and bands - 1; the others are interpolated in log
    frequency. A tuning band is one with vctrl points other than vmid at mid-code, two or more
    on each side, at the same vctrl in every tuning band and at every temperature. Its curve is
    kept as measured, f / f_mid at each point, and the model runs the monotone cubic through it,
    so the frequency must rise at every step. Each tuning band also needs at least one code on
    each side of mid-code at vmid for the unit steps.
    """
    temperature = _vector("temperature_c", temperature_c)
    columns = [_vector(name, values) for name, values in
               (("band", band), ("vctrl_v", vctrl_v), ("bank", bank), ("f_hz", f_hz))]
    if any(column.size != temperature.size for column in columns):
        raise FitError("oscillator: columns differ in length")
    band, vctrl, bank, frequency = columns
    if numpy.any(frequency <= 0):
        raise FitError("oscillator: frequencies must be positive")
    if numpy.any(band != numpy.round(band)) or numpy.any(bank != numpy.round(bank)):
        raise FitError("oscillator: band and bank are whole codes")
    at_vmid = numpy.abs(vctrl - vmid_v) < 1e-6
    at_mid = bank == bank_mid

    result = {name: [] for name in ("temperatures_c", "band_f_hz", "tuning_band", "tuning_vctrl_v", "tuning_ratio",
                                    "unit_step_below", "unit_step_above")}
    knots = None
    for value in numpy.unique(temperature):
        here = temperature == value

        # anchors
        anchor = here & at_vmid & at_mid
        anchor_bands = band[anchor]
        if numpy.unique(anchor_bands).size != anchor_bands.size:
            raise FitError(f"oscillator: repeated band anchor at {value:g} C")
        if not {0, bands - 1} <= set(anchor_bands.astype(int)):
            raise FitError(f"oscillator: bands 0 and {bands - 1} must be anchors at {value:g} C")
        order = numpy.argsort(anchor_bands)
        table = PchipInterpolator(anchor_bands[order], numpy.log(frequency[anchor][order]))
        middle = {int(b): f for b, f in zip(anchor_bands, frequency[anchor])}
        result["band_f_hz"].append([float(math.exp(table(b))) for b in range(bands)])

        # tuning bands
        tuned = []
        for code in numpy.unique(band[here & at_mid & ~at_vmid]).astype(int):
            points = here & at_mid & ~at_vmid & (band == code)
            if code not in middle:
                raise FitError(f"oscillator: band {code} has no point at vmid at {value:g} C")
            where = f"band {code} at {value:g} C"
            found, ratio = _tuning_points(vctrl[points], frequency[points], middle[code], vmid_v, where)
            if knots is None:
                knots = found
            elif found.size != knots.size or numpy.max(numpy.abs(found - knots)) > 1e-6:
                raise FitError(f"oscillator: {where} is measured at {found.round(4).tolist()} V, "
                               f"not at {knots.round(4).tolist()} V as the first tuning band")

            steps = []
            for side in (bank < bank_mid, bank > bank_mid):
                chosen = here & at_vmid & side & (band == code)
                if not chosen.any():
                    raise FitError(f"oscillator: band {code} needs bank codes on both sides at {value:g} C")
                units = bank[chosen] - bank_mid
                logs = numpy.log(frequency[chosen] / middle[code])
                steps.append(float(1 - math.exp(numpy.dot(units, logs) / numpy.dot(units, units))))
            tuned.append((int(code), [float(x) for x in ratio], *steps))
        if not tuned:
            raise FitError(f"oscillator: no tuning band at {value:g} C")

        result["temperatures_c"].append(float(value))
        result["tuning_band"].append([row[0] for row in tuned])
        result["tuning_ratio"].append([row[1] for row in tuned])
        result["unit_step_below"].append([row[2] for row in tuned])
        result["unit_step_above"].append([row[3] for row in tuned])

    if len({len(row) for row in result["tuning_band"]}) != 1:
        raise FitError("oscillator: every temperature needs the same number of tuning bands")
    result["tuning_vctrl_v"] = [float(vmid_v) if abs(v - vmid_v) < 1e-6 else float(v) for v in knots]
    return result


def fit_preset(time_s, vctrl_v, vmid_v, upper=0.3, lower=0.01):
    """Slow time constant of vctrl settling towards vmid through the preset.

    The log of the gap to vmid is fitted by a line where the gap lies between lower and upper
    times the first gap, which leaves out the fast share through R and C2.
    """
    time, vctrl = _pair("time_s", time_s, "vctrl_v", vctrl_v)
    if time.size < 3 or numpy.any(numpy.diff(time) <= 0):
        raise FitError("preset: need 3 or more increasing time points")
    gap = numpy.abs(vctrl - vmid_v)
    if gap[0] <= 0:
        raise FitError("preset: vctrl starts at vmid")
    tail = (gap <= upper * gap[0]) & (gap >= lower * gap[0])
    if tail.sum() < 3:
        raise FitError("preset: vctrl never settled through its tail")
    slope, _ = numpy.polyfit(time[tail], numpy.log(gap[tail]), 1)
    if slope >= 0:
        raise FitError("preset: vctrl moves away from vmid")
    return {"preset_tau_s": float(-1 / slope)}


def fit_pole(frequency_hz, transfer, band_hz=5e6, tolerance_deg=0.5):
    """V-to-I pole and its excess delay from the .ac transfer of tail current (or frequency).

    The pole is the -3 dB point, and the delay is the least-squares fit of the phase left after
    that pole over the points up to band_hz, a few times the loop's crossover, where the delay
    costs the loop its margin. The sign of the DC gain is taken out. A phase that a pole and a
    delay miss by more than tolerance_deg raises, and so does one that leads the pole alone by
    more than that at band_hz. A smaller lead reads as no delay.

    A phase miss costs the loop about as much margin, so half a degree is allowed. The chain at
    ss_hot has a slow doublet that a pole and a delay miss by 0.3 deg below 5 MHz.
    """
    frequency, transfer = _pair("frequency_hz", frequency_hz, "transfer", transfer, complex_second=True)
    try:
        pole = minus_3db_hz(frequency, transfer)
    except ValueError as error:
        raise FitError(f"pole: {error}") from None

    # phase against the pole alone
    sign = 1.0 if transfer[0].real >= 0 else -1.0
    phase = numpy.unwrap(numpy.angle(sign * transfer))
    if abs(phase[0]) > math.radians(10):
        raise FitError(f"pole: the phase at {frequency[0]:g} Hz is {math.degrees(phase[0]):.3g} deg, "
                       "not near zero")
    band = frequency <= band_hz
    if band.sum() < 3:
        raise FitError(f"pole: need 3 or more points up to {band_hz:g} Hz")
    excess = phase[band] + numpy.arctan(frequency[band] / pole)
    omega = 2 * math.pi * frequency[band]
    delay = float(-numpy.dot(omega, excess) / numpy.dot(omega, omega))
    miss = math.degrees(float(numpy.max(numpy.abs(excess + omega * delay))))
    if miss > tolerance_deg:
        raise FitError(f"pole: a pole and a delay miss the phase by {miss:.3g} deg below {band_hz:g} Hz")
    if delay < 0:
        if math.degrees(-delay * omega[-1]) > tolerance_deg:
            raise FitError(f"pole: the phase leads a pole at {pole:.4g} Hz by {-delay * 1e12:.3g} ps of delay")
        delay = 0.0
    return {"pole_hz": pole, "vtoi_delay_s": delay}


def _doublet_fit(frequency, transfer, count):
    """count doublets, a gain and a delay fitted to ln H; returns (ratios, taus), or None.

    The delay stands in for the phase of the pole and the excess delay, which is nearly linear
    this far below the pole. Each new doublet is started at every decade of the grid in turn,
    the others where the fit with one fewer left them, and the best fit is kept.
    """
    if count == 0:
        return [], []
    s = 2j * math.pi * frequency
    target = numpy.log(transfer)

    def model(parameters):
        gain, delay_ns = parameters[:2]
        taus, ratios = numpy.exp(parameters[2::2]), numpy.exp(parameters[3::2])
        return gain - s * delay_ns * 1e-9 + numpy.log(doublet_response(s, ratios, taus))

    def residual(parameters):
        miss = model(parameters) - target
        return numpy.concatenate((miss.real, miss.imag))

    # each tau stays within a decade beyond the grid, each ratio within a factor of e
    slowest, fastest = (math.log(1 / (2 * math.pi * f)) for f in (frequency[0] / 10, frequency[-1] * 10))
    lower = [-numpy.inf, -numpy.inf] + [fastest, -1.0] * count
    upper = [numpy.inf, numpy.inf] + [slowest, 1.0] * count

    starts = [[]]
    for added in range(1, count + 1):
        corners = numpy.geomspace(frequency[0], frequency[-1],
                                  max(2, round(math.log10(frequency[-1] / frequency[0])) + 1))
        starts = [start + [math.log(1 / (2 * math.pi * corner)), 0.01] for start in starts[:1] for corner in corners]
        fitted = []
        for start in starts:
            solution = least_squares(residual, [target[0].real, 0.0, *start], method="trf", max_nfev=4000,
                                     bounds=(lower[:2 + 2 * added], upper[:2 + 2 * added]))
            if solution.success and numpy.all(numpy.isfinite(solution.fun)):
                fitted.append((float(numpy.sum(solution.fun ** 2)), list(solution.x[2:])))
        if not fitted:
            return None
        starts = [min(fitted, key=lambda item: item[0])[1]]
    taus, ratios = numpy.exp(starts[0][0::2]), numpy.exp(starts[0][1::2])
    order = numpy.argsort(taus)[::-1]
    return ratios[order].tolist(), taus[order].tolist()


def fit_vtoi(frequency_hz, transfer, band_hz=5e6, tolerance_deg=0.5, low_hz=100.0, most=2):
    """The V-to-I's slow doublets, pole and excess delay from the .ac of tail current (or frequency).

    Doublets are added, up to most, until the pole and delay that fit_pole finds on the transfer
    with the doublets divided out follow the phase within tolerance_deg up to band_hz, and the
    whole fit follows the gain there within the same figure in radians (0.5 deg is 0.87%).
    The .ac must start at or below low_hz and at least a decade below every doublet's lower
    corner, so that the gain at DC, which the oscillator points give the model, is in view.
    Returns pole_hz, vtoi_delay_s, vtoi_doublet_ratio and vtoi_doublet_tau_s.
    """
    frequency, transfer = _pair("frequency_hz", frequency_hz, "transfer", transfer, complex_second=True)
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise FitError("V-to-I: frequencies must be positive and increasing")
    if frequency[0] > low_hz:
        raise FitError(f"V-to-I: the .ac starts at {frequency[0]:g} Hz, above {low_hz:g} Hz, so the gain at DC "
                       "is not in view")
    if numpy.any(transfer == 0):
        raise FitError("V-to-I: the transfer is zero at some point")
    sign = 1.0 if transfer[0].real >= 0 else -1.0
    band = frequency <= band_hz
    if band.sum() < 10:
        raise FitError(f"V-to-I: need 10 or more points up to {band_hz:g} Hz")
    limit = math.radians(tolerance_deg)
    s = 2j * math.pi * frequency

    failures = []
    for count in range(most + 1):
        found = _doublet_fit(frequency[band], sign * transfer[band], count)
        if found is None:
            failures.append(f"{count}: the fit did not converge")
            continue
        ratios, taus = found
        if any(b > a / 1.5 for a, b in zip(taus, taus[1:])):
            failures.append(f"{count}: two doublets fall together")
            continue
        corners = [min(1, ratio) / (2 * math.pi * tau) for ratio, tau in zip(ratios, taus)]
        if corners and min(corners) < 10 * frequency[0]:
            failures.append(f"{count}: a corner at {min(corners):.3g} Hz, less than a decade above the first point")
            continue
        doublets = doublet_response(s, ratios, taus)
        try:
            pole = fit_pole(frequency, transfer / doublets, band_hz, tolerance_deg)
        except FitError as error:
            failures.append(f"{count}: {str(error).removeprefix('pole: ')}")
            continue
        whole = (doublets * numpy.exp(-s * pole["vtoi_delay_s"]) / (1 + s / (2 * math.pi * pole["pole_hz"]))
                 * abs(transfer[0]) / abs(doublets[0]))
        gain_miss = float(numpy.max(numpy.abs(numpy.log(numpy.abs(transfer[band]) / numpy.abs(whole[band])))))
        if gain_miss > limit:
            failures.append(f"{count}: the gain is missed by {100 * gain_miss:.3g}% below {band_hz:g} Hz")
            continue
        return {**pole, "vtoi_doublet_ratio": ratios, "vtoi_doublet_tau_s": taus}
    raise FitError(f"V-to-I: no fit with up to {most} doublets (by count of doublets, {'; '.join(failures)})")


def vtoi_by_band(bands, fitted):
    """The V-to-I fields of several bands from one fit_vtoi result per band.

    The model wants the same doublets in every band, so a band that shows fewer than the most
    is filled out from the nearest band that shows the most. Each of its own doublets takes the
    place of the one nearest in time constant there, and every place left over gets that
    band's time constant with a ratio of 1, which is no doublet at all.
    """
    if not isinstance(bands, (list, tuple)) or not isinstance(fitted, (list, tuple)):
        raise FitError("V-to-I bands: need a list of bands and a list of fits")
    if not bands or len(bands) != len(fitted):
        raise FitError("V-to-I bands: need one fit per band")
    if any(isinstance(band, bool) or band != int(band) or not 0 <= band < BANDS for band in bands):
        raise FitError(f"V-to-I bands: {bands} are not all band numbers 0 to {BANDS - 1}")
    if len(set(bands)) != len(bands):
        raise FitError(f"V-to-I bands: {bands} repeat a band")

    rows = []
    for band, found in sorted(zip(bands, fitted), key=lambda item: item[0]):
        try:
            pole, delay = float(found["pole_hz"]), float(found["vtoi_delay_s"])
            ratios = [float(ratio) for ratio in found["vtoi_doublet_ratio"]]
            taus = [float(tau) for tau in found["vtoi_doublet_tau_s"]]
        except (KeyError, TypeError, ValueError) as error:
            raise FitError(f"V-to-I band {band}: the fit is incomplete ({error})") from None
        values = [pole, delay, *ratios, *taus]
        if len(ratios) != len(taus) or not all(math.isfinite(value) for value in values):
            raise FitError(f"V-to-I band {band}: mismatched or non-finite fit")
        if pole <= 0 or delay < 0 or min(values[2:], default=1.0) <= 0:
            raise FitError(f"V-to-I band {band}: the pole, delay and doublets must be positive")
        rows.append((int(band), pole, delay, ratios, taus))

    most = max(len(row[3]) for row in rows)
    full = [row for row in rows if len(row[3]) == most]
    ratio_rows, tau_rows = [], []
    for band, _, _, ratios, taus in rows:
        if len(ratios) < most:
            reference = min(full, key=lambda row: abs(row[0] - band))
            places = list(reference[4])
            own, ratios, taus = list(zip(ratios, taus)), [1.0] * most, list(places)
            taken = set()
            for ratio, tau in own:
                place = min(range(most), key=lambda j: abs(math.log(tau / places[j])))
                if place in taken:
                    raise FitError(f"V-to-I band {band}: two doublets match one of band {reference[0]}")
                taken.add(place)
                ratios[place], taus[place] = ratio, tau
        if any(b >= a for a, b in zip(taus, taus[1:])):
            raise FitError(f"V-to-I band {band}: the doublets' time constants do not fall once filled out")
        ratio_rows.append(ratios)
        tau_rows.append(taus)
    return {"vtoi_band": [row[0] for row in rows], "pole_hz": [row[1] for row in rows],
            "vtoi_delay_s": [row[2] for row in rows], "vtoi_doublet_ratio": ratio_rows,
            "vtoi_doublet_tau_s": tau_rows}


def fit_tuning_range(vctrl_v, value, vmid_v, fraction=0.5, rails_v=None):
    """tuning_low_v and tuning_high_v from a DC curve of tail current (or frequency) against vctrl.

    Each edge is where the slope, walking out from vmid, first falls to fraction of its value
    at vmid, interpolated between the sweep points. The sweep must reach past both edges, or,
    with rails_v = (low, high) given, reach that rail within a millivolt, in which case a side
    that never flattens tunes up to the rail.
    """
    vctrl, value = _pair("vctrl_v", vctrl_v, "value", value)
    order = numpy.argsort(vctrl)
    vctrl, value = vctrl[order], value[order]
    if vctrl.size < 5 or numpy.any(numpy.diff(vctrl) <= 0):
        raise FitError("tuning range: need 5 or more distinct vctrl points")
    if not vctrl[0] < vmid_v < vctrl[-1]:
        raise FitError("tuning range: the sweep must hold vmid")
    slope = numpy.gradient(value, vctrl)
    middle = float(numpy.interp(vmid_v, vctrl, slope))
    if middle <= 0:
        raise FitError("tuning range: the curve must rise with vctrl at vmid")
    ratio = slope / middle
    edges = []
    for side in (-1, 1):
        points = numpy.nonzero(vctrl < vmid_v)[0][::-1] if side < 0 else numpy.nonzero(vctrl > vmid_v)[0]
        inner_v, inner_r = vmid_v, 1.0
        for index in points:
            if ratio[index] <= fraction:
                share = (inner_r - fraction) / (inner_r - ratio[index])
                edges.append(inner_v + (vctrl[index] - inner_v) * share)
                break
            inner_v, inner_r = vctrl[index], ratio[index]
        else:
            end_v = vctrl[0] if side < 0 else vctrl[-1]
            if rails_v is not None and abs(end_v - rails_v[0 if side < 0 else 1]) <= 1e-3:
                edges.append(float(rails_v[0 if side < 0 else 1]))
                continue
            end = "bottom" if side < 0 else "top"
            raise FitError(f"tuning range: the curve does not flatten before the {end} of the sweep")
    return {"tuning_low_v": float(edges[0]), "tuning_high_v": float(edges[1])}


def fit_fixed_share(tail_vmid_a, tail_floor_a):
    """Share of the tail current that the filtered fixed DAC carries at vmid.

    tail_vmid_a is the tail current with vctrl at vmid. tail_floor_a is the tail current in the
    same band with the V-to-I share's DAC copy at its floor (vctrl held below the tuning range).
    Whatever floor current the copy keeps is counted in the fixed share.
    """
    values = []
    for name, value in (("tail_vmid_a", tail_vmid_a), ("tail_floor_a", tail_floor_a)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"fixed share: {name} must be a finite number, got {value!r}")
        if value <= 0:
            raise FitError(f"fixed share: {name} must be positive (current into the ring)")
        values.append(float(value))
    middle, floor = values
    if floor >= middle:
        raise FitError("fixed share: the tail current at the floor must be below the one at vmid")
    return {"fixed_share": floor / middle}


def fit_fixed_filter(time_s, tail_a, change_s, skip_s=100e-9, tolerance=0.01):
    """Time constant and share of the slow part of the tail current's step at a band change.

    The band changes at change_s with filt_byp low. The fast step is left out for skip_s, and
    the rest is fitted by a final value plus one exponential. The record must run for three
    time constants after the change, and the fit must follow it within tolerance of the slow
    step. The exponential at the change, as a share of the whole step from the last point
    before it to the final value, is band_step_slow_share: positive when the current lags
    behind its step and negative when it overshoots.
    """
    time, tail = _pair("time_s", time_s, "tail_a", tail_a)
    if numpy.any(numpy.diff(time) <= 0):
        raise FitError("fixed filter: time must increase")
    if not time[0] <= change_s < time[-1]:
        raise FitError("fixed filter: the band change lies outside the record")
    chosen = time >= change_s + skip_s
    if chosen.sum() < 10:
        raise FitError("fixed filter: need 10 or more points after the fast step")
    since = time[chosen] - change_s
    values = tail[chosen]
    span = since[-1]
    scale = float(numpy.max(numpy.abs(values - values[-1])))
    if scale == 0:
        raise FitError("fixed filter: the tail current does not move after the fast step")

    def residual(parameters):
        final, step, log_tau = parameters
        return (final + step * numpy.exp(-since / (span * math.exp(log_tau))) - values) / scale

    start = (values[-1], values[0] - values[-1], math.log(1 / 3))
    solution = least_squares(residual, start, method="lm", max_nfev=2000)
    final, step, log_tau = solution.x
    tau = span * math.exp(log_tau)
    if not solution.success or not math.isfinite(tau):
        raise FitError("fixed filter: the exponential fit did not converge")
    miss = float(numpy.max(numpy.abs(residual(solution.x)))) * scale / max(abs(step), 1e-30)
    if miss > tolerance:
        raise FitError(f"fixed filter: one exponential misses the record by {miss:.3g} of its step")
    if span < 3 * tau:
        raise FitError(f"fixed filter: the record ends {span:.3g} s after the change, under three "
                       f"time constants of {tau:.3g} s")
    whole = final - tail[time <= change_s][-1]
    if whole == 0 or not -1 < -step / whole < 1:
        raise FitError(f"fixed filter: a slow part of {-step:.3g} A is no share within -1 and 1 of the "
                       f"whole step of {whole:.3g} A")
    share = float(-step / whole)
    return {"fixed_filter_tau_s": float(tau), "band_step_slow_share": share}


def fit_leakage(vctrl_v, current_a):
    """The signed net current into vctrl of largest magnitude over the measured points."""
    vctrl, current = _pair("vctrl_v", vctrl_v, "current_a", current_a)
    return float(current[numpy.argmax(numpy.abs(current))])
