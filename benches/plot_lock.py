# Lock transient plot

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import lock, waveform  # noqa: E402


def read_track(path):
    """Reference edge times and phase errors from a settling run's track.dat."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if rows.shape[1] != 2 or len(rows) < 2 or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: not two columns of edge times and errors")
    return rows[:, 0], rows[:, 1]


def main():
    parser = argparse.ArgumentParser(description="plot a lock transient")
    parser.add_argument("data", help="lock.dat of benches/lock.py, or track.dat of a settling run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--track", action="store_true", help="data is a settling run's track.dat")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="Closed loop on transistors, tt")
    arguments = parser.parse_args()

    # read edges and control voltage
    control = None
    if arguments.track:
        times, error = read_track(arguments.data)
    else:
        data = waveform.read_wrdata(arguments.data, ["ref", "refi", "divck", "vctrl", "supply"])
        t = data["refi"][0]
        ref_edges = waveform.crossings(t, data["refi"][1], arguments.vdd / 2, "rise")
        div_edges = waveform.crossings(t, data["divck"][1], arguments.vdd / 2, "rise")
        times, error = lock.phase_error_track(ref_edges, div_edges)
        control = (t, data["vctrl"][1])
    print(f"plot_lock: {len(times)} reference cycles read", flush=True)

    # draw phase error, and VCTRL where the waveform has it
    rows = 1 if control is None else 2
    figure, axes = plt.subplots(rows, 1, figsize=(6, 2.5 + 2 * (rows - 1)), sharex=True, dpi=100,
                                squeeze=False)
    top = axes[0][0]
    top.plot(times * 1e6, error * 1e12, ".-", markersize=3)
    top.set_ylabel("DIV - REF (ps)")
    top.set_title(arguments.title, fontsize=10)
    top.grid(True, alpha=0.3)
    if control is not None:
        bottom = axes[1][0]
        bottom.plot(control[0] * 1e6, control[1], linewidth=0.8)
        bottom.set_ylabel("VCTRL (V)")
        bottom.grid(True, alpha=0.3)
    axes[-1][0].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"plot_lock: wrote {arguments.output}", flush=True)


if __name__ == "__main__":
    main()
