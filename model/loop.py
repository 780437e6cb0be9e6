"""The sampled loop, one step per reference cycle."""

import bisect
import math

from model.network import CycleMatrices, doublet_weights
from model.oscillator import Oscillator


def _continued(widths, charges, current, width):
    """A measured table at width, straight between its points and at the current beyond them."""
    if width <= widths[0]:
        return charges[0] + current * (width - widths[0])
    if width >= widths[-1]:
        return charges[-1] + current * (width - widths[-1])
    index = bisect.bisect_right(widths, width) - 1
    return charges[index] + (charges[index + 1] - charges[index]) * (width - widths[index]) / (
        widths[index + 1] - widths[index])


class SampledLoop:
    """Large-signal loop stepped once per reference cycle.

    A window runs from one effective reference edge to the next in the oscillator's time, which
    is the ref_clk edge less the divider delay, so a feedback edge's time inside the window is
    also its time after ref_clk at the PFD. The pump charge for the window lands divider_delay_s
    after the window starts, as one short pulse, and the network then relaxes exactly.

    A down pulse starts at a feedback edge late in one window and is charged at the start of
    the next, when the reference edge ends it, so its charge shapes the phase of the window it
    lands in. An up pulse starts at the reference edge and is charged in the same window, with
    its end taken from the phase before its own charge. Each pulse is charged Q(width) from the
    measured tables at the present vctrl in total, so the table's offset and gain near zero
    count once per pulse.

    The oscillator follows veff vtoi_delay_s late, so the last part of each window's integral of
    veff is carried into the next window's phase. veff is vf through the V-to-I's slow doublets,
    direct vf + sum(weight_j slow_j) with slow_j a first-order lag of vf, so it takes a vf step
    at once in the share direct and follows the rest with the doublets' time constants. The pole,
    delay and doublets are those of the present band.
    """

    def __init__(self, params, n=20, band=None, bank=None, temperature_c=None, vctrl_v=None):
        self.params = params
        self.oscillator = Oscillator(params)
        self.period_s = params.period_s
        self.temperature_c = params.temperature_c if temperature_c is None else temperature_c
        self.n = n
        self.bank = params.bank_mid if bank is None else bank
        self._band = self.oscillator.search_band(n, self.temperature_c, self.bank) if band is None else band

        # controls as the logic drives them
        self.cp_en = True
        self.pfd_rst = False
        self.preset = False
        self.filt_byp = False
        self.icp_trim = params.icp_trim_reset
        self.pd = False

        # pump tables on one width grid; the measured current continues each past its own ends
        self._widths = sorted({width for table in params.pump_width_s for width in table})
        self._tables = []
        for widths, charges in zip(params.pump_width_s, params.pump_charge_c):
            values = [_continued(widths, charges, params.icp_a, width) for width in self._widths]
            slopes = [(q1 - q0) / (w1 - w0) for w0, w1, q0, q1 in
                      zip(self._widths, self._widths[1:], values, values[1:])] + [params.icp_a]
            self._tables.append((values, slopes))
        self._single_table = len(self._tables) == 1

        self._matrices = {}
        self._window_key = None
        self._tuning_key = None
        self._slow_decay = math.exp(-self.period_s / params.fixed_filter_tau_s)
        self._pending_shift = 0.0
        self._slow_offset = 0.0

        # PFD: state -1, 0, +1, running pulse width, charge already given for it
        self._pfd = 0
        self._width = 0.0
        self._charged = 0.0
        self._reset_end = 0.0
        self._last_width = 0.0
        self._acted = None

        vctrl = params.vmid_v if vctrl_v is None else vctrl_v
        self.v1 = self.vctrl_v = self.vf = vctrl
        self._vtoi_of_band()
        self.slow_v = [vctrl] * len(self._weights)
        self._carry = vctrl * self._delay
        self._remaining = float(n)

        self.fb_count = 0
        self.fb_edges = []
        self.error_s = 0.0
        self.ph_in = False
        self.ph_out = False
        self.win_hi = False
        self.win_lo = False
        self.frequency_hz = 0.0
        self.cycle = 0

    # a band change with filt_byp low leaves part of its step to the fixed share's filter

    @property
    def band(self):
        return self._band

    @band.setter
    def band(self, value):
        if value == self._band:
            return
        self.oscillator.coefficients(value, self.temperature_c)
        if not self.filt_byp and not self.pd:
            old = self.oscillator.base_hz(self._band, self.bank, self.temperature_c)
            new = self.oscillator.base_hz(value, self.bank, self.temperature_c)
            self._slow_offset += self.params.band_step_slow_share * math.log(old / new)
        self._band = value

        # The doublets' states keep their voltages. The phase carried from the last window covers
        # the old delay, so it is stretched to the new one at the present veff.
        old_delay = self._delay
        self._vtoi_of_band()
        self._carry += (self._delay - old_delay) * self.veff_v

    def _vtoi_of_band(self):
        """The band's V-to-I delay and doublet weights."""
        _, self._delay, ratios, taus = self.params.vtoi_at(self._band)
        self._direct, self._weights = doublet_weights(ratios, taus)

    def set_state(self, vctrl_v=None, v1_v=None, error_s=None):
        """Place vctrl (and C1) and the next feedback edge; a negative error means fb leads."""
        if vctrl_v is not None:
            self.vctrl_v = self.vf = vctrl_v
            self.slow_v = [vctrl_v] * len(self._weights)
            self.v1 = vctrl_v if v1_v is None else v1_v
            self._carry = vctrl_v * self._delay
        elif v1_v is not None:
            self.v1 = v1_v
        if error_s is not None:
            if not -self.period_s < error_s < self.period_s:
                raise ValueError("the starting error must lie within one reference period")
            frequency = self._frequency(self.veff_v)[0]
            self._width, self._charged, self._last_width = abs(error_s), 0.0, error_s
            self._reset_end = 0.0
            if error_s >= 0:
                self._pfd, self._remaining = 0, error_s * frequency
            else:
                self._pfd, self._remaining = -1, self.n + error_s * frequency
            self.error_s = error_s

    def shift_reference(self, seconds):
        """Move the reference edge that ends the next window, and every one after it."""
        shift = self._pending_shift + seconds
        if not -self.period_s < shift < self.period_s:
            raise ValueError("a reference shift must stay within one period")
        if self.period_s + shift < max(self.params.divider_delay_s, self._delay):
            raise ValueError("the shortened window must still hold the divider and V-to-I delays")
        self._pending_shift = shift

    @property
    def veff_v(self):
        """The voltage that the oscillator follows, vf through the doublets."""
        return self._direct * self.vf + sum(weight * slow for weight, slow in zip(self._weights, self.slow_v))

    @property
    def pending_shift_s(self):
        """Reference shift that the next step will apply."""
        return self._pending_shift

    def charge(self, width):
        """Pump charge for a pulse of signed up - dn width at the present vctrl and trim code."""
        widths = self._widths
        position = bisect.bisect_right(widths, width) - 1
        below = position < 0
        if below:
            position = 0
        offset = width - widths[position]

        # neighbouring tables in vctrl, held beyond the outer ones
        tables = self._tables
        weight = 0.0
        if self._single_table:
            lower = tables[0]
        else:
            points = self.params.pump_vctrl_v
            vctrl = self.vctrl_v
            if vctrl <= points[0]:
                lower = tables[0]
            elif vctrl >= points[-1]:
                lower = tables[-1]
            else:
                index = bisect.bisect_right(points, vctrl)
                lower, upper = tables[index - 1], tables[index]
                weight = (vctrl - points[index - 1]) / (points[index] - points[index - 1])

        current = self.params.icp_a
        values, slopes = lower
        charge = values[position] + (current if below else slopes[position]) * offset
        if weight:
            values, slopes = upper
            charge += weight * (values[position] + (current if below else slopes[position]) * offset - charge)
        return self.params.icp_ratio(self.icp_trim) * charge

    def _frequency(self, vf):
        """Oscillator frequency and its slope against vf."""
        key = (self._band, self.bank, self.temperature_c)
        if key != self._tuning_key:
            self._tuning = self.oscillator.law(*key)
            self._tuning_key = key
        frequency, slope = self._tuning.at(vf)
        if self._slow_offset:
            scale = math.exp(self._slow_offset)
            return frequency * scale, slope * scale
        return frequency, slope

    def matrices(self, length_s, preset):
        key = (length_s, preset, self._band)
        found = self._matrices.get(key)
        if found is None:
            found = CycleMatrices(self.params, length_s, self.params.divider_delay_s, self._band, preset)
            self._matrices[key] = found
        return found

    def _window(self, length, leakage):
        """Flat tuple of the window's update, and one tuple per doublet.

        The flat tuple holds the rows of v1, v2, vf, the integral and its late part on v1, v2 and
        vf, then their constants and charges. A doublet's slow state moves with v1, v2, vf and
        itself only, so its tuple holds its own row (those four, constant, charge), its columns
        in the integral and late rows and its weight in veff.
        """
        key = (length, self.preset, leakage, self._band)
        if key != self._window_key:
            matrices = self.matrices(length, self.preset)
            states = matrices.states
            constant = tuple(row[0] * leakage + row[1] * self.params.vmid_v
                             for row in matrices.input_rows)
            rows, charge = matrices.rows, matrices.charge_rows
            chosen = (0, 1, 2, states, states + 1)
            self._window_values = (sum((rows[i][:3] for i in chosen), ()) + tuple(constant[i] for i in chosen)
                                   + tuple(charge[i] for i in chosen))
            self._slow_values = tuple((*rows[j][:3], rows[j][j], constant[j], charge[j], rows[states][j],
                                       rows[states + 1][j], weight)
                                      for j, weight in zip(range(3, states), self._weights))
            self._window_key = key
        return self._window_values

    def step(self, reference=True):
        p = self.params
        length = self.period_s + self._pending_shift
        self._pending_shift = 0.0
        pumping = self.cp_en and not self.pd
        leakage = p.leakage_enabled_a if pumping else p.leakage_disabled_a
        (a00, a01, a02, a10, a11, a12, a20, a21, a22, a30, a31, a32, a40, a41, a42,
         c0, c1, c2, c3, c4, k0, k1, k2, k3, k4) = self._window(length, leakage)
        v1, v2, vf = self.v1, self.vctrl_v, self.vf
        integral = self._carry + a30 * v1 + a31 * v2 + a32 * vf + c3
        carry = a40 * v1 + a41 * v2 + a42 * vf + c4
        slow_v = self.slow_v
        veff = vf
        if slow_v:
            veff = self._direct * vf
            for slow, values in zip(slow_v, self._slow_values):
                integral += values[6] * slow
                carry += values[7] * slow
                veff += values[8] * slow

        # oscillator at the window start, then the free evolution
        if self.pd:
            frequency = slope = 0.0
        else:
            frequency, slope = self._frequency(veff)
        self.frequency_hz = frequency
        cycles = frequency * length + slope * (integral - veff * length)

        # reference edge: it ends a down pulse, whose charge then shapes this window's phase
        active = not (self.pfd_rst or self.pd)
        charge = self._at_reference(reference) if active else 0.0
        if not pumping:
            charge = 0.0
        if charge:
            cycles += slope * k3 * charge

        # feedback edges, spread over the window at its mean frequency
        edges = []
        remaining = self._remaining
        if cycles > 0:
            spacing = length * self.n / cycles
            moment = length * remaining / cycles
            if moment < 0.0:
                moment = 0.0
            while moment < length:
                edges.append(moment)
                moment += spacing

        # the same edges at the PFD; an up pulse ending here is charged from its predicted end
        if active:
            extra, error = self._at_feedback(edges, length)
            if pumping and extra:
                charge += extra
                cycles += slope * k3 * extra
            if error >= 0.0:
                self.ph_in = error < p.phwin_in_lag_s
                self.ph_out = error > p.phwin_out_lag_s
            else:
                self.ph_in = -error < p.phwin_in_lead_s
                self.ph_out = -error > p.phwin_out_lead_s
        else:
            self._pfd, self._width, self._charged, self._reset_end = 0, 0.0, 0.0, 0.0
            if edges:
                error = edges[0] if edges[0] <= 0.5 * length else edges[0] - length
            else:
                error = 0.0
            self.ph_in = self.ph_out = False
        self.error_s = error

        # filter update and divider
        new_v1 = a00 * v1 + a01 * v2 + a02 * vf + c0 + k0 * charge
        new_v2 = a10 * v1 + a11 * v2 + a12 * vf + c1 + k1 * charge
        new_vf = a20 * v1 + a21 * v2 + a22 * vf + c2 + k2 * charge
        self._carry = carry + k4 * charge
        if slow_v:
            self.slow_v = [b0 * v1 + b1 * v2 + b2 * vf + own * slow + constant + kick * charge
                           for slow, (b0, b1, b2, own, constant, kick, _, _, _) in zip(slow_v, self._slow_values)]
        if new_v2 < 0.0:
            new_v2 = 0.0
        elif new_v2 > p.vdd_v:
            new_v2 = p.vdd_v
        self.v1, self.vctrl_v, self.vf = new_v1, new_v2, new_vf
        self._remaining = remaining + len(edges) * self.n - cycles
        self.fb_count = len(edges)
        self.fb_edges = edges

        # slow share of a band step settling through the filter
        if self._slow_offset:
            if self.filt_byp or self.pd:
                self._slow_offset = 0.0
            elif length == self.period_s:
                self._slow_offset *= self._slow_decay
            else:
                self._slow_offset *= math.exp(-length / p.fixed_filter_tau_s)

        # window comparators with hysteresis
        if self.pd:
            self.win_hi = self.win_lo = False
        else:
            self.win_hi = new_v2 > p.vwh_v - (p.window_hysteresis_v if self.win_hi else 0.0)
            self.win_lo = new_v2 < p.vwl_v + (p.window_hysteresis_v if self.win_lo else 0.0)
        self.cycle += 1

    def _at_reference(self, reference):
        """Down time left from the last window, then the reference edge; returns the charge."""
        charge = 0.0
        self._acted = None
        state = self._pfd
        if state == -1:
            total = self.charge(-self._width)
            charge = total - self._charged
            self._charged = total
        if reference and self._reset_end <= 0.0:
            if state == -1:
                self._last_width = self._acted = -self._width
                self._pfd, self._width, self._charged = 0, 0.0, 0.0
                self._reset_end = self.params.pfd_reset_s
            elif state == 0:
                self._pfd, self._width, self._charged = 1, 0.0, 0.0
        return charge

    def _at_feedback(self, edges, length):
        """Feedback edges through the tri-state PFD; returns the charge and this cycle's error.

        The error is the width of the pulse that the cycle's reference edge ended or started,
        signed positive for up, or the running pulse when there was no reference edge, or the
        last pulse when nothing happened. An edge that arrives while the flops are still in reset
        is lost.
        """
        state, width, charged = self._pfd, self._width, self._charged
        reset_end, acted = self._reset_end, self._acted
        charge = 0.0
        since = 0.0
        for moment in edges:
            if moment < reset_end:
                continue
            if state == 1:
                width += moment - since
                total = self.charge(width)
                charge += total - charged
                self._last_width = width
                if acted is None:
                    acted = width
                state, width, charged = 0, 0.0, 0.0
                reset_end = moment + self.params.pfd_reset_s
            elif state == 0:
                state, width, charged = -1, 0.0, 0.0
                since = moment
        if state == 1:
            width += length - since
            total = self.charge(width)
            charge += total - charged
            charged = total
            if acted is None:
                acted = width
        elif state == -1:
            width += length - since
            if acted is None:
                acted = -width

        self._pfd, self._width, self._charged = state, width, charged
        self._reset_end = reset_end - length
        return charge, (self._last_width if acted is None else acted)
