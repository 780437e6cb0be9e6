"""Loop parameters, their JSON form and the plan's nominal set."""

import bisect
import dataclasses
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

BANDS = 32


@dataclass
class LoopParameters:
    corner: str
    temperature_c: float
    f_ref_hz: float
    vdd_v: float

    # pump and PFD
    icp_a: float
    icp_trim_ratio: list
    icp_trim_reset: int
    pump_vctrl_v: list
    pump_width_s: list
    pump_charge_c: list
    pump_gain_a: list
    pump_offset_c: list
    leakage_enabled_a: float
    leakage_disabled_a: float
    # The flops' own reset time (their internal reset held low), in which an edge is lost. The
    # overlap of up and dn that the pump sees is already in the charge tables.
    pfd_reset_s: float

    # filter and preset
    r_ohm: float
    c1_f: float
    c2_f: float
    vmid_v: float
    preset_tau_s: float

    # oscillator
    temperatures_c: list
    band_f_hz: list
    tuning_band: list
    # f / f(vmid) at mid-code in each tuning band, one row per temperature, at the vctrl knots
    tuning_vctrl_v: list
    tuning_ratio: list
    unit_step_below: list
    unit_step_above: list
    bank_units: int
    bank_mid: int
    tuning_low_v: float
    tuning_high_v: float

    # V-to-I at the corner's temperature, one entry per measured band
    vtoi_band: list
    pole_hz: list
    # excess delay from vctrl to the tail current beyond the pole
    vtoi_delay_s: list
    # Slow doublets, one list per band, slowest first and the same count in every band. Each
    # one's gain at DC is ratio times its gain above it, and it settles from one to the other with
    # its tau. A ratio of 1 stands for a doublet that the band does not show.
    vtoi_doublet_ratio: list
    vtoi_doublet_tau_s: list
    # Share of a band change's log frequency step that follows the fixed share's gate filter
    # when the band changes with filt_byp low, positive when it lags and negative when it
    # overshoots. It is not the fixed share of the tail current, most of which steps at once
    # with the band switches.
    band_step_slow_share: float
    fixed_filter_tau_s: float

    # delays and detectors
    refbuf_delay_s: float
    divider_delay_s: float

    # lag is feedback after reference (error_s >= 0), lead the other side
    phwin_in_lag_s: float
    phwin_in_lead_s: float
    phwin_out_lag_s: float
    phwin_out_lead_s: float
    vwl_v: float
    vwh_v: float
    window_hysteresis_v: float

    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        validate(self)

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)

    @property
    def period_s(self):
        return 1.0 / self.f_ref_hz

    def icp_ratio(self, code):
        return self.icp_trim_ratio[code] / self.icp_trim_ratio[self.icp_trim_reset]

    def pump_weights(self, vctrl_v):
        """Neighbouring pump tables and the weight of the upper one, held beyond the outer ones."""
        return _neighbours(self.pump_vctrl_v, vctrl_v)

    def vtoi_at(self, band):
        """Pole, delay, doublet ratios and time constants in a band, straight between the measured
        bands and held beyond them."""
        lower, upper, weight = _neighbours(self.vtoi_band, band)

        def between(values):
            return (1 - weight) * values[lower] + weight * values[upper]

        ratios = tuple(between(column) for column in zip(*self.vtoi_doublet_ratio))
        taus = tuple(between(column) for column in zip(*self.vtoi_doublet_tau_s))
        return between(self.pole_hz), between(self.vtoi_delay_s), ratios, taus

    def pump_gain_at(self, vctrl_v):
        """Pump gain near zero width at vctrl, at the reset trim code."""
        lower, upper, weight = self.pump_weights(vctrl_v)
        return (1 - weight) * self.pump_gain_a[lower] + weight * self.pump_gain_a[upper]


def _neighbours(points, x):
    """Neighbouring indices in increasing points and the weight of the upper one, held beyond the ends."""
    if x <= points[0]:
        return 0, 0, 0.0
    if x >= points[-1]:
        last = len(points) - 1
        return last, last, 0.0
    upper = bisect.bisect_right(points, x)
    return upper - 1, upper, (x - points[upper - 1]) / (points[upper] - points[upper - 1])


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")


