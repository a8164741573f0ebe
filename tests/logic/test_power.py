# ----------------------------------------------------------------------------
# test_power.py   Lock window of the logic for its power estimate
# ----------------------------------------------------------------------------
import os

import cocotb

from test_logic import calibrate, corner, run_case

MODE   = 1
SKIP   = int(os.environ.get("CQC_POWER_SKIP", "256"))
LENGTH = int(os.environ.get("CQC_POWER_LENGTH", "4096"))


async def lock_window(case, loop, registers, params, mode):
    if not await calibrate(case, loop):
        return
    lost = await loop.until(lambda value: not (value >> 26) & 1, SKIP + LENGTH + 16)
    case.check("holds lock over the dumped window", lost is None, f"lost after {lost} cycles")


@cocotb.test()
async def lock_window_tt_mode1(dut):
    await run_case(dut, "lock_window_tt_mode1", lock_window, corner("tt"), MODE)
