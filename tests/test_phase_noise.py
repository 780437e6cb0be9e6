"""Known-answer tests of the phase-noise conversions."""

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import phase_noise  # noqa: E402

POINTS = 64
PHASE = (numpy.arange(POINTS) + 0.5) / POINTS
Q_MAX = 40e-15


def hajimiri_dbc(gamma_rms, current_psd, offset):
    """L(f) = 10 log(Gamma_rms^2 (i^2/df) / (2 q_max^2 (2 pi f)^2)), Hajimiri and Lee, 1998."""
    return 10 * math.log10(gamma_rms ** 2 * current_psd / (2 * Q_MAX ** 2 * (2 * math.pi * offset) ** 2))


# white noise

@pytest.mark.parametrize("amplitude, mean", [(1.0, 0.0), (0.8, 0.25), (0.5, -0.3)])
def test_sinusoidal_isf_white_noise(amplitude, mean):
    gamma = mean + amplitude * numpy.cos(2 * math.pi * PHASE + 0.4)
    psd = numpy.full(POINTS, (20e-12) ** 2)
    rate = phase_noise.white_rate(gamma / Q_MAX, psd)
    dbc = phase_noise.ssb_dbc(phase_noise.phase_psd(rate, 1e6))
    gamma_rms = math.sqrt(mean ** 2 + amplitude ** 2 / 2)
    assert dbc == pytest.approx(hajimiri_dbc(gamma_rms, (20e-12) ** 2, 1e6), abs=0.01)


def test_white_noise_slope_and_level():
    gamma = numpy.cos(2 * math.pi * PHASE)
    rate = phase_noise.white_rate(gamma / Q_MAX, numpy.full(POINTS, 1e-22))
    dbc = phase_noise.ssb_dbc(phase_noise.phase_psd(rate, numpy.array([1e5, 1e6])))
    assert dbc[0] - dbc[1] == pytest.approx(20, abs=1e-9)
    # Gamma_rms^2 = 1/2: 1e-22 / 2 / (2 (40 fC)^2 (2 pi 1 MHz)^2) is -94.03 dBc/Hz
    assert dbc[1] == pytest.approx(-94.03, abs=0.01)


def test_noise_only_where_the_isf_is():
    gamma = numpy.where(PHASE < 0.5, 1.0, 0.0)
    quiet = numpy.where(PHASE < 0.5, 0.0, 1e-22)
    loud = numpy.where(PHASE < 0.5, 1e-22, 0.0)
    assert phase_noise.white_rate(gamma / Q_MAX, quiet) == 0
    assert phase_noise.white_rate(gamma / Q_MAX, loud) == pytest.approx(0.5e-22 / Q_MAX ** 2)


# flicker

