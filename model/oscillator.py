"""Oscillator frequency against band, bank, vctrl and temperature from the measured tables."""

import bisect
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


def _end_slope(h0, h1, m0, m1):
    d = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
    if d * m0 <= 0:
        return 0.0
    if m0 * m1 < 0 and abs(d) > 3 * abs(m0):
        return 3 * m0
    return d


def monotone_slopes(x, y):
    """Knot slopes of the monotone piecewise cubic (Fritsch and Carlson, as scipy's PCHIP takes them).

    An interior knot takes the weighted harmonic mean of its two secants, or zero where they
    differ in sign, and each end the three-point shape-preserving estimate.
    """
    if len(x) != len(y) or len(x) < 2:
        raise ValueError("a monotone cubic needs two or more knots, one value each")
    widths = [b - a for a, b in zip(x, x[1:])]
    if min(widths) <= 0:
        raise ValueError("the knots must increase")
    secants = [(y[k + 1] - y[k]) / widths[k] for k in range(len(widths))]
    if len(secants) == 1:
        return [secants[0], secants[0]]
    slopes = [0.0] * len(x)
    for k in range(1, len(x) - 1):
        left, right = secants[k - 1], secants[k]
        if left * right > 0:
            w1, w2 = 2 * widths[k] + widths[k - 1], widths[k] + 2 * widths[k - 1]
            slopes[k] = (w1 + w2) / (w1 / left + w2 / right)
    slopes[0] = _end_slope(widths[0], widths[1], secants[0], secants[1])
    slopes[-1] = _end_slope(widths[-1], widths[-2], secants[-1], secants[-2])
    return slopes


class TuningCurve:
    """scale times the monotone cubic through the knots, straight with the end slopes beyond them.

    vctrl is held inside low..high, where the slope is zero, as the V-to-I stops there.
    """

    __slots__ = ("knots", "values", "slopes", "low", "high", "_cubic")

    def __init__(self, knots, values, low, high, scale=1.0):
        self.knots = list(knots)
        self.values = [scale * value for value in values]
        self.slopes = monotone_slopes(self.knots, self.values)
        self.low, self.high = low, high
        self._cubic = []
        for k in range(len(self.knots) - 1):
            width = self.knots[k + 1] - self.knots[k]
            secant = (self.values[k + 1] - self.values[k]) / width
            d0, d1 = self.slopes[k], self.slopes[k + 1]
            self._cubic.append(((3 * secant - 2 * d0 - d1) / width, (d0 + d1 - 2 * secant) / width**2))

    def at(self, vctrl_v):
        """(value, slope) at vctrl."""
        held = vctrl_v <= self.low or vctrl_v >= self.high
        v = min(max(vctrl_v, self.low), self.high)
        knots = self.knots
        if v <= knots[0]:
            value, slope = self.values[0] + self.slopes[0] * (v - knots[0]), self.slopes[0]
        elif v >= knots[-1]:
            value, slope = self.values[-1] + self.slopes[-1] * (v - knots[-1]), self.slopes[-1]
        else:
            k = bisect.bisect_right(knots, v) - 1
            t = v - knots[k]
            c2, c3 = self._cubic[k]
            d0 = self.slopes[k]
            value = self.values[k] + t * (d0 + t * (c2 + t * c3))
            slope = d0 + t * (2 * c2 + 3 * c3 * t)
        return value, 0.0 if held else slope


class Oscillator:
    """Band tables interpolated in temperature and, between the tuning bands, in band.

    Per band we keep polynomials in temperature of ln f_mid, the log of one unit's frequency
    ratio on each side of mid-code and f / f_mid at each measured vctrl, and the frequency
    against vctrl is the monotone cubic through those ratios at the temperature asked for.
    """

    def __init__(self, params):
        self.params = params
        temperatures = numpy.asarray(params.temperatures_c, dtype=float)
        self.low_c, self.high_c = float(temperatures[0]), float(temperatures[-1])
        self.knots = [float(v) for v in params.tuning_vctrl_v]
        self.bands = []
        for band in range(BANDS):
            per_temperature = []
            for row in range(len(temperatures)):
                tuning = params.tuning_band[row]

                def at_band(values):
                    return float(numpy.interp(band, tuning, values))

                ratios = params.tuning_ratio[row]
                per_temperature.append((
                    math.log(params.band_f_hz[row][band]),
                    math.log(1 - at_band(params.unit_step_below[row])),
                    math.log(1 - at_band(params.unit_step_above[row])),
                    *(at_band([ratios[index][knot] for index in range(len(tuning))])
                      for knot in range(len(self.knots))),
                ))
            columns = list(zip(*per_temperature))
            self.bands.append(tuple(_polynomial(temperatures, column) for column in columns))

    def coefficients(self, band, temperature_c):
        """(ln f_mid, ln unit ratio below, ln unit ratio above, f / f_mid at each knot) at mid-code."""
        if not 0 <= band < BANDS:
            raise ValueError(f"band {band} is outside 0 to {BANDS - 1}")
        temperature = min(max(temperature_c, self.low_c), self.high_c)
        return tuple(_evaluate(c, temperature) for c in self.bands[band])

    def _base(self, values, bank):
        log_mid, log_below, log_above = values[:3]
        units = bank - self.params.bank_mid
        return math.exp(log_mid + units * (log_above if units > 0 else log_below))

    def base_hz(self, band, bank, temperature_c):
        """Frequency at vmid for a band and bank code."""
        return self._base(self.coefficients(band, temperature_c), bank)

    def law(self, band, bank, temperature_c):
        """The frequency against vctrl for a band and bank, as a TuningCurve in hertz."""
        p = self.params
        values = self.coefficients(band, temperature_c)
        return TuningCurve(self.knots, values[3:], p.tuning_low_v, p.tuning_high_v, self._base(values, bank))

    def frequency_hz(self, band, bank, temperature_c, vctrl_v):
        return self.law(band, bank, temperature_c).at(vctrl_v)[0]

    def kvco_over_f(self, band, temperature_c, vctrl_v):
        """Local Kvco/f at vctrl; the bank scales f and Kvco alike, so it drops out."""
        p = self.params
        if not p.tuning_low_v < vctrl_v < p.tuning_high_v:
            return 0.0
        value, slope = self.law(band, p.bank_mid, temperature_c).at(vctrl_v)
        return slope / value

    def lock_vctrl(self, band, bank, temperature_c, target_hz):
        """vctrl at which the band reaches target_hz, or None outside the tuning range."""
        p = self.params
        low, high = p.tuning_low_v, p.tuning_high_v
        law = self.law(band, bank, temperature_c)

        def excess(v):
            return law.at(v)[0] - target_hz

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
