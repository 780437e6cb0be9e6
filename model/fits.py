"""Loop parameters fitted from raw block measurements."""

import math

import numpy
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares

from model.linear import minus_3db_hz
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


def fit_pump(width_s, charge_c, span_s=0.3e-9):
    """Gain near zero and offset of the pump's charge per cycle against up - dn width.

    The table is kept as measured (sorted) for the large-signal model. Gain and offset come
    from a straight line through the points with |width| <= span_s.
    """
    width, charge = _pair("width_s", width_s, "charge_c", charge_c)
    order = numpy.argsort(width)
    width, charge = width[order], charge[order]
    if width.size < 5:
        raise FitError("pump table: need at least 5 widths")
    if numpy.any(numpy.diff(width) <= 0):
        raise FitError("pump table: repeated widths")
    if not width[0] < 0 < width[-1]:
        raise FitError("pump table: widths must span zero")
    near = numpy.abs(width) <= span_s
    if near.sum() < 3 or width[near].min() >= 0 or width[near].max() <= 0:
        raise FitError(f"pump table: need 3 or more widths within {span_s:g} s on both sides of zero")
    gain, offset = numpy.polyfit(width[near], charge[near], 1)
    return {
        "pump_width_s": width.tolist(),
        "pump_charge_c": charge.tolist(),
        "pump_gain_a": float(gain),
        "pump_offset_c": float(offset),
    }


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


def fit_oscillator(temperature_c, band, vctrl_v, bank, f_hz, vmid_v, bank_mid=24, bands=BANDS):
    """Band table, Kvco/f, curvature and unit steps at each temperature from oscillator points.

    Each row is one measured point. At every temperature the band anchors (bank at mid-code,
    vctrl at vmid) must include bands 0 and bands - 1; the others are interpolated in log
    frequency. A tuning band is one with two or more other vctrl values at mid-code, and each
    needs at least one code on each side of mid-code at vmid for the unit steps.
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

    result = {name: [] for name in ("temperatures_c", "band_f_hz", "tuning_band", "kvco_over_f_per_v",
                                    "tuning_curvature_per_v2", "unit_step_below", "unit_step_above")}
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
            if points.sum() < 2:
                continue
            if code not in middle:
                raise FitError(f"oscillator: band {code} has no point at vmid at {value:g} C")
            offset = vctrl[points] - vmid_v
            ratio = frequency[points] / middle[code] - 1
            design = numpy.column_stack((offset, offset**2))
            (gain, curvature), *_ = numpy.linalg.lstsq(design, ratio, rcond=None)

            steps = []
            for side in (bank < bank_mid, bank > bank_mid):
                chosen = here & at_vmid & side & (band == code)
                if not chosen.any():
                    raise FitError(f"oscillator: band {code} needs bank codes on both sides at {value:g} C")
                units = bank[chosen] - bank_mid
                logs = numpy.log(frequency[chosen] / middle[code])
                steps.append(float(1 - math.exp(numpy.dot(units, logs) / numpy.dot(units, units))))
            tuned.append((int(code), float(gain), float(curvature), *steps))
        if not tuned:
            raise FitError(f"oscillator: no tuning band at {value:g} C")

        result["temperatures_c"].append(float(value))
        result["tuning_band"].append([row[0] for row in tuned])
        result["kvco_over_f_per_v"].append([row[1] for row in tuned])
        result["tuning_curvature_per_v2"].append([row[2] for row in tuned])
        result["unit_step_below"].append([row[3] for row in tuned])
        result["unit_step_above"].append([row[4] for row in tuned])

    if len({len(row) for row in result["tuning_band"]}) != 1:
        raise FitError("oscillator: every temperature needs the same number of tuning bands")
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


def fit_pole(frequency_hz, transfer):
    """V-to-I and tail pole: the -3 dB point of the vctrl-to-frequency transfer."""
    frequency, transfer = _pair("frequency_hz", frequency_hz, "transfer", transfer, complex_second=True)
    try:
        return {"pole_hz": minus_3db_hz(frequency, transfer)}
    except ValueError as error:
        raise FitError(f"pole: {error}") from None


def fit_leakage(vctrl_v, current_a):
    """The signed net current into vctrl of largest magnitude over the measured points."""
    vctrl, current = _pair("vctrl_v", vctrl_v, "current_a", current_a)
    return float(current[numpy.argmax(numpy.abs(current))])