def test_flicker_sees_only_the_mean():
    psd = numpy.full(POINTS, 1e-20)
    odd = numpy.cos(2 * math.pi * PHASE) / Q_MAX
    assert phase_noise.flicker_rate(odd, psd) == pytest.approx(0, abs=1e-12 * 1e-20 / Q_MAX ** 2)
    shifted = (0.2 + numpy.cos(2 * math.pi * PHASE)) / Q_MAX
    assert phase_noise.flicker_rate(shifted, psd) == pytest.approx(0.04 * 1e-20 / Q_MAX ** 2, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_flicker_of_a_source_on_one_edge(sign):
    # a source that conducts only while cos > 0 weights the ISF there: mean(cos^2, cos > 0) = 1/4
    cosine = numpy.cos(2 * math.pi * (numpy.arange(4000) + 0.5) / 4000)
    amplitude = 1e-10 * numpy.maximum(cosine, 0)
    rate = phase_noise.flicker_rate(sign * cosine / Q_MAX, amplitude ** 2)
    assert rate == pytest.approx((0.25 * 1e-10 / Q_MAX) ** 2, rel=1e-3)


def test_opposite_edges_cancel_for_flicker_but_add_for_white():
    gamma = numpy.cos(2 * math.pi * PHASE) / Q_MAX
    rising = 1e-20 * numpy.maximum(numpy.cos(2 * math.pi * PHASE), 0) ** 2
    falling = 1e-20 * numpy.minimum(numpy.cos(2 * math.pi * PHASE), 0) ** 2
    separate = phase_noise.flicker_rate(gamma, rising) + phase_noise.flicker_rate(gamma, falling)
    merged = phase_noise.flicker_rate(gamma, rising + falling)
    assert merged == pytest.approx(0, abs=1e-9 * separate)
    assert separate > 0
    assert phase_noise.white_rate(gamma, rising + falling) == pytest.approx(
        phase_noise.white_rate(gamma, rising) + phase_noise.white_rate(gamma, falling))


# stationary sources and frequency modulation

def test_harmonics_of_a_shifted_cosine():
    start = numpy.arange(POINTS) / POINTS
    isf = 3.0 + 2.0 * numpy.cos(2 * math.pi * start + 1.1) + 0.5 * numpy.cos(4 * math.pi * start)
    harmonics = phase_noise.isf_harmonics(isf, 3)
    assert harmonics[0].real == pytest.approx(3.0)
    assert abs(harmonics[1]) == pytest.approx(1.0)
    assert numpy.angle(harmonics[1]) == pytest.approx(1.1)
    assert abs(harmonics[2]) == pytest.approx(0.25)
    assert abs(harmonics[3]) == pytest.approx(0, abs=1e-12)


def test_stationary_white_source_matches_parseval():
    isf = (0.3 + numpy.cos(2 * math.pi * PHASE) + 0.4 * numpy.sin(6 * math.pi * PHASE)) / Q_MAX
    harmonics = phase_noise.isf_harmonics(isf, 20)
    folded = phase_noise.stationary_rate(harmonics, 1e-22, numpy.full(20, 1e-22))
    assert folded == pytest.approx(phase_noise.white_rate(isf, numpy.full(POINTS, 1e-22)), rel=1e-9)


def test_fm_matches_the_isf_mean():
    mean_isf = 2.2e12
    df_di = mean_isf / (2 * math.pi)
    offsets = numpy.array([1e4, 1e6, 2.5e7])
    through_isf = phase_noise.phase_psd(phase_noise.stationary_rate([mean_isf], 1e-21, []), offsets)
    assert phase_noise.fm_phase_psd(df_di, 1e-21, offsets) == pytest.approx(through_isf, rel=1e-12)


def test_tail_current_figure():
    # 80 pA/rtHz on 0.3 GHz/mA: (3e11 * 80e-12)^2 / (1e6)^2 / 2 is -95.4 dBc/Hz at 1 MHz
    dbc = phase_noise.ssb_dbc(phase_noise.fm_phase_psd(3e11, (80e-12) ** 2, 1e6))
    assert dbc == pytest.approx(10 * math.log10(24.0 ** 2 / 1e12 / 2), abs=1e-9)
    assert dbc == pytest.approx(-95.4, abs=0.05)
    assert phase_noise.fm_phase_psd(-3e11, (80e-12) ** 2, 1e6) == phase_noise.fm_phase_psd(3e11, (80e-12) ** 2, 1e6)


def test_dbc_round_trip():
    assert phase_noise.phase_from_dbc(phase_noise.ssb_dbc(3e-10)) == pytest.approx(3e-10)
    assert phase_noise.phase_from_dbc(-150) == pytest.approx(2e-15)


# edges

def test_edge_variance():
    # 1e-22 A^2/Hz over 50 ps against 100 uA: 1e-22 * 50e-12 / 2 / 1e-8 = 2.5e-25 s^2, 0.5 fs rms
    assert phase_noise.edge_variance(1e-22, 50e-12, 100e-6) == pytest.approx(2.5e-25)
    assert phase_noise.edge_variance(1e-22, 50e-12, -100e-6) == pytest.approx(2.5e-25)
    assert phase_noise.edge_delay_psd(1e-20, 50e-12, 100e-6) == pytest.approx(2.5e-25)


def test_sampled_edges_integrate_to_their_variance():
    variance = (300e-15) ** 2
    density = phase_noise.sampled_timing_psd(variance, 50e6)
    assert density * 25e6 == pytest.approx(variance)
    phase = phase_noise.timing_to_phase(density, 1e9)
    assert phase == pytest.approx((2 * math.pi * 1e9) ** 2 * 2 * variance / 50e6)


# garbled inputs

@pytest.mark.parametrize("isf, psd", [
    (None, numpy.ones(8)),
    (numpy.ones(8), None),
    (numpy.ones(8), numpy.ones(7)),
    (numpy.ones(8), -numpy.ones(8)),
    (numpy.array([1.0, numpy.nan, 1.0]), numpy.ones(3)),
    (numpy.ones(1), numpy.ones(1)),
    (numpy.ones((2, 4)), numpy.ones((2, 4))),
    ("garbled", numpy.ones(8)),
])
def test_bad_cycle_inputs_fail(isf, psd):
    with pytest.raises(ValueError):
        phase_noise.white_rate(isf, psd)
    with pytest.raises(ValueError):
        phase_noise.flicker_rate(isf, psd)


@pytest.mark.parametrize("offset", [0.0, -1e6, numpy.inf, numpy.nan])
def test_bad_offsets_fail(offset):
    with pytest.raises(ValueError):
        phase_noise.phase_psd(1.0, offset)
    with pytest.raises(ValueError):
        phase_noise.fm_phase_psd(1e11, 1e-22, offset)


def test_other_bad_inputs_fail():
    with pytest.raises(ValueError):
        phase_noise.ssb_dbc(0.0)
    with pytest.raises(ValueError):
        phase_noise.fm_phase_psd(numpy.nan, 1e-22, 1e6)
    with pytest.raises(ValueError):
        phase_noise.stationary_rate([1.0, 0.5], 1e-22, [])
    with pytest.raises(ValueError):
        phase_noise.isf_harmonics(numpy.ones(8), 4)
    with pytest.raises(ValueError):
        phase_noise.edge_variance(1e-22, 0.0, 1e-4)
    with pytest.raises(ValueError):
        phase_noise.edge_variance(1e-22, 50e-12, 0.0)
    with pytest.raises(ValueError):
        phase_noise.sampled_timing_psd(1e-24, 0.0)
