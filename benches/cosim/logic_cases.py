"""Self-checking cases of the logic, closed around the loop model."""

import json
import math
import os
import time

import cocotb

from model.oscillator import Oscillator
from model.parameters import load, nominal_parameters

from coupling import (CAL_FAIL, LOCK, LOL, REF_LOST, TRACK_LIMIT, WIN_HI, WRITE_REFUSED,
                      LoopCoupling, TemperatureRamp)
from measures import Extremes, interval_us

LOCK_LIMIT = 2500
HOLD = 600
# Heating here runs at 250 C/ms, 25 times the ramp rows' rate, to keep the bench short. The
# tracker still sees over a thousand cycles between steps.
HEAT_WINDOWS = 33000
COLD_C = -40.0
HOT_C = 125.0
ACCEPT = 2 / 64
PHASES = 8
FLAG_WAKES = 8


class Bench:
    """One coupling shared by every case, and the record of each case's checks."""

    def __init__(self, dut, params):
        self.params = params
        self.coupling = LoopCoupling(dut, params)
        self.results = []
        self.checks = None
        self.notes = None

    def check(self, ok, text):
        self.checks.append((text, bool(ok)))
        return bool(ok)

    def note(self, text):
        """A line of the case's figures, printed by the bench under the case."""
        self.notes.append(text)
        print(f"  {text}", flush=True)

    def use(self, params):
        self.coupling.params = params
        self.coupling.temperature_c = params.temperature_c

    # views of the loop

    def target_error(self, band, n):
        """Frequency error of a band at vmid, bank at mid-code, against N f_ref."""
        coupling = self.coupling
        oscillator = Oscillator(coupling.params)
        frequency = oscillator.base_hz(band, coupling.params.bank_mid, coupling.temperature_c)
        return frequency / (n * coupling.params.f_ref_hz) - 1

    async def status(self):
        return await self.coupling.read("status")

    async def lock(self, limit=LOCK_LIMIT):
        """Wait for lock; the time from reset release in microseconds, or None."""
        coupling = self.coupling
        if not await coupling.wait_for(lambda controls: controls.lock, limit):
            return None
        return interval_us(coupling.time_ps("release_time"), coupling.time_ps("lock_time"))

    async def locked_at(self, n, temperature_c=None, **start):
        coupling = self.coupling
        await coupling.start(n, temperature_c=temperature_c, **start)
        lock_us = await self.lock()
        self.check(lock_us is not None, f"locks at N {n} within {LOCK_LIMIT} cycles")
        return lock_us

    def watch(self, predicate):
        """Count the wakes at which predicate(controls) holds, from now on."""
        counter = {"count": 0}

        def hook(controls):
            counter["count"] += bool(predicate(controls))

        self.coupling.on_wake.append(hook)
        return counter

    def clear_hooks(self):
        coupling = self.coupling
        coupling.before.clear()
        coupling.after.clear()
        coupling.on_wake.clear()


def band_scaled(params, factor):
    return params.replace(band_f_hz=[[value * factor for value in row] for row in params.band_f_hz])


def band_at(params, band):
    return Oscillator(params).base_hz(band, params.bank_mid, params.temperature_c)


def bank_steps(bench):
    """Record each change of the bank code at the wakes."""
    steps = []
    last = {"code": None}

    def hook(controls):
        if last["code"] is not None and controls.bank != last["code"]:
            steps.append(controls.bank - last["code"])
        last["code"] = controls.bank

    bench.coupling.on_wake.append(hook)
    return steps


def vctrl_extremes(bench):
    extremes = Extremes()
    bench.coupling.after.append(lambda coupling: extremes.add(coupling.loop.vctrl_v))
    return extremes


async def heat(bench, start_c, stop_c, windows):
    coupling = bench.coupling
    ramp = TemperatureRamp(start_c, stop_c, windows)
    coupling.before.append(ramp)
    await coupling.run(windows)
    coupling.before.remove(ramp)


# start-up and band search

