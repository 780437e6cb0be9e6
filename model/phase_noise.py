"""Phase noise from impulse sensitivity and noise PSDs. Every PSD here is one-sided."""

import math

import numpy


def _samples(values, name, positive=False):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = numpy.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name} must be a one-dimensional array of at least two samples")
    if not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    if positive and numpy.any(array < 0):
        raise ValueError(f"{name} has a negative power density")
    return array


def _cycle_pair(isf, psd):
    isf = _samples(isf, "isf")
    psd = _samples(psd, "psd", positive=True)
    if isf.size != psd.size:
        raise ValueError(f"isf has {isf.size} samples over the cycle and psd has {psd.size}")
    return isf, psd


def _offsets(offset):
    offset = numpy.asarray(offset, dtype=float)
    if not numpy.all(numpy.isfinite(offset)) or numpy.any(offset <= 0):
        raise ValueError("offset frequencies must be finite and above zero")
    return offset


# phase rate from one noise source

def white_rate(isf, psd):
    """PSD of the phase rate, rad^2/s^2 per Hz, from white current noise whose density follows the cycle.

    isf is the phase shift per injected charge (rad/C) and psd the current noise into the node
    (A^2/Hz), both sampled at uniform phases over one cycle.
    """
    isf, psd = _cycle_pair(isf, psd)
    return float(numpy.mean(isf ** 2 * psd))


def flicker_rate(isf, psd):
    """PSD of the phase rate from slow noise whose amplitude follows the cycle.

    psd is the source's density at one offset at each phase of the cycle. Only the mean of
    isf times amplitude reaches the phase, so edges of opposite sign cancel.
    """
    isf, psd = _cycle_pair(isf, psd)
    return float(numpy.mean(isf * numpy.sqrt(psd)) ** 2)


def isf_harmonics(isf, count):
    """Complex Fourier coefficients c_0 .. c_count of an ISF sampled uniformly over one cycle."""
    isf = _samples(isf, "isf")
    if count < 0 or 2 * count >= isf.size:
        raise ValueError(f"{isf.size} samples cannot give {count} harmonics")
    return numpy.fft.rfft(isf)[:count + 1] / isf.size


def stationary_rate(harmonics, psd_at_offset, psd_at_harmonics):
    """Phase-rate PSD from a stationary source: |c_0|^2 S(f) + 2 sum |c_m|^2 S(m f0).

    psd_at_harmonics holds S at f0, 2 f0, ... for as many harmonics as are given after c_0.
    """
    harmonics = numpy.asarray(harmonics, dtype=complex)
    folded = numpy.asarray(psd_at_harmonics, dtype=float)
    low = numpy.asarray(psd_at_offset, dtype=float)
    if harmonics.ndim != 1 or harmonics.size < 1 or not numpy.all(numpy.isfinite(harmonics)):
        raise ValueError("harmonics must be a finite one-dimensional array starting at c_0")
    if folded.shape != (harmonics.size - 1,):
        raise ValueError(f"{harmonics.size - 1} harmonics need as many densities, got {folded.size}")
    if not (numpy.all(numpy.isfinite(low)) and numpy.all(numpy.isfinite(folded))) or numpy.any(low < 0) \
            or numpy.any(folded < 0):
        raise ValueError("densities must be finite and not negative")
    magnitude = numpy.abs(harmonics) ** 2
    return magnitude[0] * low + 2 * float(numpy.sum(magnitude[1:] * folded))


# phase noise

def phase_psd(rate, offset):
    """Phase PSD, rad^2/Hz, at the offsets from a phase-rate PSD (a random walk of phase)."""
    offset = _offsets(offset)
    rate = numpy.asarray(rate, dtype=float)
    if not numpy.all(numpy.isfinite(rate)) or numpy.any(rate < 0):
        raise ValueError("rate must be finite and not negative")
    return rate / (2 * math.pi * offset) ** 2


def fm_phase_psd(df_di, current_psd, offset):
    """Phase PSD, rad^2/Hz, of a frequency modulated by a current: (df/dI)^2 S_I / f^2."""
    offset = _offsets(offset)
    current_psd = numpy.asarray(current_psd, dtype=float)
    if not math.isfinite(df_di):
        raise ValueError("df/dI must be finite")
    if not numpy.all(numpy.isfinite(current_psd)) or numpy.any(current_psd < 0):
        raise ValueError("current_psd must be finite and not negative")
    return df_di ** 2 * current_psd / offset ** 2


def ssb_dbc(phase):
    """L(f) in dBc/Hz from a phase PSD in rad^2/Hz (small angles: half the phase PSD)."""
    phase = numpy.asarray(phase, dtype=float)
    if not numpy.all(numpy.isfinite(phase)) or numpy.any(phase <= 0):
        raise ValueError("phase PSD must be finite and above zero")
    return 10 * numpy.log10(phase / 2)


def phase_from_dbc(dbc):
    """Phase PSD in rad^2/Hz from L(f) in dBc/Hz."""
    dbc = numpy.asarray(dbc, dtype=float)
    if not numpy.all(numpy.isfinite(dbc)):
        raise ValueError("L(f) must be finite")
    return 2 * 10 ** (dbc / 10)


# edges

def edge_variance(psd, window, current):
    """Timing variance, s^2, of one edge from white current noise psd (A^2/Hz) at its switching point.

    The node integrates the noise for the edge's window (s) while current (A) charges it, so the
    crossing moves by the noise charge over the current.
    """
    if not (math.isfinite(psd) and math.isfinite(window) and math.isfinite(current)):
        raise ValueError("psd, window and current must be finite")
    if psd < 0 or window <= 0 or current == 0:
        raise ValueError("psd must not be negative, window must be above zero and current not zero")
    return psd * window / (2 * current ** 2)


def edge_delay_psd(psd, window, current):
    """Timing PSD, s^2/Hz, from slow current noise psd (A^2/Hz) at the switching point."""
    psd = numpy.asarray(psd, dtype=float)
    if not numpy.all(numpy.isfinite(psd)) or numpy.any(psd < 0):
        raise ValueError("psd must be finite and not negative")
    if not (math.isfinite(window) and math.isfinite(current)) or window <= 0 or current == 0:
        raise ValueError("window must be above zero and current not zero")
    return psd * (window / current) ** 2


def sampled_timing_psd(variance, rate):
    """Timing PSD, s^2/Hz, of independent edges of the given variance at the given edge rate."""
    if not (math.isfinite(variance) and math.isfinite(rate)) or variance < 0 or rate <= 0:
        raise ValueError("variance must not be negative and rate must be above zero")
    return 2 * variance / rate


def timing_to_phase(timing_psd, carrier):
    """Phase PSD, rad^2/Hz, of a clock at carrier (Hz) from a timing PSD in s^2/Hz."""
    timing_psd = numpy.asarray(timing_psd, dtype=float)
    if not math.isfinite(carrier) or carrier <= 0:
        raise ValueError("carrier must be above zero")
    if not numpy.all(numpy.isfinite(timing_psd)) or numpy.any(timing_psd < 0):
        raise ValueError("timing PSD must be finite and not negative")
    return (2 * math.pi * carrier) ** 2 * timing_psd
