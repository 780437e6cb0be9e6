"""ditra_harness.sv with fb_clk edges at a fixed offset from ref_clk edges: the watchdog's Gray sample."""

import json
import os

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge

from coupling import BATCH_MAX, pack_entry, pack_plan

PERIOD_S = 20e-9


async def gray_samples(dut, samples):
    sync = dut.dut.u_fb_domain.ref_gray_sync
    while True:
        await RisingEdge(dut.fb_clk)
        await ReadOnly()
        samples.append(sync.value.to_unsigned())


@cocotb.test()
async def coincident_edges(dut):
    with open(os.environ["DITRA_COSIM_JOB"]) as handle:
        job = json.load(handle)
    dut.race_seed.value = job["seed"]
    samples = []
    lol = []

    # an fb_clk edge at 0 ps lands on the window's ref_clk edge
    entry = pack_entry([job["offset_s"]], PERIOD_S, (False,) * 4, True, PERIOD_S, 0.0)
    sequence = 0
    windows = 0
    while windows < job["windows"]:
        await dut.wake.value_change
        if windows == 4 * BATCH_MAX:
            dut.bus.value = 1 << 12
        if windows == 8 * BATCH_MAX:
            cocotb.start_soon(gray_samples(dut, samples))
        lol.append(int(dut.lol.value))
        sequence += 1
        dut.plan.value = pack_plan([entry] * BATCH_MAX, sequence)
        windows += BATCH_MAX

    with open(os.environ["DITRA_COSIM_RESULT"], "w") as handle:
        json.dump({"samples": samples, "lol_wakes": sum(lol), "races": int(dut.races.value)},
                  handle)
