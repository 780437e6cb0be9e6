"""The logic in ditra_harness.sv and the sampled loop model, stepped together."""

from dataclasses import dataclass

from model.loop import SampledLoop

ENTRY_BITS = 128
BATCH_MAX = 32
FIELD_LIMIT = 1 << 16
EDGE_SLOTS = 3
MIN_INTERVAL_PS = 12000
FB_HIGH_S = 5e-9
RELEASE_WINDOWS = 3

# status register bits
LOCK, LOL, CAL_FAIL, TRACK_LIMIT, WIN_HI, WIN_LO, WRITE_REFUSED, REF_LOST = (1 << bit for bit in range(8))

ADDRESS = {"ctrl": 0, "ndiv": 1, "band": 2, "bank": 3, "status": 4}


@dataclass(frozen=True)
class Controls:
    """The logic's outputs as the harness packs them."""
    band: int
    bank: int
    bank_ok: bool
    div_p: int
    div_ext: bool
    cp_en: bool
    pfd_rst: bool
    preset: bool
    filt_byp: bool
    icp_trim: int
    pd: bool
    lock: bool
    lol: bool
    reg_rdata: int

    @classmethod
    def unpack(cls, word):
        def bits(low, width):
            return (word >> low) & ((1 << width) - 1)

        if word >> 34:
            raise ValueError(f"control word {word:#x} is wider than 34 bits")
        return cls(band=bits(0, 5), bank=bits(5, 6), bank_ok=bool(bits(11, 1)), div_p=bits(12, 4),
                   div_ext=bool(bits(16, 1)), cp_en=bool(bits(17, 1)), pfd_rst=bool(bits(18, 1)),
                   preset=bool(bits(19, 1)), filt_byp=bool(bits(20, 1)), icp_trim=bits(21, 2),
                   pd=bool(bits(23, 1)), lock=bool(bits(24, 1)), lol=bool(bits(25, 1)),
                   reg_rdata=bits(26, 8))

    @property
    def n(self):
        return 8 + self.div_p if self.div_ext else 16 + self.div_p


def pack_entry(edges_s, spacing_s, flags, reference, interval_s, skew_s):
    """One window of the plan: the ref_clk edge, four flags, the window length and fb_clk edges.

    flags is (ph_in, ph_out, win_hi, win_lo). Each fb_clk edge goes out as a rise and a fall
    time after the window start, skew included, in whole picoseconds.
    """
    if len(edges_s) > EDGE_SLOTS:
        raise ValueError(f"{len(edges_s)} fb_clk edges in one window")
    interval = round(interval_s * 1e12)
    if not MIN_INTERVAL_PS <= interval < FIELD_LIMIT:
        raise ValueError(f"a window of {interval} ps does not fit the plan")
    ph_in, ph_out, win_hi, win_lo = flags
    word = (int(bool(reference)) | int(ph_in) << 1 | int(ph_out) << 2 | int(win_hi) << 3
            | int(win_lo) << 4 | interval << 5)
    if edges_s:
        high = min(spacing_s / 2, FB_HIGH_S)
        if not high > 0:
            raise ValueError("fb_clk edges need a positive spacing")
        for slot, edge in enumerate(edges_s):
            rise = round((edge + skew_s) * 1e12)
            fall = round((edge + skew_s + high) * 1e12)
            if not 0 <= rise < fall < FIELD_LIMIT:
                raise ValueError(f"fb_clk edge at {rise} ps does not fit the plan")
            word |= rise << (21 + 32 * slot) | fall << (37 + 32 * slot) | 1 << (117 + slot)
    return word


def unpack_entry(word):
    """Inverse of pack_entry, in picoseconds, for tests."""
    def bits(low, width):
        return (word >> low) & ((1 << width) - 1)

    slots = [slot for slot in range(EDGE_SLOTS) if bits(117 + slot, 1)]
    return {"reference": bool(bits(0, 1)), "flags": tuple(bool(bits(1 + index, 1)) for index in range(4)),
            "interval_ps": bits(5, 16), "rises_ps": [bits(21 + 32 * slot, 16) for slot in slots],
            "falls_ps": [bits(37 + 32 * slot, 16) for slot in slots]}


def pack_plan(entries, sequence):
    if not 1 <= len(entries) <= BATCH_MAX:
        raise ValueError(f"a plan holds 1 to {BATCH_MAX} windows")
    word = 0
    for slot, entry in enumerate(entries):
        word |= entry << (slot * ENTRY_BITS)
    return word | (len(entries) << (BATCH_MAX * ENTRY_BITS)) | ((sequence & 0xFF) << (BATCH_MAX * ENTRY_BITS + 8))


