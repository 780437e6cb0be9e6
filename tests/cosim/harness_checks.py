"""Known plans through ditra_harness.sv: where its edges and flags land, and its reset controls."""

import json
import os

import cocotb
from cocotb.triggers import RisingEdge
from cocotb.utils import get_sim_time

from coupling import Controls, pack_entry, pack_plan


async def rises(signal, times):
    while True:
        await RisingEdge(signal)
        times.append(get_sim_time("ps"))


@cocotb.test()
async def edges_and_flags(dut):
    with open(os.environ["DITRA_COSIM_JOB"]) as handle:
        job = json.load(handle)
    moments = {"wake": [], "ref_clk": [], "fb_clk": [], "ph_in": [], "win_lo": []}
    for name in ("ref_clk", "fb_clk", "ph_in", "win_lo"):
        cocotb.start_soon(rises(getattr(dut, name), moments[name]))

    sequence = 0
    controls = []
    for window in job["windows"]:
        await dut.wake.value_change
        moments["wake"].append(get_sim_time("ps"))
        controls.append(Controls.unpack(dut.controls.value.to_unsigned()).__dict__)
        if job.get("stall") and len(moments["wake"]) == job["stall"]:
            continue
        sequence += 1
        entry = pack_entry(window["edges_s"], window["spacing_s"], tuple(window["flags"]),
                           window["reference"], window["interval_s"], window["skew_s"])
        dut.plan.value = pack_plan([entry], sequence)

    # the last window's edges come after its wake, so wait for one more
    await dut.wake.value_change
    moments["wake"].append(get_sim_time("ps"))
    dut.plan.value = pack_plan([pack_entry([], 0.0, (False,) * 4, False, 20e-9, 0.0)], sequence + 1)

    with open(os.environ["DITRA_COSIM_RESULT"], "w") as handle:
        json.dump({"moments": moments, "controls": controls}, handle)
