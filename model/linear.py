"""The loop linearised about lock: transfers, bandwidth and phase margin."""

import math

import numpy

from model.network import CycleMatrices, doublet_response
from model.oscillator import Oscillator

N_RANGE = range(13, 21)


def _grid(frequency, values, name):
    frequency = numpy.asarray(frequency, dtype=float)
    values = numpy.asarray(values)
    if frequency.ndim != 1 or frequency.size < 3 or frequency.shape != values.shape:
        raise ValueError(f"{name}: need matching 1-D frequency and value arrays of 3 or more points")
    if not numpy.all(numpy.isfinite(frequency)) or not numpy.all(numpy.isfinite(values)):
        raise ValueError(f"{name}: non-finite values")
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError(f"{name}: frequencies must be positive and increasing")
    return frequency, values


def minus_3db_hz(frequency, response, reference=None):
    """First frequency where |response| falls below reference / sqrt(2).

    reference defaults to |response| at the first point. Peaking above the reference is passed
    over. The crossing is interpolated in log frequency and dB; no crossing raises.
    """
    frequency, response = _grid(frequency, response, "minus_3db_hz")
    magnitude = numpy.abs(response)
    reference = magnitude[0] if reference is None else reference
    if not reference > 0:
        raise ValueError("minus_3db_hz: the reference gain must be positive")
    level = reference / math.sqrt(2)
    below = numpy.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("minus_3db_hz: no -3 dB crossing inside the grid")
    index = below[0]
    x0, x1 = math.log(frequency[index - 1]), math.log(frequency[index])
    y0, y1 = (20 * math.log10(magnitude[i] / level) for i in (index - 1, index))
    return math.exp(x0 + (x1 - x0) * y0 / (y0 - y1))


def phase_margin_deg(frequency, open_loop):
    """Phase margin at the first unity-gain crossing of a type-2 open loop.

    The unwrapped phase is anchored near -180 degrees at the lowest frequency, where a type-2
    loop must sit, so a phase past -180 at the crossing reads as a negative margin. Returns the
    margin and the crossing frequency.
    """
    frequency, open_loop = _grid(frequency, open_loop, "phase_margin_deg")
    magnitude = numpy.abs(open_loop)
    if magnitude[0] <= 1:
        raise ValueError("phase_margin_deg: open-loop gain is below one at the first point")
    below = numpy.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ValueError("phase_margin_deg: no unity-gain crossing inside the grid")
    phase = numpy.degrees(numpy.unwrap(numpy.angle(open_loop)))
    phase -= 360 * math.floor((phase[0] + 270) / 360)
    index = below[0]
    x0, x1 = math.log(frequency[index - 1]), math.log(frequency[index])
    y0, y1 = math.log(magnitude[index - 1]), math.log(magnitude[index])
    share = y0 / (y0 - y1)
    crossing = math.exp(x0 + (x1 - x0) * share)
    at_crossing = phase[index - 1] + (phase[index] - phase[index - 1]) * share
    return 180 + at_crossing, crossing


