"""Tuning curves plot"""

import argparse
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import tuning

RUNS = "build/signoff/rhizo_quad.sim.qvco_tune/spec/qvco_tune/tt"


def read_bands(folder):
    """{code: [(vctrl, frequency), ...]} from the tuning runs in folder."""
    bands = {}
    for path in sorted(glob.glob(os.path.join(folder, "tune_*"))):
        code, _ = tuning.parse_name(path)
        data = tuning.read_named(path)
        t = data["time"]
        frequency = tuning.run_frequency(t, data["ip"] - data["in"])
        vctrl = float(np.mean(data["vctrl"][t >= tuning.SETTLE_S]))
        bands.setdefault(code, []).append((vctrl, frequency))
    if sorted(bands) != list(range(8)):
        raise ValueError(f"{folder}: bands {sorted(bands)} found, need 0 to 7")
    return bands


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", default=RUNS, help="folder of the qvco_tune runs at tt")
    parser.add_argument("--out", default="doc/plots/tuning_tt.png")
    parser.add_argument("--source", default="extraction", help="what the runs simulated, for the title")
    arguments = parser.parse_args()

    # read the runs
    print(f"plot_tuning: reading {arguments.runs}")
    bands = read_bands(arguments.runs)

    # draw each band, and its gain between neighbouring points
    figure, (axes, gains) = plt.subplots(1, 2, figsize=(7.5, 3.4), dpi=100)
    for code, points in sorted(bands.items()):
        vctrl, frequency = zip(*sorted(points))
        line, = axes.plot(vctrl, np.array(frequency) / 1e9, marker="o", markersize=3, label=f"B = {code:03b}")
        middles = [(a + b) / 2 for a, b in zip(vctrl[:-1], vctrl[1:])]
        gains.plot(middles, np.array(tuning.slopes(points)) / 1e6, marker="o", markersize=3, color=line.get_color())
    axes.axhspan(3.136, 3.264, color="0.85", zorder=0, label="lock range")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"QVCO tuning, tt, 1.8 V, 27 C ({arguments.source}, qvco_tune)", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=3, loc="upper left")
    gains.axhspan(167, 295, color="0.85", zorder=0)
    gains.set_xlabel("VCTRL (V)")
    gains.set_ylabel("Kvco (MHz/V)")
    gains.set_title("gain between points; band of 167 to 295 MHz/V", fontsize=8)
    gains.grid(True, linewidth=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(arguments.out) or ".", exist_ok=True)
    figure.savefig(arguments.out)
    print(f"plot_tuning: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        sys.exit(1)