async def cold_start(bench, n):
    lock_us = await bench.locked_at(n)
    coupling = bench.coupling
    controls = coupling.controls
    error = bench.target_error(controls.band, n)
    bench.note(f"N {n}: band {controls.band} ({100 * error:+.2f}% at vmid), lock {lock_us and round(lock_us, 2)} us")
    bench.check(abs(error) <= ACCEPT, "band within 3.1% of N f_ref at vmid")
    bench.check(lock_us is not None and lock_us <= 20.0, "lock within 20 us of reset release")
    await coupling.run(HOLD)
    loop = coupling.loop
    bench.check(coupling.controls.lock and not coupling.controls.lol, "lock held, no lol")
    bench.check(abs(loop.frequency_hz / (n * coupling.params.f_ref_hz) - 1) < 1e-3,
                "oscillator at N f_ref")
    bench.check(coupling.params.vwl_v < loop.vctrl_v < coupling.params.vwh_v, "vctrl inside the window")
    status = await bench.status()
    bench.check(not status & (CAL_FAIL | LOL), "status shows no cal_fail and no lol")


async def cold_start_n13(bench):
    await cold_start(bench, 13)


async def cold_start_n20(bench):
    await cold_start(bench, 20)


def searches(bench):
    """Count the band searches begun from now on (the sequencer leaving SETTLE for BAND_WAIT)."""
    coupling = bench.coupling
    counter = {"count": 0, "state": None}

    def hook(controls):
        state = sequencer(coupling)[0]
        counter["count"] += counter["state"] == "SETTLE" and state == "BAND_WAIT"
        counter["state"] = state

    coupling.on_wake.append(hook)
    return counter


async def refused_band(bench, params, n, band):
    bench.use(params)
    coupling = bench.coupling
    await coupling.start(n)
    locks = bench.watch(lambda controls: controls.lock or controls.cp_en)
    begun = searches(bench)
    await coupling.run(1500)
    status = await bench.status()
    error = bench.target_error(band, n)
    bench.note(f"band {band} is {100 * error:+.2f}% from N f_ref at vmid, band picked {coupling.controls.band}, "
               f"{begun['count']} searches")
    bench.check(status & CAL_FAIL, "cal_fail set")
    bench.check(locks["count"] == 0, "no lock and the pump never started")
    bench.check(coupling.controls.band == band, f"search ended at band {band}")
    bench.check(begun["count"] == 2, "the search ran once more before cal_fail (auto_relock)")


async def below_band_0(bench):
    params = bench.params
    await refused_band(bench, band_scaled(params, 1.08 * 13 * params.f_ref_hz / band_at(params, 0)), 13, 0)


async def above_band_31(bench):
    params = bench.params
    await refused_band(bench, band_scaled(params, 0.92 * 20 * params.f_ref_hz / band_at(params, 31)), 20, 31)


async def between_bands(bench, nearer):
    """N = 13 placed a quarter of the band spacing from the band named nearer (0 or 1).

    Each count can read one edge high or low, so the pick is tried from PHASES starting phases of
    the oscillator.
    """
    params = bench.params
    ratio = band_at(params, 1) / band_at(params, 0)
    position = 0.25 if nearer == 0 else 0.75
    bench.use(band_scaled(params, 13 * params.f_ref_hz / ratio**position / band_at(params, 0)))
    coupling = bench.coupling
    picks = []
    for index in range(PHASES):
        await coupling.start(13, phase_s=coupling.period_s * (index + 0.5) / PHASES)
        lock_us = await bench.lock()
        status = await bench.status()
        picks.append(coupling.controls.band)
        bench.check(lock_us is not None and not status & CAL_FAIL,
                    f"locked with no cal_fail from phase {index}")
    bench.note(f"band 0 at {100 * bench.target_error(0, 13):+.2f}%, band 1 at "
               f"{100 * bench.target_error(1, 13):+.2f}%, bands picked {picks}")
    missed = [index for index, band in enumerate(picks) if band != nearer]
    bench.check(not missed, f"band {nearer} picked from every phase (not from phases {missed})")


async def between_bands_nearer_0(bench):
    await between_bands(bench, 0)


async def between_bands_nearer_1(bench):
    await between_bands(bench, 1)