def _positive(params, *names):
    for name in names:
        if getattr(params, name) <= 0:
            raise ValueError(f"{name} must be positive, got {getattr(params, name)}")


def _table(name, value, rows, columns=None):
    if not isinstance(value, (list, tuple)) or len(value) != rows:
        raise ValueError(f"{name} needs {rows} rows")
    for row in value:
        if columns is None:
            _finite(name, row)
            continue
        if not isinstance(row, (list, tuple)) or len(row) != columns:
            raise ValueError(f"{name} needs {columns} values in every row")
        for item in row:
            _finite(name, item)


def _axis(name, values):
    """Length of a non-empty, finite, strictly increasing list."""
    if not isinstance(values, (list, tuple)) or not values:
        raise ValueError(f"{name} needs at least one value")
    _table(name, values, len(values))
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ValueError(f"{name} must increase")
    return len(values)


def _pump_tables(params):
    count = _axis("pump_vctrl_v", params.pump_vctrl_v)
    _table("pump_gain_a", params.pump_gain_a, count)
    _table("pump_offset_c", params.pump_offset_c, count)
    if min(params.pump_gain_a) <= 0:
        raise ValueError("pump_gain_a must be positive at every vctrl")
    for name in ("pump_width_s", "pump_charge_c"):
        value = getattr(params, name)
        if not isinstance(value, (list, tuple)) or len(value) != count:
            raise ValueError(f"{name} needs one table per pump vctrl")
    for widths, charges in zip(params.pump_width_s, params.pump_charge_c):
        if not isinstance(widths, (list, tuple)):
            raise ValueError("pump_width_s holds one list of widths per pump vctrl")
        _table("pump_width_s", widths, len(widths))
        _table("pump_charge_c", charges, len(widths))
        if len(widths) < 2 or any(b <= a for a, b in zip(widths, widths[1:])):
            raise ValueError("pump_width_s needs at least two strictly increasing widths in every table")


def _vtoi(params):
    bands = params.vtoi_band
    count = _axis("vtoi_band", bands)
    if any(not 0 <= band < BANDS or band != int(band) for band in bands):
        raise ValueError("vtoi_band holds band numbers 0 to 31")
    _table("pole_hz", params.pole_hz, count)
    _table("vtoi_delay_s", params.vtoi_delay_s, count)
    if min(params.pole_hz) <= 0:
        raise ValueError("pole_hz must be positive in every band")
    if not all(0 <= delay < params.period_s for delay in params.vtoi_delay_s):
        raise ValueError("vtoi_delay_s must be within 0 and one reference period")

    ratios, taus = params.vtoi_doublet_ratio, params.vtoi_doublet_tau_s
    if not isinstance(ratios, (list, tuple)) or not isinstance(taus, (list, tuple)):
        raise ValueError("vtoi_doublet_ratio and vtoi_doublet_tau_s must be lists, one per band")
    if len(ratios) != count or len(taus) != count:
        raise ValueError("vtoi_doublet_ratio and vtoi_doublet_tau_s need one list per V-to-I band")
    if not isinstance(ratios[0], (list, tuple)):
        raise ValueError("vtoi_doublet_ratio holds one list of doublets per V-to-I band")
    doublets = len(ratios[0])
    _table("vtoi_doublet_ratio", ratios, count, doublets)
    _table("vtoi_doublet_tau_s", taus, count, doublets)
    for row_ratios, row_taus in zip(ratios, taus):
        if any(ratio <= 0 for ratio in row_ratios) or any(tau <= 0 for tau in row_taus):
            raise ValueError("every V-to-I doublet needs a positive ratio and time constant")
        if any(b >= a for a, b in zip(row_taus, row_taus[1:])):
            raise ValueError("vtoi_doublet_tau_s must fall in every band, slowest doublet first")


