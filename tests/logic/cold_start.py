"""Cold start of rq_ctrl against the loop model"""

import json
import os

import cocotb

from cases import cold_loop
from harness import Cosim, load_params

# A slow lock is a figure for the model bench, not a failure: the limit leaves room for it.
LIMIT_CYCLES = 6000


@cocotb.test()
async def cold_start(dut):
    """From reset to locked with the phase error settled, at the parameters' own reference."""
    params = load_params()
    cosim = Cosim(dut, params, cold_loop(params))
    locked, settled = await cosim.cold_start(LIMIT_CYCLES)
    assert not cosim.ever(lambda c: c.cal_fail or c.lol), "cal_fail or lol rose"
    lock = max(locked, settled)
    dut._log.info(
        "%s: locked %.2f us, settled %.2f us, lock %.2f us, %s",
        params.corner, locked * 1e6, settled * 1e6, lock * 1e6, cosim.describe(),
    )
    result = os.environ.get("RQ_RESULT")
    if result:
        with open(result, "w") as file:
            json.dump({"locked_s": locked, "settled_s": settled, "lock_s": lock, "band": cosim.controls.band}, file)