async def end_band_short(bench, short, accepted):
    params = bench.params
    bench.use(band_scaled(params, (1 - short) * 20 * params.f_ref_hz / band_at(params, 31)))
    coupling = bench.coupling
    await coupling.start(20)
    begun = searches(bench)
    lock_us = await bench.lock(limit=1500)
    status = await bench.status()
    bench.note(f"band 31 at {100 * bench.target_error(31, 20):+.2f}%, band {coupling.controls.band}, "
               f"lock {lock_us and round(lock_us, 2)} us, {begun['count']} searches")
    bench.check(coupling.controls.band == 31, "search ended at band 31")
    if accepted:
        bench.check(lock_us is not None, "locked")
        bench.check(not status & CAL_FAIL, "no cal_fail")
        bench.check(begun["count"] == 1, "one search")
        return
    bench.check(lock_us is None, "no lock")
    bench.check(status & CAL_FAIL, "cal_fail set")
    bench.check(begun["count"] == 2, "the search ran once more before cal_fail (auto_relock)")

    # without auto_relock the first refusal stands
    await coupling.write("ctrl", 0x25)
    await coupling.write("ndiv", 20)
    begun["count"] = 0
    lock_us = await bench.lock(limit=800)
    status = await bench.status()
    bench.note(f"without auto_relock: lock {lock_us and round(lock_us, 2)} us, {begun['count']} searches")
    bench.check(lock_us is None and status & CAL_FAIL, "no lock and cal_fail set without auto_relock")
    bench.check(begun["count"] == 1, "one search without auto_relock")


async def end_band_2pct_short(bench):
    await end_band_short(bench, 0.02, True)


async def end_band_6pct_short(bench):
    await end_band_short(bench, 0.06, False)


# reference gaps in the search

# the sequencer's state codes, in the order ditra_sequencer.sv declares them
STATES = ("IDLE", "SETTLE", "BAND_WAIT", "BAND_COUNT", "PICK", "EXTEND", "LAST_BAND", "FILTER", "RUN",
          "FAILED", "STOPPED")
SHORT_GAPS_S = (40e-9, 100e-9, 140e-9)
LONG_GAP_S = 1e-6
# Band 8 at N = 13 and band 22 at N = 20 made to count 63, so the band below counts 61 and the
# one above 65, and the search ends on the near-target band and the one above it.
NEAR_TARGET = {13: 8, 20: 22}


def sequencer(coupling):
    """State name, timer, band under trial and tie-break flag of the logic's sequencer."""
    logic = coupling.dut.dut.u_sequencer
    values = [getattr(logic, name).value for name in ("state", "timer", "band_search", "tie_break")]
    if not all(value.is_resolvable for value in values):
        raise RuntimeError(f"sequencer state unknown: {values}")
    state, timer, band, tie_break = (value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)
                                     for value in values)
    return STATES[state], timer, band, bool(tie_break)


def near_target(params, n):
    band = NEAR_TARGET[n]
    return band_scaled(params, 63 / 64 * n * params.f_ref_hz / band_at(params, band))


