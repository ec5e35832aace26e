"""Reset from an all-unknown start: every output must be known."""

import json
import os

import cocotb
from cocotb.triggers import Timer

INPUTS = ("ref_clk", "rst_n", "en", "reg_addr", "reg_wdata", "reg_we", "fb", "phase_ok", "det_out")
OUTPUTS = ("reg_rdata", "lock", "ready", "band", "ndiv", "hold", "power_down", "trim_90", "trim_180",
           "trim_270", "duty_0", "duty_90", "duty_180", "duty_270", "det_sel", "duty_sel", "det_short",
           "det_swap", "det_offset", "det_clk", "det_en")


def unknown(dut):
    return {name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable}


async def clock(dut, cycles):
    for _ in range(cycles):
        dut.ref_clk.value = 1
        await Timer(2, unit="ns")
        dut.ref_clk.value = 0
        await Timer(2, unit="ns")


@cocotb.test()
async def reset_from_unknown(dut):
    for name in INPUTS:
        signal = getattr(dut, name)
        signal.value = "x" * len(signal)
    await Timer(1, unit="ns")
    start = unknown(dut)

    # reset with the inputs quiet and no clock yet, then with the clock, then released with en low
    dut.rst_n.value = 0
    for name in INPUTS[1:]:
        if name != "rst_n":
            getattr(dut, name).value = 0
    dut.ref_clk.value = 0
    await Timer(1, unit="ns")
    seen = unknown(dut)
    await clock(dut, 4)
    seen |= unknown(dut)
    dut.rst_n.value = 1
    await clock(dut, 4)
    seen |= unknown(dut)

    dut._log.info("unknown at the all-X start: %s", ", ".join(sorted(start)) or "none")
    dut._log.info("unknown after reset: %s", ", ".join(sorted(seen)) or "none")
    path = os.environ.get("CINCHQUAD_RESULT")
    if path:
        with open(path, "w") as result:
            json.dump({"unknown_outputs": sorted(seen), "unknown_at_start": sorted(start)}, result)
    assert not seen, f"unknown after reset: {', '.join(sorted(seen))}"
