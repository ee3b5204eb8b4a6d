"""Phase noise at the outputs by source"""

# Draws the model's phase noise at the CMOS outputs by source from a model bench run's
# parameters: python3 benches/plot_noise.py RUN/spec/model/tt/params_tt.json doc/plots/pn_sources_tt.png

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import loop, noise  # noqa: E402
from model.params import Params  # noqa: E402

# sources drawn together, in the legend's order
GROUPS = {
    "QVCO": lambda name: name.startswith("qvco_"),
    "QVCO bias (VB_VAR, tail, PTAT)": lambda name: name in ("vb_var", "nb_tail", "vptat"),
    "pump": lambda name: name == "pump",
    "filter R": lambda name: name == "filter_r",
    "reference": lambda name: name == "reference",
    "reference buffer and PFD": lambda name: name in ("refbuf", "pfd"),
    "dividers": lambda name: name == "div2" or name.startswith("tspc"),
    "output buffer": lambda name: name == "buffer",
}


def grouped(sources):
    """{group: summed L(f)}; every source must fall in one group."""
    lost = [name for name in sources if not any(member(name) for member in GROUPS.values())]
    if lost:
        raise ValueError(f"sources {lost} fall in no group")
    return {group: sum(value for name, value in sources.items() if member(name)) for group, member in GROUPS.items()}


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_noise.py PARAMS_JSON IMAGE", file=sys.stderr)
        return 2
    params = Params.from_json(arguments[0])
    if not params.noise:
        raise ValueError(f"{arguments[0]} holds no noise sources")
    band, vctrl = loop.lock_point(params)
    kvco = loop.kvco_at(params, band, vctrl)
    offsets = np.logspace(4, 8, 400)
    sources = noise.output_phase_noise(params, kvco, offsets)
    budget = noise.jitter_budget(params, kvco)
    print(f"plot_noise: {params.corner}, band {band} at {vctrl:.4f} V, jitter {budget['total'] * 1e12:.3f} ps rms")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 3.8), dpi=90)
    for group, level in grouped(sources).items():
        axes.semilogx(offsets, 10 * np.log10(level), linewidth=1.2, label=group)
    total = sum(sources.values())
    axes.semilogx(offsets, 10 * np.log10(total), color="black", linewidth=2.2,
                  label=f"total, {budget['total'] * 1e12:.2f} ps rms")
    free = sum(noise.oscillator_free(params, offsets, group) for group in params.noise["qvco"])
    axes.semilogx(offsets, 10 * np.log10(free), color="gray", linestyle="--", linewidth=1, label="QVCO free-running")
    axes.axvspan(*noise.JITTER_BAND, color="0.96", zorder=0)
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L at the outputs (dBc/Hz)")
    axes.set_title(f"Phase noise by source, {params.corner}, model bench (.noise and ISF estimate)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, loc="upper right", ncol=2)
    figure.tight_layout()
    figure.savefig(arguments[1])
    print(f"plot_noise: wrote {arguments[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