async def gap_run(bench, n, seconds, place, label):
    """Start at N, stop the reference for seconds at the first wake where place(...) holds.

    place gets the sequencer's state, timer, band under trial and tie-break flag. The run must
    lock with a band within the accepted error and no cal_fail.
    """
    coupling = bench.coupling
    placed = []
    # refused windows, where the logic counts them (the logic before refusal has no such count)
    logic = coupling.dut.dut.u_sequencer
    counter = getattr(logic, "refusals", None)
    refused = {"count": 0, "last": None}

    def hook(controls):
        if not placed and place(*sequencer(coupling)):
            placed.append(sequencer(coupling))
            coupling.stop_reference(seconds)
        if counter is not None and counter.value.is_resolvable:
            value = counter.value.to_unsigned()
            if refused["last"] is not None:
                refused["count"] += max(value - refused["last"], 0)
            refused["last"] = value

    coupling.on_wake.append(hook)
    await coupling.start(n)
    lock_us = await bench.lock(limit=LOCK_LIMIT + 1000)
    coupling.on_wake.remove(hook)
    status = await bench.status()
    band = coupling.controls.band
    error = bench.target_error(band, n)
    bench.note(f"N {n}, {1e9 * seconds:.0f} ns gap {label} at {placed[0][:2] if placed else 'never'}: "
               f"band {band} ({100 * error:+.2f}%), lock {lock_us and round(lock_us, 2)} us, "
               f"lol {bool(status & LOL)}, windows refused {refused['count'] if counter is not None else 'not counted'}")
    bench.check(placed, f"{1e9 * seconds:.0f} ns gap placed {label} at N {n}")
    bench.check(lock_us is not None and not status & CAL_FAIL,
                f"locks with no cal_fail after a {1e9 * seconds:.0f} ns gap {label} at N {n}")
    bench.check(abs(error) <= ACCEPT, f"band within 3.1% after a {1e9 * seconds:.0f} ns gap {label} at N {n}")
    if seconds >= LONG_GAP_S:
        bench.check(status & LOL and status & REF_LOST,
                    f"lol and ref_lost after a {1e9 * seconds:.0f} ns gap {label} at N {n}")
    await coupling.write("status", LOL | REF_LOST)


def in_count(band, tie_break=False):
    """Mid-way through a count of band (in a tie-break, its 128-cycle count)."""
    middle = 60 if tie_break else 30
    return lambda state, timer, trial, tie: (state == "BAND_COUNT" and trial == band and tie == tie_break
                                             and timer == middle)


async def gaps_in_candidates(bench, n):
    """Short gaps inside the counts of the two final candidates, the near-target band and the one
    above it, and inside the near-target band's 128-cycle count when the two tie."""
    band = NEAR_TARGET[n]
    bench.use(near_target(bench.params, n))
    for seconds in SHORT_GAPS_S:
        for candidate in (band, band + 1):
            await gap_run(bench, n, seconds, in_count(candidate), f"in band {candidate}'s count")
        await gap_run(bench, n, seconds, in_count(band, tie_break=True),
                      f"in band {band}'s tie-break count")


async def gaps_in_candidates_n13(bench):
    await gaps_in_candidates(bench, 13)


async def gaps_in_candidates_n20(bench):
    await gaps_in_candidates(bench, 20)


async def long_gaps_in_search(bench, n):
    """A 1 us gap in the long settle, the first trial, the tie-break, LAST_BAND and FILTER."""
    bench.use(near_target(bench.params, n))
    places = [
        ("in the settle", lambda state, timer, trial, tie: state == "SETTLE" and timer == 60),
        ("in the first trial", in_count(16)),
        ("in the tie-break extension", lambda state, timer, trial, tie: state == "EXTEND" and timer == 30),
        ("in LAST_BAND", lambda state, timer, trial, tie: state == "LAST_BAND" and timer == 1),
        ("in FILTER", lambda state, timer, trial, tie: state == "FILTER" and timer == 8),
    ]
    for label, place in places:
        await gap_run(bench, n, LONG_GAP_S, place, label)


async def long_gaps_in_search_n13(bench):
    await long_gaps_in_search(bench, 13)


async def long_gaps_in_search_n20(bench):
    await long_gaps_in_search(bench, 20)


async def long_gap_without_relock(bench):
    """With auto_relock clear, a 1 us gap in the search stops the sequence until N is written."""
    bench.use(near_target(bench.params, 20))
    coupling = bench.coupling
    placed = []

    def hook(controls):
        if not placed and in_count(16)(*sequencer(coupling)):
            placed.append(True)
            coupling.stop_reference(LONG_GAP_S)

    await coupling.start(20)
    await coupling.write("ctrl", 0x25)
    coupling.on_wake.append(hook)
    starts = bench.watch(lambda controls: controls.lock or controls.cp_en)
    await coupling.run(1500)
    coupling.on_wake.remove(hook)
    status = await bench.status()
    state = sequencer(coupling)[0]
    bench.note(f"gap placed {bool(placed)}, state {state}, status {status:#04x}")
    bench.check(placed, "1000 ns gap placed in the first trial")
    bench.check(status & LOL and status & REF_LOST and not status & CAL_FAIL, "lol and ref_lost, no cal_fail")
    bench.check(starts["count"] == 0 and state == "STOPPED", "the sequence stops and the pump never starts")
    await coupling.write("ndiv", 20)
    lock_us = await bench.lock()
    bench.check(lock_us is not None, "an ndiv write restarts it and it locks")


