"""Reference sweep plot"""

import argparse
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import sweep  # noqa: E402
from model import cosim, loop  # noqa: E402
from model.params import Params  # noqa: E402

RUNS = "build/sweep_tt/spec/model/tt"


def read_sweep(folder):
    """The parameters and the sweep's rows from a model bench's run folder."""
    found = glob.glob(os.path.join(folder, "params_*.json"))
    if len(found) != 1:
        raise ValueError(f"{folder}: {len(found)} parameter files, need one")
    params = Params.from_json(found[0])
    frefs = sweep.references()
    results = []
    for fref in frefs:
        path = os.path.join(folder, "sweep", f"fref_{fref / 1e6:06.2f}", "cold_start.json")
        try:
            results.append(cosim.read_cold_start(path, params))
        except RuntimeError as error:
            results.append(error)
    return params, sweep.rows(params, frefs, results)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", default=RUNS, help="the model bench's run folder at one corner")
    parser.add_argument("--out", default="doc/plots/sweep_tt.png")
    parser.add_argument("--run", default="model bench", help="the run that made the folder, for the title")
    arguments = parser.parse_args()
    print(f"plot_sweep: reading {arguments.runs}")
    params, table = read_sweep(arguments.runs)
    used = sorted({row["band"] for row in table})

    # each band the sweep locks in, its points and where it locks
    figure, (curves, gains, loops) = plt.subplots(1, 3, figsize=(10.5, 3.4), dpi=100)
    for code in used:
        volts, hertz = params.bands[code]
        curve = loop.TuningCurve(volts, hertz)
        grid = np.linspace(volts[0], volts[-1], 200)
        line, = curves.plot(grid, [curve(v) / 1e9 for v in grid], linewidth=1, label=f"B = {code:03b}")
        colour = line.get_color()
        curves.plot(volts, np.array(hertz) / 1e9, "o", markersize=3, color=colour)
        gains.plot(grid, [curve.slope(v) / 1e6 for v in grid], linewidth=1, color=colour)
        locks = [row for row in table if row["band"] == code]
        curves.plot([r["vctrl"] for r in locks], [params.ratio * r["fref"] / 1e9 for r in locks], "x", color="k",
                    markersize=4)
        gains.plot([r["vctrl"] for r in locks], [r["kvco_static"] / 1e6 for r in locks], "x", color="k", markersize=4)
    for axes in (curves, gains):
        axes.axvspan(params.vmid - 0.3, params.vmid + 0.3, color="0.9", zorder=0)
        axes.axvline(params.vmid, color="0.6", linewidth=0.6)
        axes.set_xlabel("VCTRL (V)")
        axes.grid(True, linewidth=0.3)
    curves.set_ylabel("frequency (GHz)")
    curves.set_title("bands the sweep locks in; x: lock points", fontsize=8)
    curves.legend(fontsize=6, loc="upper left")
    gains.set_ylabel("Kvco, curve's slope (MHz/V)")
    gains.set_title("slope along the curve; grey: VMID +- 0.3 V", fontsize=8)

    # bandwidth and peaking against the reference
    frefs = [row["fref"] / 1e6 for row in table]
    loops.plot(frefs, [row["bw"] / 1e6 for row in table], "o-", markersize=3, label="bandwidth (MHz)")
    loops.plot(frefs, [row["peaking"] for row in table], "s-", markersize=3, label="peaking (dB)")
    loops.axhspan(1.5, 3.0, color="0.9", zorder=0)
    for row in table:
        loops.annotate(str(row["band"]), (row["fref"] / 1e6, row["bw"] / 1e6), fontsize=6, xytext=(0, 4),
                       textcoords="offset points", ha="center")
    loops.set_xlabel("reference (MHz)")
    loops.set_title("at each lock point, its band above; grey: 1.5 to 3 MHz", fontsize=8)
    loops.grid(True, linewidth=0.3)
    loops.legend(fontsize=6, loc="lower right")
    figure.suptitle(f"Reference sweep at {params.corner}: {arguments.run}", fontsize=8)
    figure.tight_layout()
    os.makedirs(os.path.dirname(arguments.out) or ".", exist_ok=True)
    figure.savefig(arguments.out)
    print(f"plot_sweep: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, OSError) as error:
        print(f"plot_sweep: {error}", file=sys.stderr)
        sys.exit(1)