class LoopCoupling:
    """Closes the logic's loops around SampledLoop, one model step per reference window.

    The model takes the controls read at a wake from the next window on, so it follows the logic
    one window (20 ns) late, which is short against the tracker's 16-cycle filter and 128-cycle
    hold. A wake may be answered with up to `batch` windows, but only while the logic is locked
    with its pump running and the last QUIET_WINDOWS windows were quiet (reference present, ph_in,
    no ph_out, no window flag). The logic can then change no analog control inside the batch,
    since a tracker step needs a window flag for 16 synchronised cycles and a loss needs ph_out
    for 4 cycles or a count off by 2, so batching adds no delay of its own. A batch ends with the
    first window that is not quiet.
    """

    QUIET_WINDOWS = 40

    def __init__(self, dut, params, batch=BATCH_MAX):
        if not 1 <= batch <= BATCH_MAX:
            raise ValueError(f"batch must lie within 1 and {BATCH_MAX}")
        self.dut = dut
        self.params = params
        self.batch = batch
        self.loop = None
        self.controls = None
        self.sequence = 0
        self.bus = 0
        self.written_bus = None
        self.forced = {}
        self.cycle = 0
        self.wakes = 0
        self.quiet_run = 0

        # stimulus
        self.temperature_c = params.temperature_c
        self.reference = True
        self.skew_s = 0.0
        self.shift_s = 0.0
        self.gap_windows = 0

        # before(coupling) may change the stimulus of the next window, after(coupling) reads the
        # model once it has stepped, and on_wake(controls) sees the logic at every wake
        self.before = []
        self.after = []
        self.on_wake = []
        self.bad_bank_wakes = 0

    @property
    def period_s(self):
        return self.params.period_s

    # harness access

    def read_controls(self):
        value = self.dut.controls.value
        if not value.is_resolvable:
            raise RuntimeError(f"logic outputs unknown at window {self.cycle}: {value}")
        self.controls = Controls.unpack(value.to_unsigned())
        return self.controls

    def time_ps(self, name):
        """An event time that the harness keeps (release_time, lock_time, lol_time, ref_time)."""
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            raise RuntimeError(f"harness time {name} is unknown")
        return value.to_unsigned()

    def set_bus(self, rst_n=None, we=None, address=None, data=None):
        bus = self.bus
        if rst_n is not None:
            bus = (bus & ~(1 << 12)) | int(rst_n) << 12
        if we is not None:
            bus = (bus & ~(1 << 11)) | int(we) << 11
        if address is not None:
            bus = (bus & ~(0x7 << 8)) | (address & 0x7) << 8
        if data is not None:
            bus = (bus & ~0xFF) | (data & 0xFF)
        self.bus = bus

    def force_count(self, value):
        """Hold the lock detector's window count at value; None releases it."""
        if value is not None:
            self.dut.forced_count.value = value
        self.dut.force_count.value = int(value is not None)
        self.forced["count"] = value is not None

    @property
    def races(self):
        """Synchroniser bits that the harness has resolved at random so far."""
        return int(self.dut.races.value)

    def stop_reference(self, seconds):
        """Stop ref_clk at the next window, so that its next rise comes seconds after the last one.

        A gap of seconds is the time between the two rises around it. Whole periods of the delay
        become windows without a ref_clk edge and the rest stretches the first of them, so the
        reference keeps its new phase afterwards.
        """
        period_ps = round(self.period_s * 1e12)
        delay_ps = round(seconds * 1e12) - period_ps
        if delay_ps <= 0 or self.gap_windows or self.shift_s:
            raise ValueError(f"a reference gap of {seconds} s cannot start here")
        windows, rest_ps = divmod(delay_ps, period_ps)
        self.gap_windows = windows
        self.shift_s = rest_ps * 1e-12

    def force_ndiv(self, value):
        """Hold N as the sequencer and divider see it; None releases it."""
        if value is not None:
            self.dut.forced_ndiv.value = value
        self.dut.force_ndiv.value = int(value is not None)
        self.forced["ndiv"] = value is not None

    # model

    def new_loop(self, vctrl_v=0.0, phase_s=None, temperature_c=None):
        """A fresh model in the state the logic's reset values give: band 16, bank 24, pump off."""
        if temperature_c is not None:
            self.temperature_c = temperature_c
        loop = SampledLoop(self.params, n=16, band=16, bank=self.params.bank_mid,
                           temperature_c=self.temperature_c, vctrl_v=vctrl_v)
        loop.cp_en, loop.pfd_rst, loop.preset, loop.filt_byp = False, True, True, True
        if phase_s is not None:
            loop.set_state(error_s=phase_s)
        self.loop = loop
        self.quiet_run = 0
        return loop

    def apply(self, controls):
        loop = self.loop
        loop.n = controls.n
        loop.pd = controls.pd
        loop.filt_byp = controls.filt_byp
        loop.band = controls.band
        loop.bank = controls.bank
        loop.cp_en = controls.cp_en
        loop.pfd_rst = controls.pfd_rst
        loop.preset = controls.preset
        loop.icp_trim = controls.icp_trim
        if not controls.bank_ok:
            self.bad_bank_wakes += 1

    def window(self):
        """Step the model over one reference window and return its plan entry."""
        loop = self.loop
        for hook in self.before:
            hook(self)
        loop.temperature_c = self.temperature_c
        length = self.period_s + self.shift_s
        if self.shift_s:
            loop.shift_reference(self.shift_s)
            self.shift_s = 0.0
        reference = self.reference
        if self.gap_windows:
            reference = False
            self.gap_windows -= 1
        loop.step(reference=reference)
        edges = loop.fb_edges
        if len(edges) > 1:
            spacing = edges[1] - edges[0]
        elif edges:
            spacing = loop.n / loop.frequency_hz
        else:
            spacing = 0.0
        flags = (loop.ph_in, loop.ph_out, loop.win_hi, loop.win_lo)
        entry = pack_entry(edges, spacing, flags, reference, length, self.skew_s)
        if reference and flags[0] and not (flags[1] or flags[2] or flags[3]):
            self.quiet_run += 1
        else:
            self.quiet_run = 0
        self.cycle += 1
        for hook in self.after:
            hook(self)
        return entry

    # running

    def steady(self, controls):
        """True when the logic can change no analog control while the loop stays quiet."""
        return (controls.lock and controls.cp_en and not controls.pd and not any(self.forced.values())
                and self.bus == self.written_bus and not self.bus & (1 << 11))

    async def run(self, cycles, until=None, batch=None):
        """Run up to cycles windows; until(controls) ends the run at a wake. Returns windows run."""
        batch = self.batch if batch is None else batch
        done = 0
        while done < cycles:
            await self.dut.wake.value_change
            self.wakes += 1
            controls = self.read_controls()
            self.apply(controls)
            for hook in self.on_wake:
                hook(controls)
            if until is not None and until(controls):
                self._answer([self.window()])
                return done + 1
            limit = min(batch, cycles - done)
            entries = [self.window()]
            if limit > 1 and self.steady(controls):
                while len(entries) < limit and self.quiet_run >= self.QUIET_WINDOWS:
                    entries.append(self.window())
            self._answer(entries)
            done += len(entries)
        return done

    def _answer(self, entries):
        self.sequence = (self.sequence + 1) & 0xFF
        self.dut.plan.value = pack_plan(entries, self.sequence)
        if self.bus != self.written_bus:
            self.dut.bus.value = self.bus
            self.written_bus = self.bus

    async def wait_for(self, condition, cycles, batch=None):
        """Run until condition(controls) holds at a wake, at most cycles windows; True if it held."""
        hit = []

        def check(controls):
            if condition(controls):
                hit.append(True)
                return True
            return False

        await self.run(cycles, until=check, batch=batch)
        return bool(hit)

    # sequences

    async def reset(self, vctrl_v=0.0, phase_s=None, temperature_c=None, cycles=4):
        """Assert rst_n for a few windows on a fresh model, then release it.

        The fresh model starts one window after rst_n falls, because the controls read at the
        wake that asserts it are still those of the old run.
        """
        self.set_bus(rst_n=0, we=0, address=ADDRESS["status"], data=0)
        if self.loop is None:
            self.new_loop(vctrl_v=vctrl_v, temperature_c=temperature_c)
        await self.run(1, batch=1)
        self.new_loop(vctrl_v=vctrl_v, phase_s=phase_s, temperature_c=temperature_c)
        await self.run(cycles, batch=1)
        self.set_bus(rst_n=1)
        await self.run(1, batch=1)

    async def start(self, n, vctrl_v=0.0, phase_s=None, temperature_c=None):
        """Reset, then write N as software would right after reset (16 is the reset value)."""
        await self.reset(vctrl_v=vctrl_v, phase_s=phase_s, temperature_c=temperature_c)
        if n != 16:
            # the reference domain leaves reset two ref_clk edges after rst_n rises
            await self.run(RELEASE_WINDOWS, batch=1)
            await self.write("ndiv", n)

    async def write(self, register, value):
        address = ADDRESS[register] if isinstance(register, str) else register
        self.set_bus(we=1, address=address, data=value)
        await self.run(1, batch=1)
        self.set_bus(we=0)

    async def read(self, register):
        """Register value, read one window after its address is set (the read port is registered)."""
        address = ADDRESS[register] if isinstance(register, str) else register
        self.set_bus(we=0, address=address)
        await self.run(2, batch=1)
        return self.controls.reg_rdata


class TemperatureRamp:
    """before-hook that moves the model's temperature linearly over a count of windows."""

    @classmethod
    def at_rate(cls, start_c, stop_c, rate_c_per_s, period_s):
        return cls(start_c, stop_c, round(abs(stop_c - start_c) / (rate_c_per_s * period_s)))

    def __init__(self, start_c, stop_c, cycles):
        if cycles < 1:
            raise ValueError("a ramp needs at least one window")
        self.start_c = start_c
        self.increment = (stop_c - start_c) / cycles
        self.cycles = cycles
        self.index = 0

    def __call__(self, coupling):
        if self.index < self.cycles:
            self.index += 1
            coupling.temperature_c = self.start_c + self.increment * self.index

    @property
    def done(self):
        return self.index >= self.cycles