# divider ratio

async def ndiv_out_of_range(bench):
    coupling = bench.coupling
    await bench.locked_at(16)
    await coupling.run(HOLD)
    for value in (12, 21):
        await coupling.write("status", WRITE_REFUSED)
        await coupling.write("ndiv", value)
        status = await bench.status()
        bench.check(status & WRITE_REFUSED, f"ndiv write of {value} flagged")
        bench.check(await coupling.read("ndiv") == 16, f"ndiv write of {value} refused")
    await coupling.run(HOLD)
    bench.check(coupling.controls.lock and coupling.controls.n == 16, "no restart, still locked at N 16")
    bench.check(not (await bench.status()) & LOL, "no lol")


async def ndiv_forced_12(bench):
    coupling = bench.coupling
    coupling.force_ndiv(12)
    await coupling.start(16)
    starts = bench.watch(lambda controls: controls.lock or controls.cp_en)
    await coupling.run(600)
    status = await bench.status()
    coupling.force_ndiv(None)
    bench.check(coupling.controls.n == 12, "divider code follows the forced N of 12")
    bench.check(status & CAL_FAIL, "cal_fail set")
    bench.check(starts["count"] == 0, "pump never started, no lock")


async def ndiv_write_in_search(bench):
    coupling = bench.coupling
    await coupling.start(20)
    await coupling.run(150)
    controls = coupling.controls
    bench.check(controls.filt_byp and not controls.cp_en, "still searching when N is written")
    await coupling.write("ndiv", 13)
    lock_us = await bench.lock()
    bench.check(lock_us is not None and coupling.controls.n == 13, "locks at the new N of 13")
    error = bench.target_error(coupling.controls.band, 13)
    bench.check(abs(error) <= ACCEPT, "band chosen for N 13")
    await coupling.run(HOLD)
    bench.check(abs(coupling.loop.frequency_hz / (13 * coupling.params.f_ref_hz) - 1) < 1e-3,
                "oscillator at 13 f_ref")


async def ndiv_write_in_lock(bench):
    coupling = bench.coupling
    await bench.locked_at(13)
    await coupling.run(HOLD)
    await coupling.write("ndiv", 20)
    restarted = await coupling.wait_for(lambda controls: not controls.lock and not controls.cp_en, 8)
    bench.check(restarted, "the write restarts the sequence")
    relocked = await coupling.wait_for(lambda controls: controls.lock, LOCK_LIMIT)
    bench.check(relocked and coupling.controls.n == 20, "locks again at N 20")
    await coupling.run(HOLD)
    bench.check(abs(coupling.loop.frequency_hz / (20 * coupling.params.f_ref_hz) - 1) < 1e-3,
                "oscillator at 20 f_ref")
    bench.check(not (await bench.status()) & (LOL | CAL_FAIL), "no lol and no cal_fail")


# temperature and the drift tracker

async def heat_relock_cold_heat(bench):
    """A drift of 16% takes about 18 units of 0.9%, so two heats without recentring would overrun."""
    bench.use(nominal_parameters(drift=-0.16, unit_step=0.009))
    coupling = bench.coupling
    await bench.locked_at(20, temperature_c=COLD_C)
    losses = bench.watch(lambda controls: controls.lol)
    await heat(bench, COLD_C, HOT_C, HEAT_WINDOWS)
    first = coupling.controls.bank
    await coupling.write("ctrl", 0x26)
    await coupling.run(50)
    coupling.temperature_c = COLD_C
    await coupling.run(50)
    await coupling.write("ctrl", 0x27)
    await coupling.run(40)
    recentred = coupling.controls.bank
    relocked = await coupling.wait_for(lambda controls: controls.lock, LOCK_LIMIT)
    await heat(bench, COLD_C, HOT_C, HEAT_WINDOWS)
    second = coupling.controls.bank
    status = await bench.status()
    bench.note(f"bank after the first heat {first}, at the relock {recentred}, after the second {second}")
    bench.check(first < coupling.params.bank_mid, "the first heat steps the bank")
    bench.check(recentred == coupling.params.bank_mid, "bank back at mid-code for the cold relock")
    bench.check(relocked, "relocks cold")
    bench.check(not status & TRACK_LIMIT, "no track_limit")
    bench.check(losses["count"] == 0 and coupling.controls.lock, "no lol through both heats, still locked")


