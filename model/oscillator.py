"""Oscillator frequency against band, bank, vctrl and temperature from the measured tables."""

import math

import numpy

from model.parameters import BANDS


def _polynomial(temperatures, values):
    """Quadratic coefficients (highest power first) through every temperature point.

    One or two temperatures give a constant or a line, padded with zeros.
    """
    fitted = numpy.polyfit(temperatures, values, len(temperatures) - 1)
    return tuple(float(x) for x in numpy.concatenate((numpy.zeros(3 - fitted.size), fitted)))


def _evaluate(coefficients, temperature):
    result = 0.0
    for coefficient in coefficients:
        result = result * temperature + coefficient
    return result


class Oscillator:
    """Band tables interpolated in temperature and, between the tuning bands, in band.

    Per band we keep polynomials in temperature of ln f_mid, Kvco/f, the curvature and the log of
    one unit's frequency ratio on each side of mid-code, so a temperature ramp costs a few
    multiplications a cycle.
    """

    def __init__(self, params):
        self.params = params
        temperatures = numpy.asarray(params.temperatures_c, dtype=float)
        self.low_c, self.high_c = float(temperatures[0]), float(temperatures[-1])
        self.bands = []
        for band in range(BANDS):
            per_temperature = []
            for row in range(len(temperatures)):
                tuning = params.tuning_band[row]

                def at_band(name):
                    return float(numpy.interp(band, tuning, getattr(params, name)[row]))

                per_temperature.append((
                    math.log(params.band_f_hz[row][band]),
                    at_band("kvco_over_f_per_v"),
                    at_band("tuning_curvature_per_v2"),
                    math.log(1 - at_band("unit_step_below")),
                    math.log(1 - at_band("unit_step_above")),
                ))
            columns = list(zip(*per_temperature))
            self.bands.append(tuple(_polynomial(temperatures, column) for column in columns))

    def coefficients(self, band, temperature_c):
        """(ln f_mid, Kvco/f, curvature, ln unit ratio below, ln unit ratio above) at mid-code."""
        if not 0 <= band < BANDS:
            raise ValueError(f"band {band} is outside 0 to {BANDS - 1}")
        temperature = min(max(temperature_c, self.low_c), self.high_c)
        return tuple(_evaluate(c, temperature) for c in self.bands[band])

    def polynomials(self, band, bank):
        """Quadratics in temperature of ln f at vmid for this bank code, Kvco/f and curvature."""
        if not 0 <= band < BANDS:
            raise ValueError(f"band {band} is outside 0 to {BANDS - 1}")
        log_mid, gain, curvature, log_below, log_above = self.bands[band]
        units = bank - self.params.bank_mid
        side = log_above if units > 0 else log_below
        return tuple(m + units * s for m, s in zip(log_mid, side)), gain, curvature

    def base_hz(self, band, bank, temperature_c):
        """Frequency at vmid for a band and bank code."""
        log_mid, _, _, log_below, log_above = self.coefficients(band, temperature_c)
        units = bank - self.params.bank_mid
        return math.exp(log_mid + units * (log_above if units > 0 else log_below))

    def frequency_hz(self, band, bank, temperature_c, vctrl_v):
        p = self.params
        _, gain, curvature, _, _ = self.coefficients(band, temperature_c)
        offset = min(max(vctrl_v, p.tuning_low_v), p.tuning_high_v) - p.vmid_v
        return self.base_hz(band, bank, temperature_c) * (1 + gain * offset + curvature * offset**2)

    def kvco_over_f(self, band, temperature_c, vctrl_v):
        """Kvco/f at vctrl; the bank scales f and Kvco alike, so it drops out."""
        p = self.params
        if not p.tuning_low_v < vctrl_v < p.tuning_high_v:
            return 0.0
        _, gain, curvature, _, _ = self.coefficients(band, temperature_c)
        offset = vctrl_v - p.vmid_v
        return (gain + 2 * curvature * offset) / (1 + gain * offset + curvature * offset**2)

    def lock_vctrl(self, band, bank, temperature_c, target_hz):
        """vctrl at which the band reaches target_hz, or None outside the tuning range."""
        p = self.params
        low, high = p.tuning_low_v, p.tuning_high_v

        def excess(v):
            return self.frequency_hz(band, bank, temperature_c, v) - target_hz

        if excess(low) > 0 or excess(high) < 0:
            return None
        for _ in range(60):
            middle = 0.5 * (low + high)
            if excess(middle) > 0:
                high = middle
            else:
                low = middle
        return 0.5 * (low + high)

    def search_band(self, n, temperature_c, bank=None):
        """Band whose frequency at vmid is nearest to N f_ref, as the count search picks it."""
        p = self.params
        bank = p.bank_mid if bank is None else bank
        target = n * p.f_ref_hz
        return min(range(BANDS), key=lambda band: abs(self.base_hz(band, bank, temperature_c) - target))
