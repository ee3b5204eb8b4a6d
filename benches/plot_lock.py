# Lock transient plot

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import lock, waveform  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot the loop bench's lock transient")
    parser.add_argument("data", help="loop.dat written by benches/loop.py")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="Closed loop on transistors, tt")
    arguments = parser.parse_args()

    # read edges and control voltage
    data = waveform.read_wrdata(arguments.data, ["ref", "refi", "divck", "vctrl", "supply"])
    t = data["refi"][0]
    ref_edges = waveform.crossings(t, data["refi"][1], arguments.vdd / 2, "rise")
    div_edges = waveform.crossings(t, data["divck"][1], arguments.vdd / 2, "rise")
    times, error = lock.phase_error_track(ref_edges, div_edges)
    print(f"plot_lock: {len(times)} reference cycles read", flush=True)

    # draw phase error and VCTRL
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, dpi=100)
    top.plot(times * 1e6, error * 1e12, ".-", markersize=3)
    top.set_ylabel("DIV - REF (ps)")
    top.set_title(arguments.title, fontsize=10)
    top.grid(True, alpha=0.3)
    bottom.plot(t * 1e6, data["vctrl"][1], linewidth=0.8)
    bottom.set_ylabel("VCTRL (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"plot_lock: wrote {arguments.output}", flush=True)


if __name__ == "__main__":
    main()