def window_steps(bench):
    """Each bank step with the window flag that the tracker saw before it.

    The flag is read from the logic's synchronised win_hi and win_lo at the FLAG_WAKES wakes
    before the step; a step after anything but one flag held at all of them is recorded as
    unexplained, and one made out of lock (the recentring of a relock) as unlocked. A held flag
    keeps the coupling answering one window a wake.
    """
    logic = bench.coupling.dut.dut
    steps = []
    recent = []
    last = {"code": None, "lock": False}

    def hook(controls):
        if last["code"] is not None and controls.bank != last["code"]:
            held = set(recent[-FLAG_WAKES:])
            flag = held.pop() if len(held) == 1 and len(recent) >= FLAG_WAKES else "unexplained"
            steps.append((controls.bank - last["code"], flag if last["lock"] else "unlocked"))
        last["code"], last["lock"] = controls.bank, controls.lock
        high, low = int(logic.win_hi_sync.value), int(logic.win_lo_sync.value)
        recent.append("win_hi" if high and not low else "win_lo" if low and not high else "none")
        del recent[:-FLAG_WAKES]

    bench.coupling.on_wake.append(hook)
    return steps


TOWARD = {"win_hi": -1, "win_lo": 1}


async def tracker_by_window(bench, drift):
    """Heat and cool at N = 13; every step must go toward the window from the flag held."""
    bench.use(nominal_parameters(drift=drift))
    coupling = bench.coupling
    await bench.locked_at(13, temperature_c=COLD_C)
    await coupling.run(HOLD)
    losses = bench.watch(lambda controls: controls.lol)
    steps = window_steps(bench)
    extremes = vctrl_extremes(bench)
    await heat(bench, COLD_C, HOT_C, HEAT_WINDOWS)
    heating = list(steps)
    steps.clear()
    await heat(bench, HOT_C, COLD_C, HEAT_WINDOWS)
    cooling = list(steps)
    low, high = extremes.result()
    params = coupling.params
    bench.note(f"drift {100 * drift:+.1f}%: steps heating {heating}, cooling {cooling}, "
               f"vctrl {low:.3f} to {high:.3f} V")
    wrong = [(step, flag) for step, flag in heating + cooling if TOWARD.get(flag) != step]
    bench.check(len(heating) >= 2 and len(cooling) >= 2, "the bank steps while heating and while cooling")
    bench.check(not wrong, f"every step is one unit toward the window from the flag held (not {wrong})")
    bench.check({step for step, _ in heating} != {step for step, _ in cooling},
                "heating and cooling step opposite ways")
    bench.check(params.vwl_v - 0.1 < low and high < params.vwh_v + 0.1,
                "vctrl kept within 0.1 V of the window")
    bench.check(losses["count"] == 0, "no lol")


async def tracker_drift_up(bench):
    await tracker_by_window(bench, 0.1)


async def tracker_drift_down(bench):
    await tracker_by_window(bench, -0.08)


async def bank_at_end(bench):
    """Units of 0.2% cover 4.8% against an 8.4% drift, so the code runs down to 0."""
    bench.use(nominal_parameters(unit_step=0.002))
    coupling = bench.coupling
    await bench.locked_at(20, temperature_c=COLD_C)
    steps = bank_steps(bench)
    ramp = TemperatureRamp(COLD_C, HOT_C, HEAT_WINDOWS)
    coupling.before.append(ramp)
    reached = await coupling.wait_for(lambda controls: controls.bank == 0, HEAT_WINDOWS)
    status = 0
    while reached and not ramp.done and not status & TRACK_LIMIT:
        await coupling.run(200)
        status = await bench.status()
    held = coupling.controls.bank
    bench.note(f"code 0 reached {reached}, then {held}, status {status:#04x}, steps {len(steps)}")
    bench.check(reached, "code runs down to 0")
    bench.check(status & WIN_HI, "win_hi still asserted at code 0")
    bench.check(status & TRACK_LIMIT, "track_limit set")
    bench.check(held == 0 and all(step == -1 for step in steps) and coupling.bad_bank_wakes == 0,
                "code held at 0, never wrapped")


