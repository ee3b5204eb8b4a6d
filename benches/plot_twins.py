"""Twin runs' step response plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import twins  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot the twin runs' response to the 100 ps step")
    parser.add_argument("track", help="twins/track.dat of a loop bench run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="Twin transistor runs, tt")
    arguments = parser.parse_args()
    times, on_time, late, difference, model = twins.read_track(arguments.track)
    print(f"plot_twins: {len(times)} reference cycles read", flush=True)

    # each run's phase error, then the response and the model's
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, dpi=100)
    cycles = times * 1e9
    axes[0].plot(cycles, on_time * 1e12, ".-", markersize=3, label="on time")
    axes[0].plot(cycles, late * 1e12, ".-", markersize=3, label="100 ps late")
    axes[0].set_ylabel("DIV - REF (ps)")
    axes[0].set_title(arguments.title, fontsize=10)
    axes[1].plot(cycles, difference * 1e12, ".-", markersize=3, label="transistors")
    axes[1].plot(cycles, model * 1e12, "--", label="model")
    axes[1].set_ylabel("late less on time (ps)")
    axes[1].set_xlabel("time from the first reference edge (ns)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"plot_twins: wrote {arguments.output}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"plot_twins: failed: {error}", flush=True)
        sys.exit(1)
