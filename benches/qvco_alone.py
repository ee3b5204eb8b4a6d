"""Drawn QVCO core alone: frequency, swing and quadrature at the end of its run"""

import os
import pathlib
import sys

from measure import qvco_bench, waveform
from measure.tank import quadrature_error, smallest_swing, spacings

DECK = pathlib.Path(__file__).resolve().parent / "qvco_alone.sp"
NAMES = ["ip", "in", "qp", "qn"]
WINDOW_S = 4e-9
# the search's trials: the deck's own start at 31 steps a cycle with VCTRL at VMID, read over the
# last 2 ns of 8 ns
TRIAL_STOP_S = 8e-9
TRIAL_STEP_S = 10e-12
# the measurement's control voltage, the window's top
HEADROOM_V = 0.45


def figures(data):
    """f_high_ghz, swing_end_v and quad_err_deg over the last 4 ns of the run."""
    t = data["ip"][0]
    stop = float(t[-1])
    start = stop - WINDOW_S
    if start <= float(t[0]):
        raise ValueError(f"the run keeps {stop - float(t[0]):g} s, less than the {WINDOW_S:g} s window")

    # tank phases from the differential voltages
    i = data["ip"][1] - data["in"][1]
    q = data["qp"][1] - data["qn"][1]
    frequency = waveform.frequency(t, i, 0.0, start)
    tank = spacings(i, q, -i, -q, t, 0.0, start)

    # the weakest single-ended swing
    swing, node = smallest_swing(data, NAMES, start, stop)
    return {
        "f_high_ghz": frequency / 1e9,
        "swing_end_v": swing,
        "quad_err_deg": quadrature_error(tank),
        "spacings": tank,
        "weakest": node,
    }


def say(text):
    print(f"qvco_alone: {text}", flush=True)


def main():
    folder = qvco_bench.run_folder("qvco_alone")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    # the code that the calibration reaches in band 000 with VCTRL at VMID, then the deck's run
    # there at the window's top with HOLD low
    preamble = qvco_bench.setting("qvco_alone")[1]
    at_vmid = ["op", "let vm = v(vmid)", "alter vctl dc = $&vm", "destroy all"]
    at_top = [f"alter vctl dc = {vdd - HEADROOM_V:g}"]
    code, _ = qvco_bench.deck_session(folder, DECK, preamble, vdd, say, TRIAL_STOP_S, TRIAL_STEP_S,
                                      trial_setup=at_vmid, measure_setup=at_top)
    data = waveform.read_wrdata(os.path.join(folder, "alone"), NAMES)
    result = figures(data)
    print("qvco_alone: tank spacings " + " ".join(f"{s:.3f}" for s in result["spacings"]))
    print(f"qvco_alone: weakest swing on {result['weakest']}")
    print(f"f_high_ghz = {result['f_high_ghz']:.4f}")
    print(f"swing_end_v = {result['swing_end_v']:.4f}")
    print(f"quad_err_deg = {result['quad_err_deg']:.3f}")
    say(f"ngspice CPU {qvco_bench.child_cpu_s() / 60:.2f} minutes in all")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"qvco_alone: {error}", file=sys.stderr)
        sys.exit(1)
