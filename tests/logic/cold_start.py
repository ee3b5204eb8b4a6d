"""Cold start of rq_ctrl against the loop model"""

import json
import os

import cocotb
import numpy as np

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
    assert cosim.controls.locked, "locked fell after rising"
    lock = max(locked, settled)

    # VCTRL once a cycle from lock with the phase settled to the run's end
    held = cosim.vctrl_between(cosim.released_at + lock, cosim.loop.t)
    assert len(held) >= 2, "no VCTRL samples after lock"
    dut._log.info(
        "%s: locked %.2f us, settled %.2f us, lock %.2f us, VCTRL %.4f V (%.2f mV peak to peak over %d cycles), %s",
        params.corner, locked * 1e6, settled * 1e6, lock * 1e6, float(np.mean(held)), 1e3 * float(np.ptp(held)),
        len(held), cosim.describe(),
    )
    result = os.environ.get("RQ_RESULT")
    if result:
        with open(result, "w") as file:
            json.dump({"locked_s": locked, "settled_s": settled, "lock_s": lock, "band": cosim.controls.band,
                       "amp": cosim.controls.amp, "vctrl_v": float(np.mean(held)), "vctrl_span_v": float(np.ptp(held)),
                       "vctrl_cycles": len(held)}, file)
