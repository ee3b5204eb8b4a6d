"""Drawn QVCO core alone: frequency, swing and quadrature at the end of its run"""

import os
import sys

from measure import waveform
from measure.tank import quadrature_error, smallest_swing, spacings

NAMES = ["ip", "in", "qp", "qn"]
WINDOW_S = 4e-9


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


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = waveform.read_wrdata(os.path.join(folder, "alone"), NAMES)
    result = figures(data)
    print("qvco_alone: tank spacings " + " ".join(f"{s:.3f}" for s in result["spacings"]))
    print(f"qvco_alone: weakest swing on {result['weakest']}")
    print(f"f_high_ghz = {result['f_high_ghz']:.4f}")
    print(f"swing_end_v = {result['swing_end_v']:.4f}")
    print(f"quad_err_deg = {result['quad_err_deg']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"qvco_alone: {error}", file=sys.stderr)
        sys.exit(1)
