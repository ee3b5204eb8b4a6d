"""QVCO phase noise bench"""

# ngspice has no periodic noise analysis and its devices are silent in transient, so the phase
# noise here is an estimate from simulated parts: the impulse sensitivity function (ISF) of the
# running oscillator from small charge kicks, and the noise of every device of rq_qvco and of the
# coils from .noise at 16 bias points of the cycle (measure.qvco_noise holds the method), the
# kicks at 200 steps a cycle. The bench is the mode bench's (measure.qvco_bench): band 3 at the
# amplitude code that the calibration reaches there, VCTRL held at VMID, every next stage as
# load, and HOLD low (the tail filter in) as in the locked loop. By hand, --steps 400 halves the
# kick run's step to show that pn_1mhz_dbc has converged.

import argparse
import csv
import math
import sys

from measure import qvco_bench
from measure.qvco_noise import (  # noqa: F401  (the names the bench's tests read)
    CHARGE_C, GROUPS, KICK_CYCLES, KICK_START_S, KICKS_PER_PORT, LOW_FREQUENCIES_HZ,
    NOISE_FREQUENCIES_HZ, OFFSET_HZ, PORTS, PULSE_S, SNAPSHOTS, STEPS_PER_CYCLE, Oscillator, Roles,
    at_offsets, coupling_factor, device_weights, estimate, flatten, gamma, isf_from_run, kick_schedule,
    parse_noise, reference_copy, resistor_ohms, subcircuits, varactor_feeds, varactor_fm)


def say(text):
    print(f"qvco_pn: {text}", flush=True)


def write_table(path, offsets, phase_noise):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz"] + list(GROUPS) + ["total"])
        total = sum(phase_noise.values())
        for index, offset in enumerate(offsets):
            row = [phase_noise[group][index] for group in GROUPS] + [total[index]]
            writer.writerow([f"{offset:g}"] + [f"{10 * math.log10(value):.2f}" if value > 0 else "" for value in row])


def plot(table_path, image_path):
    """Phase noise by source group from a run's table."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(table_path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise RuntimeError(f"{table_path} holds no rows")
    offsets = [float(row["offset_hz"]) for row in rows]
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=90)
    for name in list(GROUPS) + ["total"]:
        values = [float(row[name]) if row[name] else math.nan for row in rows]
        axes.semilogx(offsets, values, marker="o", label=name, linewidth=2.2 if name == "total" else 1.2)
    axes.axhline(-115, color="gray", linestyle=":", linewidth=1, label="stretch row at 1 MHz")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title("QVCO phase noise by source, tt (ISF and .noise estimate)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(image_path)
    say(f"wrote {image_path}")


def main():
    parser = argparse.ArgumentParser(description="QVCO phase noise from ISF and .noise")
    parser.add_argument("--plot", nargs=2, metavar=("TABLE", "IMAGE"), help="plot a run's table and stop")
    parser.add_argument("--steps", type=int, default=STEPS_PER_CYCLE,
                        help=f"time steps a cycle in the kick run (default {STEPS_PER_CYCLE}), by hand")
    arguments = parser.parse_args()
    if arguments.steps < STEPS_PER_CYCLE:
        parser.error(f"the kick run needs at least {STEPS_PER_CYCLE} steps a cycle")
    if arguments.plot:
        plot(*arguments.plot)
        return

    folder, preamble, vdd, netlist = qvco_bench.setting("qvco_pn")
    say(f"run folder {folder}, vdd {vdd} V; an estimate, ngspice has no periodic noise analysis")

    # the amplitude code that the calibration reaches in band 3, then the estimate there
    began = qvco_bench.child_cpu_s()
    code = qvco_bench.bench_code(folder, preamble, vdd, say)
    say(f"the threshold and the search took {(qvco_bench.child_cpu_s() - began) / 60:.2f} CPU minutes")
    oscillator = Oscillator(folder, preamble, qvco_bench.bench_text(code, False),
                            lambda suffix: qvco_bench.start_sources(90, suffix),
                            qvco_bench.run_ngspice, qvco_bench.FIRST_STEP_S, say)
    phase_noise, isf, offsets, frequency, step = estimate(oscillator, netlist, steps=arguments.steps)

    # figures at 1 MHz
    at = list(offsets).index(OFFSET_HZ)
    for port in PORTS:
        print(f"isf_{port}_rms = {isf[port][2]:.4f}")
        print(f"isf_{port}_dc = {isf[port][3]:.4f}")
    print(f"f_ghz = {frequency / 1e9:.4f}")
    print(f"isf_steps_per_cycle = {1 / (frequency * step):.1f}")
    for group in GROUPS:
        value = phase_noise[group][at]
        if value > 0:
            print(f"pn_{group}_dbc = {10 * math.log10(value):.2f}")
        else:
            say(f"no {group} source found in rq_qvco")
    for group in GROUPS:
        say(f"{group}: " + ", ".join(f"{offset:.3g} Hz {10 * math.log10(value):.1f}" for offset, value
                                     in zip(offsets, phase_noise[group]) if value > 0) + " dBc/Hz")
    total = sum(phase_noise[group][at] for group in GROUPS)
    write_table(folder / "pn_sources.csv", offsets, phase_noise)
    say(f"table in {folder / 'pn_sources.csv'}; ngspice CPU {qvco_bench.child_cpu_s() / 60:.2f} minutes in all")
    print(f"pn_1mhz_dbc = {10 * math.log10(total):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        say(f"failed: {error}")
        sys.exit(1)