def _tuning_curves(params, count, points):
    knots = params.tuning_vctrl_v
    size = _axis("tuning_vctrl_v", knots)
    if size < 3 or knots[0] >= params.vmid_v or knots[-1] <= params.vmid_v:
        raise ValueError("tuning_vctrl_v needs three or more knots, with vmid_v inside them")
    middle = min(range(size), key=lambda index: abs(knots[index] - params.vmid_v))
    if abs(knots[middle] - params.vmid_v) > 1e-6:
        raise ValueError("tuning_vctrl_v must hold vmid_v as a knot")
    ratios = params.tuning_ratio
    if not isinstance(ratios, (list, tuple)) or len(ratios) != count:
        raise ValueError(f"tuning_ratio needs {count} rows, one per temperature")
    for row in ratios:
        _table("tuning_ratio", row, points, size)
        for curve in row:
            if abs(curve[middle] - 1) > 1e-9:
                raise ValueError("tuning_ratio must be 1 at vmid_v")
            if min(curve) <= 0 or any(b <= a for a, b in zip(curve, curve[1:])):
                raise ValueError("tuning_ratio must be positive and rise with vctrl in every band")


def validate(params):
    """Raise ValueError on any missing, non-finite or inconsistent field."""
    for item in dataclasses.fields(params):
        if item.type in (list, dict, str):
            continue
        _finite(item.name, getattr(params, item.name))
    if not isinstance(params.corner, str):
        raise ValueError("corner must be a name")
    _positive(params, "f_ref_hz", "vdd_v", "icp_a", "pfd_reset_s", "r_ohm", "c1_f", "c2_f", "vmid_v",
              "preset_tau_s", "fixed_filter_tau_s", "phwin_in_lag_s", "phwin_in_lead_s",
              "bank_units")
    if not -1 < params.band_step_slow_share < 1:
        raise ValueError("band_step_slow_share must lie within -1 and 1")
    if params.divider_delay_s < 0 or params.divider_delay_s >= params.period_s:
        raise ValueError("divider_delay_s must be within 0 and one reference period")
    _vtoi(params)
    for side in ("lag", "lead"):
        if getattr(params, f"phwin_out_{side}_s") <= getattr(params, f"phwin_in_{side}_s"):
            raise ValueError(f"phwin_out_{side}_s must exceed phwin_in_{side}_s")
    if not params.tuning_low_v < params.vmid_v < params.tuning_high_v:
        raise ValueError("vmid_v must lie inside the tuning range")
    if not params.vwl_v < params.vmid_v < params.vwh_v:
        raise ValueError("vmid_v must lie between vwl_v and vwh_v")
    if params.window_hysteresis_v < 0:
        raise ValueError("window_hysteresis_v must not be negative")
    if not 0 <= params.bank_mid <= params.bank_units:
        raise ValueError("bank_mid must lie inside the bank")

    _table("icp_trim_ratio", params.icp_trim_ratio, 4)
    if not 0 <= params.icp_trim_reset < 4 or min(params.icp_trim_ratio) <= 0:
        raise ValueError("icp_trim_ratio must be positive with the reset code among its four")

    _pump_tables(params)

    temperatures = params.temperatures_c
    count = len(temperatures)
    if not 1 <= count <= 3:
        raise ValueError("temperatures_c needs one to three temperatures")
    _table("temperatures_c", temperatures, count)
    if any(b <= a for a, b in zip(temperatures, temperatures[1:])):
        raise ValueError("temperatures_c must increase")
    _table("band_f_hz", params.band_f_hz, count, BANDS)
    if min(min(row) for row in params.band_f_hz) <= 0:
        raise ValueError("band_f_hz must be positive")
    points = len(params.tuning_band[0]) if params.tuning_band else 0
    if points < 1:
        raise ValueError("tuning_band needs at least one band per temperature")
    for name in ("tuning_band", "unit_step_below", "unit_step_above"):
        _table(name, getattr(params, name), count, points)
    _tuning_curves(params, count, points)
    for row in params.tuning_band:
        if any(not 0 <= band < BANDS or band != int(band) for band in row):
            raise ValueError("tuning_band holds band numbers 0 to 31")
        if any(b <= a for a, b in zip(row, row[1:])):
            raise ValueError("tuning_band must increase")
    for name in ("unit_step_below", "unit_step_above"):
        if any(not -1 < step < 1 for row in getattr(params, name) for step in row):
            raise ValueError(f"{name} must lie within -1 and 1")


