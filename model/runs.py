"""Loop runs that the model bench and the tests ask for."""

import time

import numpy

from model.loop import SampledLoop

LOCK_CYCLES = 32


def locked_loop(params, n, band=None, bank=None, temperature_c=None, settle_cycles=500):
    """A loop settled in lock with vctrl where its band and bank meet N f_ref."""
    loop = SampledLoop(params, n=n, band=band, bank=bank, temperature_c=temperature_c)
    vctrl = loop.oscillator.lock_vctrl(loop.band, loop.bank, loop.temperature_c, n * params.f_ref_hz)
    if vctrl is None:
        raise ValueError(f"band {loop.band} bank {loop.bank} cannot reach N = {n}")
    loop.set_state(vctrl_v=vctrl, error_s=0.0)
    for _ in range(settle_cycles):
        loop.step()
    return loop


def phase_step(params, n, start_error_s, cycles, **where):
    """PFD error per cycle from lock with the feedback placed start_error_s from the reference.

    A negative start_error_s has the feedback lead, as when ref_clk comes that long after an fb
    edge. The first entry is the starting error, less the static error in lock.
    """
    loop = locked_loop(params, n, **where)
    offset = loop.error_s
    loop.shift_reference(-start_error_s)
    loop.step()
    errors = numpy.empty(cycles)
    for index in range(cycles):
        loop.step()
        errors[index] = loop.error_s - offset
    return errors


def trajectory(params, n, band, bank, vctrl_v, cycles, reference_step_s=0.0, step_cycle=1,
               temperature_c=None, v1_v=None, start_error_s=0.0):
    """PFD error per cycle from a given state, with a reference phase step at step_cycle.

    The loop starts with its filter at vctrl_v (C1 at v1_v, vctrl_v unless given), the pump
    running and the first feedback edge start_error_s after the first reference edge. A positive
    reference_step_s moves the reference edge of cycle step_cycle and every later one that much
    later, so the reference lags and the error (feedback minus reference at the PFD inputs, as
    measure.phase_errors reads the transistor loop) goes negative. Returns the errors, the edge
    times from the first reference edge and vctrl after each cycle.
    """
    if not 1 <= step_cycle < cycles:
        raise ValueError("the step must come after the first cycle and inside the run")
    loop = SampledLoop(params, n=n, band=band, bank=bank, temperature_c=temperature_c, vctrl_v=vctrl_v)
    loop.set_state(vctrl_v=vctrl_v, v1_v=v1_v, error_s=start_error_s)
    errors = numpy.empty(cycles)
    vctrl = numpy.empty(cycles)
    reference = numpy.empty(cycles)
    feedback = []
    moment = 0.0
    for index in range(cycles):
        if index == step_cycle - 1 and reference_step_s:
            loop.shift_reference(reference_step_s)
        length = loop.period_s + loop.pending_shift_s
        loop.step()
        reference[index] = moment
        feedback.extend(moment + edge for edge in loop.fb_edges)
        errors[index] = loop.error_s
        vctrl[index] = loop.vctrl_v
        moment += length
    return {"errors_s": errors, "ref_times_s": reference, "fb_times_s": numpy.array(feedback),
            "vctrl_v": vctrl}


def cycles_to_lock(loop, limit):
    """Cycles until ph_in has held for LOCK_CYCLES, or None within limit cycles."""
    run = 0
    for index in range(limit):
        loop.step()
        run = run + 1 if loop.ph_in else 0
        if run >= LOCK_CYCLES:
            return index + 1
    return None


def worst_start_phase(params, n, phases=32, limit=5000, vctrl_v=None, **where):
    """Acquisition from the end of the search (vctrl preset, PFD clear) at evenly spread phases.

    Returns the cycles to lock at each phase and the worst of them; a phase that does not lock
    within limit cycles counts as None and makes the worst None.
    """
    results = []
    for index in range(phases):
        loop = SampledLoop(params, n=n, **where)
        loop.set_state(vctrl_v=params.vmid_v if vctrl_v is None else vctrl_v,
                       error_s=loop.period_s * (index + 0.5) / phases)
        results.append(cycles_to_lock(loop, limit))
    worst = None if None in results else max(results)
    return {"cycles": results, "worst_cycles": worst,
            "worst_phase": None if worst is None else results.index(worst) / phases}


def bank_step(params, n, units=1, cycles=1000, **where):
    """Peak PFD error and detector flags after a bank step in lock."""
    loop = locked_loop(params, n, **where)
    offset = loop.error_s
    loop.bank += units
    errors = numpy.empty(cycles)
    flags = {"win_hi": False, "win_lo": False, "ph_out": False, "ph_in_lost": False}
    for index in range(cycles):
        loop.step()
        errors[index] = loop.error_s - offset
        flags["win_hi"] |= loop.win_hi
        flags["win_lo"] |= loop.win_lo
        flags["ph_out"] |= loop.ph_out
        flags["ph_in_lost"] |= not loop.ph_in
    return {"peak_s": float(errors[numpy.argmax(numpy.abs(errors))]), "errors": errors, **flags}


def temperature_ramp(loop, stop_c, rate_c_per_s=1e4, logic=None):
    """Move the loop's temperature to stop_c at rate_c_per_s, one step per reference cycle.

    logic(loop) runs after every step and may change the loop's controls. Returns the extremes
    of vctrl and of the PFD error, the cycles with ph_out or without ph_in, and the bank codes.
    """
    start = loop.temperature_c
    cycles = int(round(abs(stop_c - start) / (rate_c_per_s * loop.period_s)))
    if cycles == 0:
        raise ValueError("the ramp has no cycles")
    increment = (stop_c - start) / cycles
    low = high = loop.vctrl_v
    worst = 0.0
    out_cycles = not_in_cycles = 0
    banks = [loop.bank]
    for index in range(cycles):
        loop.temperature_c = start + increment * (index + 1)
        loop.step()
        vctrl = loop.vctrl_v
        if vctrl < low:
            low = vctrl
        elif vctrl > high:
            high = vctrl
        if abs(loop.error_s) > abs(worst):
            worst = loop.error_s
        out_cycles += loop.ph_out
        not_in_cycles += not loop.ph_in
        if logic is not None:
            logic(loop)
            if loop.bank != banks[-1]:
                banks.append(loop.bank)
    return {"cycles": cycles, "vctrl_min_v": low, "vctrl_max_v": high, "peak_error_s": worst,
            "ph_out_cycles": out_cycles, "ph_in_missing_cycles": not_in_cycles, "banks": banks}


def cycle_time_us(params, n=20, cycles=100000):
    """CPU time of this thread per step in lock, in microseconds.

    Thread time, because idle BLAS threads spinning after a solve would count in process time.
    """
    loop = locked_loop(params, n, settle_cycles=10)
    began = time.thread_time()
    for _ in range(cycles):
        loop.step()
    return (time.thread_time() - began) / cycles * 1e6
