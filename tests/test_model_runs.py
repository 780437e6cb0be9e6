import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from model import runs  # noqa: E402
from model.oscillator import Oscillator  # noqa: E402
from model.parameters import nominal_parameters  # noqa: E402

P = nominal_parameters()
N = 20
BAND = Oscillator(P).search_band(N, P.temperature_c)
LOCK_VCTRL = Oscillator(P).lock_vctrl(BAND, P.bank_mid, P.temperature_c, N * P.f_ref_hz)


def run(step, cycles=200, step_cycle=5, **state):
    return runs.trajectory(P, N, BAND, P.bank_mid, state.pop("vctrl_v", LOCK_VCTRL), cycles,
                           reference_step_s=step, step_cycle=step_cycle, **state)


# sign against the transistor loop's measurement

@pytest.mark.parametrize("step", [2e-9, -2e-9])
def test_reference_step_reads_as_the_loop_bench_reads_it(step):
    result = run(step)
    errors = result["errors_s"]
    assert errors[4] == pytest.approx(0, abs=1e-12)
    assert errors[5] == pytest.approx(-step, rel=1e-3)

    # the same edges through the transistor bench's measurement
    kept, measured = measure.phase_errors(result["ref_times_s"], result["fb_times_s"])
    assert kept == pytest.approx(result["ref_times_s"], abs=1e-15)
    assert measured == pytest.approx(errors, rel=0, abs=1e-13)
    assert numpy.all(numpy.abs(errors[150:]) < 5e-12)


def test_lagging_reference_is_negative_in_both():
    result = run(2e-9)
    _, measured = measure.phase_errors(result["ref_times_s"], result["fb_times_s"])
    assert measured[5] < -1.9e-9 and result["errors_s"][5] < -1.9e-9


def test_trajectory_from_lock_is_the_phase_step():
    result = run(2e-9, cycles=150, step_cycle=1)
    stepped = runs.phase_step(P, N, -2e-9, 149)
    assert numpy.max(numpy.abs(result["errors_s"][1:] - stepped)) < 0.01 * 2e-9


def test_trajectory_from_an_offset_vctrl_drifts_first():
    # 20 mV high runs the oscillator fast, so the feedback leads more and more before the step
    result = run(0.0, cycles=6, vctrl_v=LOCK_VCTRL + 0.02)
    assert numpy.all(numpy.diff(result["errors_s"][:3]) < 0)
    assert result["vctrl_v"][3] < result["vctrl_v"][0] - 1e-4


def test_trajectory_rejects_a_step_outside_the_run():
    with pytest.raises(ValueError):
        run(2e-9, cycles=10, step_cycle=0)
    with pytest.raises(ValueError):
        run(2e-9, cycles=10, step_cycle=10)
