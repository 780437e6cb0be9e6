"""Known-answer tests of the oscillator bench's measurements."""

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import osc  # noqa: E402

VDD = 1.8


def uneven_grid(stop, step, seed=3):
    rng = numpy.random.default_rng(seed)
    steps = step * rng.uniform(0.6, 1.4, int(stop / step) + 10)
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return time[time <= stop]


def ring_pair(time, frequency, shape="sine"):
    """Two ring nodes in antiphase around 0.5 V, as a sine or as a clipped square."""
    phase = 2 * math.pi * frequency * time + 0.3
    wave = numpy.sin(phase) if shape == "sine" else numpy.clip(4 * numpy.sin(phase), -1, 1)
    return 0.5 + 0.45 * wave, 0.5 - 0.45 * wave


@pytest.mark.parametrize("shape", ["sine", "square"])
@pytest.mark.parametrize("frequency", [370e6, 1.0e9, 1.7e9])
def test_known_frequency(shape, frequency):
    time = uneven_grid(16 / frequency, 1 / (60 * frequency))
    positive, negative = ring_pair(time, frequency, shape)
    measured, _ = osc.ring_frequency(time, positive, negative)
    assert measured == pytest.approx(frequency, rel=1e-3)


def test_half_and_double_are_told_apart():
    time = uneven_grid(30e-9, 1 / (60 * 1e9))
    for frequency in (0.5e9, 1e9):
        positive, negative = ring_pair(time, frequency)
        measured, _ = osc.ring_frequency(time, positive, negative)
        assert measured == pytest.approx(frequency, rel=1e-3)
        assert abs(measured / frequency - 2) > 0.5 and abs(measured / frequency - 0.5) > 0.2


def test_swapped_pair_reads_the_same():
    time = uneven_grid(16e-9, 1 / 60e9)
    positive, negative = ring_pair(time, 1e9)
    assert osc.ring_frequency(time, negative, positive)[0] == pytest.approx(1e9, rel=1e-3)


def test_missing_or_short_or_garbled_input_fails():
    time = uneven_grid(16e-9, 1 / 60e9)
    positive, negative = ring_pair(time, 1e9)
    with pytest.raises(ValueError):
        osc.ring_frequency(time, positive, None)
    with pytest.raises(ValueError):
        osc.ring_frequency(time[time < 8e-9], positive[time < 8e-9], negative[time < 8e-9])
    with pytest.raises(ValueError):
        osc.ring_frequency(time, numpy.full_like(positive, 0.9), negative * 0 + 0.2)
    garbled = positive.copy()
    garbled[40] = numpy.nan
    with pytest.raises(ValueError):
        osc.ring_frequency(time, garbled, negative)


def clock_pair(time, period, rise_offset, fall_offset, edge=40e-12):
    """ck, and a ckb whose fall lags each ck rise by rise_offset and whose rise lags each ck fall by fall_offset."""
    def trapezoid(rises, falls):
        points = sorted([(t - edge / 2, 0.0) for t in rises] + [(t + edge / 2, VDD) for t in rises]
                        + [(t - edge / 2, VDD) for t in falls] + [(t + edge / 2, 0.0) for t in falls])
        corners, levels = zip(*points)
        return numpy.interp(time, corners, levels)

    rises = numpy.arange(0.2e-9, time[-1], period)
    falls = rises + period / 2
    clock = trapezoid(rises, falls)
    complement = VDD - trapezoid(rises + rise_offset, falls + fall_offset)
    return clock, complement


@pytest.mark.parametrize("offsets", [(2e-12, -5e-12), (-5e-12, 2e-12)])
def test_skew_takes_the_worse_edge_pair(offsets):
    time = uneven_grid(12e-9, 1e-12)
    clock, complement = clock_pair(time, 1e-9, *offsets)
    assert osc.skew(time, clock, complement, VDD / 2) == pytest.approx(5e-12, abs=0.2e-12)