# lost reference, phase offset, enable

async def reference_stop(bench):
    coupling = bench.coupling
    await bench.locked_at(20)
    await coupling.run(HOLD)
    coupling.reference = False
    await coupling.run(50)
    coupling.reference = True
    last_ref = coupling.time_ps("ref_time")
    lol_at = coupling.time_ps("lol_time")
    seen = lol_at > last_ref
    delay_us = interval_us(last_ref, lol_at) if seen else None
    bench.note(f"lol {None if delay_us is None else round(1e3 * delay_us, 1)} ns after the last ref_clk rise")
    bench.check(seen and delay_us <= 0.2, "lol within 0.2 us of the last ref_clk rise")
    bench.check(not coupling.controls.cp_en and not coupling.controls.lock, "pump stopped, lock clear")
    relocked = await coupling.wait_for(lambda controls: controls.lock, LOCK_LIMIT)
    bench.check(relocked, "relocks once the reference returns (auto_relock)")
    status = await bench.status()
    bench.check(status & LOL and status & REF_LOST, "lol and ref_lost held in status")


async def moving_phase_offset(bench):
    """The logic's fb_clk slides through one whole reference period against ref_clk."""
    coupling = bench.coupling
    await bench.locked_at(20)
    await coupling.run(HOLD)
    windows = 10000
    unlocked = bench.watch(lambda controls: not controls.lock or controls.lol)

    def slide(coupling):
        coupling.skew_s = min(coupling.skew_s + coupling.period_s / windows, coupling.period_s)

    coupling.before.append(slide)
    races = coupling.races
    await coupling.run(windows)
    races = coupling.races - races
    coupling.before.remove(slide)
    status = await bench.status()
    coupling.skew_s = 0.0
    bench.note(f"{races} synchroniser bits resolved at random over {windows} windows")
    bench.check(races > 0, "edges met at a first synchroniser flop within 100 ps")
    bench.check(unlocked["count"] == 0, "lock held at every wake")
    bench.check(not status & (LOL | REF_LOST), "no lol, no ref_lost")


async def enable_toggle(bench):
    coupling = bench.coupling
    await bench.locked_at(20)
    await coupling.run(HOLD)
    await coupling.write("ctrl", 0x26)
    await coupling.run(200)
    controls = coupling.controls
    bench.check(controls.pd and not controls.lock and not controls.cp_en, "powered down, loop held")
    status_off = await bench.status()
    await coupling.write("ctrl", 0x27)
    relocked = await coupling.wait_for(lambda controls: controls.lock, LOCK_LIMIT)
    status = await bench.status()
    bench.check(not status_off & (LOL | CAL_FAIL), "no lol and no cal_fail while disabled")
    bench.check(relocked, "locks after enable rises")
    bench.check(not status & (LOL | CAL_FAIL), "no lol and no cal_fail after")


# forced counts

async def forced_count_one(bench):
    coupling = bench.coupling
    coupling.force_count(31)
    lock_us = await bench.locked_at(20)
    bench.check(lock_us is not None, "lock declared with every window reading 31")
    for value in (33, 31):
        coupling.force_count(value)
        await coupling.run(320)
        bench.check(coupling.controls.lock and not coupling.controls.lol, f"lock held over windows of {value}")
    coupling.force_count(None)