def to_dict(params):
    return dataclasses.asdict(params)


# fields of older parameter sets that no longer mean what they did, with what replaced them
RETIRED = {"fixed_share": "band_step_slow_share, the share of a band step that lags through the fixed "
                          "share's filter, from fit_fixed_filter (the fixed share of the tail current is "
                          "not that share)"}


def from_dict(data):
    retired = sorted(set(data) & set(RETIRED))
    if retired:
        raise ValueError("parameter set: " + "; ".join(f"{name} is retired, fit again for {RETIRED[name]}"
                                                       for name in retired))
    names = {item.name for item in dataclasses.fields(LoopParameters)}
    required = {item.name for item in dataclasses.fields(LoopParameters)
                if item.default is dataclasses.MISSING and item.default_factory is dataclasses.MISSING}
    unknown = set(data) - names
    missing = required - set(data)
    if unknown or missing:
        raise ValueError(f"parameter set: unknown {sorted(unknown)}, missing {sorted(missing)}")
    return LoopParameters(**data)


def save(params, path):
    validate(params)
    Path(path).write_text(json.dumps(to_dict(params), indent=1, allow_nan=False) + "\n")


def load(path):
    return from_dict(json.loads(Path(path).read_text()))


def nominal_parameters(drift=-0.084, unit_step=0.012):
    """The plan's loop on an ideal band table, for tests and first estimates.

    Bands step by 3.2% from 490 MHz at vmid, which spans about 455 MHz to 1.4 GHz over the
    tuning range at 27 C. drift is the frequency change at fixed codes from -40 to 125 C,
    linear in temperature.
    """
    temperatures = [-40.0, 27.0, 125.0]
    ratio = (1320e6 / 490e6) ** (1 / (BANDS - 1))
    base = [490e6 * ratio**band for band in range(BANDS)]

    def scale(temperature):
        return 1 + drift * (temperature - 27.0) / 165.0

    width = [-1e-9, 1e-9]
    return LoopParameters(
        corner="nominal",
        temperature_c=27.0,
        f_ref_hz=50e6,
        vdd_v=1.8,
        icp_a=72e-6,
        icp_trim_ratio=[0.75, 1.0, 1.25, 1.5],
        icp_trim_reset=1,
        pump_vctrl_v=[0.9],
        pump_width_s=[width],
        pump_charge_c=[[72e-6 * w for w in width]],
        pump_gain_a=[72e-6],
        pump_offset_c=[0.0],
        leakage_enabled_a=0.2e-9,
        leakage_disabled_a=0.1e-9,
        pfd_reset_s=336e-12,
        r_ohm=16e3,
        c1_f=36e-12,
        c2_f=1.5e-12,
        vmid_v=0.9,
        preset_tau_s=0.1e-6,
        temperatures_c=temperatures,
        band_f_hz=[[f * scale(t) for f in base] for t in temperatures],
        tuning_band=[[4, 16] for _ in temperatures],
        tuning_vctrl_v=[0.45, 0.9, 1.35],
        tuning_ratio=[[[1 - 0.15 * 0.45, 1.0, 1 + 0.15 * 0.45] for _ in range(2)] for _ in temperatures],
        unit_step_below=[[unit_step, unit_step] for _ in temperatures],
        unit_step_above=[[unit_step, unit_step] for _ in temperatures],
        bank_units=48,
        bank_mid=24,
        tuning_low_v=0.45,
        tuning_high_v=1.35,
        vtoi_band=[16],
        pole_hz=[80e6],
        vtoi_delay_s=[0.0],
        vtoi_doublet_ratio=[[]],
        vtoi_doublet_tau_s=[[]],
        band_step_slow_share=0.022,
        fixed_filter_tau_s=16e-6,
        refbuf_delay_s=0.3e-9,
        divider_delay_s=1.0e-9,
        phwin_in_lag_s=1.5e-9,
        phwin_in_lead_s=1.5e-9,
        phwin_out_lag_s=6e-9,
        phwin_out_lead_s=6e-9,
        vwl_v=0.65,
        vwh_v=1.15,
        window_hysteresis_v=0.02,
    )