def synthetic(scale=340e6, slope=0.6, gain=0.15, ratio=1.012):
    """Band table and bank runs of an ideal oscillator, f = scale (w0 + band)^slope exp(gain vctrl)."""
    table = {(band, vctrl): {"f": scale * (osc.OFFSET_WEIGHT + band) ** slope * math.exp(gain * vctrl),
                             "vtop": 1.2, "ck_full": True, "ckd_full": True, "skew_ps": 1.0, "supply_ma": 2.0}
             for band in osc.BANDS for vctrl in osc.VCTRL}
    band_for = {13: 4, 20: 17}
    bank = {}
    for band in band_for.values():
        middle = table[(band, osc.VMID)]["f"]
        for code in osc.BANK_CODES:
            bank[(band, code)] = dict(table[(band, osc.VMID)], f=middle * ratio ** (osc.MID_CODE - code))
    return table, bank, band_for


def test_figures_of_an_ideal_oscillator():
    slope, gain, ratio = 0.6, 0.15, 1.012
    values = osc.figures(*synthetic(slope=slope, gain=gain, ratio=ratio))
    assert values["slope_min"] == pytest.approx(slope) and values["slope_max"] == pytest.approx(slope)
    assert values["kvco_over_f_min"] == pytest.approx(gain) and values["kvco_over_f_max"] == pytest.approx(gain)
    assert values["unit_step_min_pct"] == pytest.approx(1.2) and values["unit_step_max_pct"] == pytest.approx(1.2)
    weights = osc.OFFSET_WEIGHT + numpy.arange(32.0)
    low, high = math.exp(gain * 0.45), math.exp(gain * 1.35)
    overlap = (weights[:-1] ** slope * high - weights[1:] ** slope * low) / (weights[1:] ** slope * (high - low))
    assert values["overlap_min_pct"] == pytest.approx(100 * overlap.min())
    assert values["f_low_mhz"] == pytest.approx(340 * osc.OFFSET_WEIGHT ** slope * low)


def test_figures_pick_the_worst_band():
    table, bank, band_for = synthetic()
    table[(31, 1.35)]["f"] *= 1.05
    table[(12, 0.45)]["f"] *= 1.08
    values = osc.figures(table, bank, band_for)
    reference = osc.figures(*synthetic())
    assert values["overlap_min_pct"] < reference["overlap_min_pct"] - 5
    assert values["kvco_over_f_max"] > reference["kvco_over_f_max"]
    assert values["kvco_over_f_min"] < reference["kvco_over_f_min"]


class _Point:
    def __init__(self, band, guess, margin=0.1):
        self.band, self.vctrl, self.code = band, 0.9, 24
        self.guess, self.margin = guess, margin
        self.units_on = (24, False)


def test_retry_points_reruns_short_and_coarse_points_and_keeps_each_result():
    points = [_Point(0, 5e8), _Point(1, 6e8), _Point(2, 7e8)]
    runs, tries = [], {}

    def run_group(group, units_on, name):
        runs.append((name, [point.band for point in group]))

    def read_point(name, index, point):
        tries[point.band] = tries.get(point.band, 0) + 1
        if point.band == 1 and tries[1] == 1:
            raise ValueError("3 rising edges, need 12")
        steps = 20 if point.band == 2 and tries[2] == 1 else 80
        return 7.2e8 if point.band == 2 else point.guess, steps, f"band {point.band}"

    results = osc.retry_points(points, "t", run_group, read_point, lambda point: point.band, str)
    assert results == {0: "band 0", 1: "band 1", 2: "band 2"}
    assert runs == [("t0_24", [0, 1, 2]), ("t1_24", [1, 2])]
    assert points[1].margin == pytest.approx(0.4)
    assert points[2].guess == 7.2e8 and points[2].margin == 0.05


def test_retry_points_gives_up_after_its_attempts():
    def read_point(name, index, point):
        raise ValueError("no edges")

    with pytest.raises(ValueError, match="band 3: no edges"):
        osc.retry_points([_Point(3, 5e8)], "t", lambda *args: None, read_point, lambda point: point.band,
                         lambda point: f"band {point.band}")
