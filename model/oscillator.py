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


def _end_slope(h0, h1, m0, m1):
    d = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
    if d * m0 <= 0:
        return 0.0
    if m0 * m1 < 0 and abs(d) > 3 * abs(m0):
        return 3 * m0
    return d


def _knot_slope(widths, secants, k):
    """Slope at knot k: the weighted harmonic mean of its two secants, zero where they differ in sign,
    and at each end the three-point shape-preserving estimate."""
    last = len(secants)
    if last == 1:
        return secants[0]
    if k == 0:
        return _end_slope(widths[0], widths[1], secants[0], secants[1])
    if k == last:
        return _end_slope(widths[-1], widths[-2], secants[-1], secants[-2])
    left, right = secants[k - 1], secants[k]
    if left * right <= 0:
        return 0.0
    w1, w2 = 2 * widths[k] + widths[k - 1], widths[k] + 2 * widths[k - 1]
    return (w1 + w2) / (w1 / left + w2 / right)


def _steps(x, y):
    if len(x) != len(y) or len(x) < 2:
        raise ValueError("a monotone cubic needs two or more knots, one value each")
    widths = [b - a for a, b in zip(x, x[1:])]
    if min(widths) <= 0:
        raise ValueError("the knots must increase")
    return widths, [(b - a) / width for a, b, width in zip(y, y[1:], widths)]


def monotone_slopes(x, y):
    """Knot slopes of the monotone piecewise cubic (Fritsch and Carlson, as scipy's PCHIP takes them)."""
    widths, secants = _steps(x, y)
    return [_knot_slope(widths, secants, k) for k in range(len(x))]


class TuningCurve:
    """scale times the monotone cubic through the knots, straight with the end slopes beyond them.

    vctrl is held inside low..high, where the slope is zero, as the V-to-I stops there. A curve
    is built afresh each cycle while the temperature moves, so each piece's cubic is worked out
    only when a vctrl first falls in it.
    """

    __slots__ = ("knots", "values", "low", "high", "scale", "_widths", "_secants", "_pieces")

    def __init__(self, knots, values, low, high, scale=1.0):
        self.knots, self.values, self.scale = knots, values, scale
        self._widths, self._secants = _steps(knots, values)
        self.low, self.high = low, high
        self._pieces = {}

    @property
    def slopes(self):
        return [self.scale * _knot_slope(self._widths, self._secants, k) for k in range(len(self.knots))]

    def _piece(self, k):
        """(value, slope, quadratic and cubic coefficient) of piece k, from knot k; -1 and the last
        knot index stand for the straight lines beyond the ends."""
        found = self._pieces.get(k)
        if found is None:
            widths, secants = self._widths, self._secants
            if k < 0 or k == len(widths):
                index = max(k, 0)
                found = (self.values[index], _knot_slope(widths, secants, index), 0.0, 0.0)
            else:
                width, secant = widths[k], secants[k]
                d0, d1 = _knot_slope(widths, secants, k), _knot_slope(widths, secants, k + 1)
                found = (self.values[k], d0, (3 * secant - 2 * d0 - d1) / width, (d0 + d1 - 2 * secant) / width**2)
            self._pieces[k] = found
        return found

    def at(self, vctrl_v):
        """(value, slope) at vctrl."""
        held = vctrl_v <= self.low or vctrl_v >= self.high
        v = min(max(vctrl_v, self.low), self.high)
        knots = self.knots
        if v <= knots[0]:
            k, t = -1, v - knots[0]
        elif v >= knots[-1]:
            k, t = len(knots) - 1, v - knots[-1]
        else:
            k = bisect.bisect_right(knots, v) - 1
            t = v - knots[k]
        value, d0, c2, c3 = self._piece(k)
        value += t * (d0 + t * (c2 + t * c3))
        return self.scale * value, 0.0 if held else self.scale * (d0 + t * (2 * c2 + 3 * c3 * t))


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
        self.knots = tuple(float(v) for v in params.tuning_vctrl_v)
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
        return tuple((a * temperature + b) * temperature + c for a, b, c in self.bands[band])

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
