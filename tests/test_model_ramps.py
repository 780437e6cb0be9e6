import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import runs  # noqa: E402
from model.parameters import nominal_parameters  # noqa: E402

COLD, HOT = -40.0, 125.0


class Tracker:
    """Stand-in for the drift tracker: two-flop synchroniser, 16 cycles held, 128 cycles wait."""

    def __init__(self, direction=1, hold=16, wait=128):
        self.direction = direction
        self.hold = hold
        self.wait = wait
        self.pipeline = [(False, False)] * 2
        self.count = 0
        self.pause = 0
        self.limit = False

    def __call__(self, loop):
        self.pipeline = [(loop.win_hi, loop.win_lo)] + self.pipeline[:-1]
        high, low = self.pipeline[-1]
        if self.pause:
            self.pause -= 1
            return
        self.count = self.count + 1 if high or low else 0
        if self.count < self.hold:
            return

        # win_hi asks for a higher frequency, so fewer units
        code = loop.bank + self.direction * (-1 if high else 1)
        if 0 <= code <= loop.params.bank_units:
            loop.bank = code
        else:
            self.limit = True
        self.count = 0
        self.pause = self.wait


def worst_start(params, n, temperature, upward):
    """Band at mid-code whose lock vctrl lies furthest inside the window in the drift's direction."""
    loop = runs.locked_loop(params, n, temperature_c=temperature, settle_cycles=0)
    candidates = []
    for band in range(32):
        vctrl = loop.oscillator.lock_vctrl(band, params.bank_mid, temperature, n * params.f_ref_hz)
        if vctrl is not None and params.vwl_v < vctrl < params.vwh_v:
            candidates.append((vctrl, band))
    vctrl, band = max(candidates) if upward else min(candidates)
    return runs.locked_loop(params, n, band=band, temperature_c=temperature)


CASES = [
    # drift at fixed codes, unit step, N, start, stop
    (-0.12, 0.009, 13, COLD, HOT),
    (-0.12, 0.009, 13, HOT, COLD),
    (0.12, 0.009, 20, COLD, HOT),
    (0.12, 0.009, 20, HOT, COLD),
    (-0.12, 0.016, 20, COLD, HOT),
]


@pytest.mark.parametrize("drift, unit, n, start, stop", CASES)
def test_tracker_holds_vctrl_through_the_ramp(drift, unit, n, start, stop):
    params = nominal_parameters(drift=drift, unit_step=unit)

    # vctrl rises when the frequency at fixed codes falls
    upward = (drift < 0) == (stop > start)
    loop = worst_start(params, n, start, upward)
    tracker = Tracker()
    result = runs.temperature_ramp(loop, stop, logic=tracker)

    assert result["cycles"] == 825000
    assert 0.45 <= result["vctrl_min_v"] and result["vctrl_max_v"] <= 1.35
    assert result["ph_out_cycles"] == 0
    assert not tracker.limit
    assert len(result["banks"]) > 5


def test_wrong_way_tracker_loses_vctrl():
    params = nominal_parameters(drift=-0.12, unit_step=0.009)
    loop = worst_start(params, 13, COLD, upward=True)
    result = runs.temperature_ramp(loop, HOT, logic=Tracker(direction=-1))
    assert result["vctrl_max_v"] > 1.35


class Scripted:
    """Stands in for the loop with given vctrl and error sequences."""

    period_s = 20e-9

    def __init__(self, vctrl, errors):
        self.vctrl = list(vctrl)
        self.errors = list(errors)
        self.temperature_c = 27.0
        self.vctrl_v = 0.9
        self.error_s = 0.0
        self.bank = 24
        self.ph_in, self.ph_out = True, False

    def step(self):
        self.vctrl_v = self.vctrl.pop(0)
        self.error_s = self.errors.pop(0)
        self.ph_out = abs(self.error_s) > 6e-9
        self.ph_in = abs(self.error_s) < 1.5e-9


@pytest.mark.parametrize("vctrl, errors, expected", [
    ([0.8, 1.2, 0.6, 1.0], [1e-9, -2e-9, 7e-9, 0.0], (0.6, 1.2, 7e-9, 1, 2)),
    ([1.0, 0.6, 1.2, 0.8], [0.0, -7e-9, 2e-9, 1e-9], (0.6, 1.2, -7e-9, 1, 2)),
])
def test_ramp_extremes_in_both_orders(vctrl, errors, expected):
    loop = Scripted(vctrl, errors)
    result = runs.temperature_ramp(loop, 27.0 + 4 * 1e4 * 20e-9)
    assert result["cycles"] == 4
    low, high, peak, out_cycles, missing = expected
    assert (result["vctrl_min_v"], result["vctrl_max_v"]) == (low, high)
    assert result["peak_error_s"] == peak
    assert (result["ph_out_cycles"], result["ph_in_missing_cycles"]) == (out_cycles, missing)
    assert loop.temperature_c == pytest.approx(27.0 + 4 * 1e4 * 20e-9, rel=1e-12)