async def forced_count_two(bench):
    coupling = bench.coupling
    await bench.locked_at(20)
    await coupling.run(HOLD)
    for value in (34, 30):
        coupling.force_count(value)
        await coupling.run(40)
        lost = coupling.controls.lol and not coupling.controls.lock
        coupling.force_count(None)
        bench.check(lost, f"a window of {value} raises lol and clears lock")
        await coupling.write("status", LOL)
        relocked = await coupling.wait_for(lambda controls: controls.lock, LOCK_LIMIT)
        bench.check(relocked and not coupling.controls.lol, "lol cleared and locked again")


# registers

REGISTERS = ("ctrl", "ndiv", "band", "bank")


async def bad_register_writes(bench):
    coupling = bench.coupling
    await bench.locked_at(20)
    await coupling.run(HOLD)
    before = {name: await coupling.read(name) for name in REGISTERS}
    analog = coupling.controls
    for register, value in (("bank", 49), ("bank", 63), ("ndiv", 12), ("ndiv", 21), ("band", 32),
                            (5, 0x27), (6, 0xFF), (7, 0x01)):
        name = register if isinstance(register, str) else f"address {register}"
        await coupling.write("status", WRITE_REFUSED)
        await coupling.write(register, value)
        status = await bench.status()
        after = {item: await coupling.read(item) for item in REGISTERS}
        bench.check(status & WRITE_REFUSED, f"write of {value} to {name} flagged")
        bench.check(after == before, f"write of {value} to {name} changes no register")
        bench.check(status & LOCK and not status & LOL, f"still locked after the write to {name}")
    await coupling.write("status", WRITE_REFUSED)
    status = await bench.status()
    bench.check(not status & WRITE_REFUSED, "write_refused cleared by writing 1")
    controls = coupling.controls
    bench.check((controls.band, controls.bank, controls.n, controls.cp_en, controls.icp_trim)
                == (analog.band, analog.bank, analog.n, analog.cp_en, analog.icp_trim),
                "analog controls unchanged")


CASES = [cold_start_n13, cold_start_n20, below_band_0, above_band_31, between_bands_nearer_0,
         between_bands_nearer_1, end_band_2pct_short, end_band_6pct_short, ndiv_out_of_range,
         gaps_in_candidates_n13, gaps_in_candidates_n20, long_gaps_in_search_n13, long_gaps_in_search_n20,
         long_gap_without_relock,
         ndiv_forced_12, ndiv_write_in_search, ndiv_write_in_lock, heat_relock_cold_heat,
         tracker_drift_up, tracker_drift_down, bank_at_end, reference_stop, moving_phase_offset, enable_toggle,
         forced_count_one, forced_count_two, bad_register_writes]


@cocotb.test()
async def logic_bench(dut):
    with open(os.environ["DITRA_COSIM_JOB"]) as handle:
        job = json.load(handle)
    params = load(job["parameters"]) if job.get("parameters") else nominal_parameters()
    bench = Bench(dut, params)
    chosen = job.get("cases") or [case.__name__ for case in CASES]
    known = {case.__name__: case for case in CASES}
    unknown = [name for name in chosen if name not in known]
    if unknown:
        raise ValueError(f"unknown cases {unknown}")

    for name in chosen:
        print(f"case {name}", flush=True)
        bench.use(params)
        bench.checks = []
        bench.notes = []
        coupling = bench.coupling
        coupling.reference, coupling.skew_s = True, 0.0
        coupling.bad_bank_wakes = 0
        began = time.process_time()
        windows = coupling.cycle
        await known[name](bench)
        bench.clear_hooks()
        coupling.force_count(None)
        coupling.force_ndiv(None)
        if coupling.bad_bank_wakes:
            bench.check(False, "bank word is a thermometer code")
        bench.results.append({"name": name, "checks": bench.checks, "notes": bench.notes,
                              "passed": bool(bench.checks) and all(ok for _, ok in bench.checks),
                              "windows": coupling.cycle - windows,
                              "cpu_s": round(time.process_time() - began, 2)})

    with open(os.environ["DITRA_COSIM_RESULT"], "w") as handle:
        json.dump({"cases": bench.results, "windows": bench.coupling.cycle,
                   "wakes": bench.coupling.wakes}, handle, indent=1)
    if not math.isfinite(bench.coupling.loop.vctrl_v):
        raise RuntimeError("the model left a non-finite vctrl")