class LinearLoop:
    """The sampled loop about lock, in seconds of edge timing (so N drops out of H).

    Per reference cycle the state x = (v1, v2, vf, the doublets' lags) moves as x' = phi x + g q
    with the charge q = Kq e landing divider_delay_s into the cycle, the output edge advances by
    (Kvco/f) times the integral of veff over the cycle, and e = reference - output. The
    oscillator sees veff vtoi_delay_s late, so the integral's last part (c', d') counts one cycle
    later:
    L(z) = Kq (Kvco/f) ((c + c' / z) (zI - phi)^-1 g + d + d' / z) / (z - 1).
    Kq is the pump's gain near zero at this vctrl, and the V-to-I is the band's own.
    """

    def __init__(self, params, n, vctrl_v=None, temperature_c=None, band=None, icp_trim=None):
        self.params = params
        self.n = n
        self.temperature_c = params.temperature_c if temperature_c is None else temperature_c
        oscillator = Oscillator(params)
        self.band = oscillator.search_band(n, self.temperature_c) if band is None else band
        self.vctrl_v = params.vmid_v if vctrl_v is None else vctrl_v
        self.kvco_over_f = oscillator.kvco_over_f(self.band, self.temperature_c, self.vctrl_v)
        trim = params.icp_trim_reset if icp_trim is None else icp_trim
        self.pump_gain_a = params.pump_gain_at(self.vctrl_v) * params.icp_ratio(trim)
        self.f_osc_hz = n * params.f_ref_hz

        matrices = CycleMatrices(params, params.period_s, params.divider_delay_s, self.band)
        states = matrices.states
        self.phi = matrices.phi[:states]
        self.kick = matrices.charge[:states]
        self.integral_row, self.late_row = matrices.phi[states:]
        self.integral_kick, self.late_kick = matrices.charge[states:]

    def _unit_z(self, frequency):
        return numpy.exp(2j * math.pi * numpy.asarray(frequency, dtype=float) * self.params.period_s)

    def open_loop(self, frequency):
        """L(z) on z = exp(j 2 pi f T)."""
        z = self._unit_z(frequency)
        states = self.kick.size
        resolvent = numpy.linalg.solve(z[:, None, None] * numpy.eye(states) - self.phi,
                                       numpy.broadcast_to(self.kick, (z.size, states))[..., None])[..., 0]
        integral = (resolvent @ self.integral_row + self.integral_kick
                    + (resolvent @ self.late_row + self.late_kick) / z)
        return self.pump_gain_a * self.kvco_over_f * integral / (z - 1)

    def closed_loop(self, frequency):
        """H, reference timing to output timing."""
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    def error_transfer(self, frequency):
        """1 - H, which the oscillator's own phase noise sees."""
        return 1 / (1 + self.open_loop(frequency))

    def _lag(self, s):
        """vctrl to veff: the band's V-to-I pole, doublets and excess delay."""
        pole_hz, delay_s, ratios, taus = self.params.vtoi_at(self.band)
        return numpy.exp(-s * delay_s) / (1 + s / (2 * math.pi * pole_hz)) * doublet_response(s, ratios, taus)

    def current_to_output(self, frequency):
        """Output timing per ampere of noise current into vctrl, loop closed (s/A)."""
        p = self.params
        omega = 2 * math.pi * numpy.asarray(frequency, dtype=float)
        s = 1j * omega
        node = 1 / (s * p.c2_f + 1 / (p.r_ohm + 1 / (s * p.c1_f)))
        return node * self._lag(s) * self.kvco_over_f / s * self.error_transfer(frequency)

    def resistor_to_output(self, frequency):
        """Output timing per volt of noise in series with R, loop closed (s/V)."""
        p = self.params
        s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
        divider = (1 / (s * p.c2_f)) / (p.r_ohm + 1 / (s * p.c1_f) + 1 / (s * p.c2_f))
        return divider * self._lag(s) * self.kvco_over_f / s * self.error_transfer(frequency)

    def figures(self, points=4000, low_hz=1e3):
        """Closed-loop -3 dB bandwidth and phase margin on a log grid up to half f_ref."""
        frequency = numpy.geomspace(low_hz, 0.5 * self.params.f_ref_hz, points)
        gain = self.open_loop(frequency)
        bandwidth = minus_3db_hz(frequency, gain / (1 + gain), reference=1.0)
        margin, crossover = phase_margin_deg(frequency, gain)
        return {"bandwidth_hz": bandwidth, "margin_deg": margin, "crossover_hz": crossover}

    def step_response(self, step_s, cycles):
        """PFD error per cycle after the reference moves by step_s from lock (linear recursion)."""
        x = numpy.zeros(self.kick.size)
        output = carry = 0.0
        errors = numpy.empty(cycles)
        for k in range(cycles):
            error = step_s - output
            charge = self.pump_gain_a * error
            output += self.kvco_over_f * (carry + self.integral_row @ x + self.integral_kick * charge)
            carry = self.late_row @ x + self.late_kick * charge
            x = self.phi @ x + self.kick * charge
            errors[k] = error
        return errors


def loop_figures(params, n_values=N_RANGE, temperature_c=None):
    """Bandwidth and margin at every N with vctrl at vwl, vmid and vwh; worst over all of them."""
    rows = []
    for n in n_values:
        for vctrl in (params.vwl_v, params.vmid_v, params.vwh_v):
            linear = LinearLoop(params, n, vctrl_v=vctrl, temperature_c=temperature_c)
            figures = linear.figures()
            rows.append({"n": n, "band": linear.band, "vctrl_v": vctrl, "kvco_over_f_per_v": linear.kvco_over_f,
                         "pump_gain_a": linear.pump_gain_a, **figures})
    return {
        "bw_min_mhz": min(row["bandwidth_hz"] for row in rows) / 1e6,
        "bw_max_mhz": max(row["bandwidth_hz"] for row in rows) / 1e6,
        "pm_min_deg": min(row["margin_deg"] for row in rows),
        "rows": rows,
    }
