"""Loop runs for the model bench with the logic in the loop: lock time, temperature ramps, bank step."""

import json
import os
import time

import cocotb

from model.oscillator import Oscillator
from model.parameters import load

from coupling import CAL_FAIL, LOL, TRACK_LIMIT, LoopCoupling, TemperatureRamp
from measures import Extremes, interval_us, signed_peak, toward, worst

LOCK_LIMIT = 2500
SETTLE = 1000
STEP_WINDOWS = 1000
RESIDUAL_PHASES = 8


async def lock_time(coupling, n, phases):
    """Reset release to lock from a number of starting phases, each placed on the model at reset.

    The phase is that of the first feedback edge against the reference, index / phases of a
    reference period, so the search's first count starts from a different phase in each run.
    """
    times = []
    bands = []
    misses = []
    for index in range(phases):
        await coupling.start(n, phase_s=coupling.period_s * index / phases)
        if await coupling.wait_for(lambda controls: controls.lock, LOCK_LIMIT):
            times.append(interval_us(coupling.time_ps("release_time"), coupling.time_ps("lock_time")))
        else:
            misses.append(f"N {n}, phase {index}/{phases}: {await start_miss(coupling)}")
            times.append(None)
        bands.append(coupling.controls.band)
    value, index = worst(times)
    return {"n": n, "phases": phases, "lock_time_us": value, "worst_phase": index, "times_us": times,
            "bands": bands, "misses": misses}


async def search_miss(coupling):
    """Why the band search gave no filter state, from the status register."""
    status = await coupling.read("status")
    cause = "cal_fail set" if status & CAL_FAIL else "cal_fail clear"
    return f"no filter state within {LOCK_LIMIT} windows of the reset release, {cause}"


async def locked_start(coupling, n, temperature_c, phase_s):
    await coupling.start(n, temperature_c=temperature_c, phase_s=phase_s)
    if not await coupling.wait_for(lambda controls: controls.lock, LOCK_LIMIT):
        return None
    await coupling.run(SETTLE)
    return coupling.loop.vctrl_v


async def start_miss(coupling):
    """Why a start gave no lock: the search failed, or the loop ran and never locked."""
    if coupling.controls.filt_byp:
        return await search_miss(coupling)
    return f"no lock within {LOCK_LIMIT} windows of the reset release"


def settled_vctrl(oscillator, n, controls, temperature_c):
    """vctrl where the band and bank in force reach N f_ref, or None outside the tuning range."""
    return oscillator.lock_vctrl(controls.band, controls.bank, temperature_c, n * oscillator.params.f_ref_hz)


async def ramp(coupling, n, start_c, stop_c, rate_c_per_s):
    """Lock at start_c from the search residual furthest toward the drift, then ramp to stop_c.

    The residual is the vctrl that the loop holds SETTLE windows after lock, in the band that the
    search picked from that starting phase, with nothing placed by hand. Beside it each start
    keeps the settled vctrl of its band and bank, which it should match once the band step has
    passed.
    """
    params = coupling.params
    oscillator = Oscillator(params)
    vmid = params.vmid_v

    # residual: the band each starting phase gives, and the vctrl it leaves
    phases = [coupling.period_s * (index + 0.5) / RESIDUAL_PHASES for index in range(RESIDUAL_PHASES)]
    residuals = []
    settled = []
    bands = []
    banks = []
    for phase in phases:
        vctrl = await locked_start(coupling, n, start_c, phase)
        if vctrl is None:
            return {"n": n, "start_c": start_c, "stop_c": stop_c, "locked": False,
                    "miss": f"N {n} at {start_c:g} C: no lock before the ramp, {await start_miss(coupling)}"}
        residuals.append(vctrl)
        settled.append(settled_vctrl(oscillator, n, coupling.controls, start_c))
        bands.append(coupling.controls.band)
        banks.append(coupling.controls.bank)
    drift = (oscillator.base_hz(bands[0], params.bank_mid, stop_c)
             - oscillator.base_hz(bands[0], params.bank_mid, start_c))
    direction = -1 if drift > 0 else 1
    chosen = toward(residuals, vmid, direction)
    await locked_start(coupling, n, start_c, phases[chosen])

    # ramp
    temperature = TemperatureRamp.at_rate(start_c, stop_c, rate_c_per_s, coupling.period_s)
    windows = temperature.cycles
    vctrl = Extremes()
    codes = Extremes()
    coupling.before.append(temperature)
    coupling.after.append(lambda coupling: vctrl.add(coupling.loop.vctrl_v))
    coupling.on_wake.append(lambda controls: codes.add(controls.bank))
    flags = 0
    began = coupling.cycle
    while not temperature.done:
        await coupling.run(windows - temperature.index, until=lambda controls: controls.lol)
        if coupling.controls.lol:
            flags += 1
            await coupling.write("status", LOL)
    ran = coupling.cycle - began
    coupling.before.clear()
    coupling.after.clear()
    coupling.on_wake.clear()
    status = await coupling.read("status")
    low, high = vctrl.result()
    return {"n": n, "start_c": start_c, "stop_c": stop_c, "locked": True, "windows": ran,
            "lol_flags": flags, "vctrl_min_v": low, "vctrl_max_v": high,
            "start_band": bands[chosen], "start_bank": banks[chosen], "start_vctrl_v": residuals[chosen],
            "start_settled_v": settled[chosen], "residuals_v": residuals, "settled_v": settled, "bands": bands,
            "banks": banks, "bank_min": codes.low, "bank_max": codes.high,
            "track_limit": bool(status & TRACK_LIMIT)}


async def bank_step(coupling, n, units):
    """Peak PFD error after the bank code moves by units through the override register."""
    if await locked_start(coupling, n, coupling.params.temperature_c, None) is None:
        return {"n": n, "units": units, "locked": False,
                "miss": f"N {n}: no lock before the bank step, {await start_miss(coupling)}"}
    offset = coupling.loop.error_s
    code = coupling.controls.bank
    await coupling.write("bank", code + units)
    await coupling.write("ctrl", 0x37)
    errors = []
    coupling.after.append(lambda coupling: errors.append(coupling.loop.error_s))
    await coupling.run(STEP_WINDOWS)
    coupling.after.clear()
    stepped = coupling.controls.bank
    if stepped != code + units:
        raise RuntimeError(f"bank code {stepped} after a step from {code} by {units}")
    status = await coupling.read("status")
    return {"n": n, "units": units, "locked": True, "from_code": code,
            "peak_ns": 1e9 * signed_peak(errors, offset), "lol": bool(status & LOL)}


RUNS = {"lock": lock_time, "ramp": ramp, "bank_step": bank_step}


@cocotb.test()
async def loop_runs(dut):
    with open(os.environ["DITRA_COSIM_JOB"]) as handle:
        job = json.load(handle)
    params = load(job["parameters"])
    coupling = LoopCoupling(dut, params)
    results = []
    for run in job["runs"]:
        settings = dict(run)
        kind = settings.pop("kind")
        began = time.process_time()
        windows = coupling.cycle
        result = await RUNS[kind](coupling, **settings)
        result.update(kind=kind, cpu_s=round(time.process_time() - began, 2),
                      windows_total=coupling.cycle - windows)
        results.append(result)
        print(f"{kind} {settings}: {result['cpu_s']} s", flush=True)
    with open(os.environ["DITRA_COSIM_RESULT"], "w") as handle:
        json.dump({"runs": results}, handle, indent=1)
