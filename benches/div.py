"""Divider bench figures"""

import glob
import math
import os
import pathlib
import sys

import numpy as np

from measure import qvco_bench, waveform
from measure.waveform import phasor

DECK = pathlib.Path(__file__).resolve().parent / "div.sp"
# tank_swing's floor, the least swing a side that the calibration may leave
FLOOR_V = 0.35

RATIO = 32
CENTRE_HZ = 3.2e9
SETTLE_CYCLES = 32
LEAST_PERIODS = 3
NAMES = [
    "inp", "inn", "qp_div", "qn_div", "div2", "c2", "c3", "c4", "divck",
    "i_div2", "i_div16", "i_dummy", "i_inp", "i_inn", "qp", "qn", "i_qp", "i_qn",
]


def periods_in_inputs(input_period, output_edges):
    """Length of each output period, from one output rising edge to the next, in input periods."""
    if not input_period > 0:
        raise ValueError(f"input period must be positive, not {input_period}")
    return np.diff(np.asarray(output_edges, dtype=float)) / input_period


def divides_exactly(ratios, ratio=RATIO, least=LEAST_PERIODS):
    """True when at least `least` output periods were seen and each was `ratio` input periods.

    A quarter of an input period of slack leaves room for jitter of the edges but none for a
    slipped or added input cycle.
    """
    ratios = np.asarray(ratios, dtype=float)
    return len(ratios) >= least and bool(np.all(np.abs(ratios - ratio) < 0.25))


def passing_band(results, centre=CENTRE_HZ):
    """Lowest and highest frequency of the unbroken run of passes that holds the centre.

    results maps the input frequency in Hz to whether the divider divided exactly there.
    Returns None when the frequency nearest the centre failed.
    """
    if not results:
        raise ValueError("no frequency was tested")
    frequencies = sorted(results)
    start = min(range(len(frequencies)), key=lambda k: abs(frequencies[k] - centre))
    if not results[frequencies[start]]:
        return None

    # walk out from the centre
    low = start
    while low > 0 and results[frequencies[low - 1]]:
        low -= 1
    high = start
    while high < len(frequencies) - 1 and results[frequencies[high + 1]]:
        high += 1
    return frequencies[low], frequencies[high]


def load_ff(t, v, i, frequency, start):
    """Capacitance in fF that draws current i at node voltage v, at frequency."""
    admittance = phasor(t, i, frequency, start) / phasor(t, v, frequency, start)
    return admittance.imag / (2 * math.pi * frequency) * 1e15


def nominal_frequency(path):
    """Input frequency in Hz from the file name div_<frequency>."""
    name = os.path.basename(path)
    try:
        return float(name.split("_", 1)[1])
    except (IndexError, ValueError):
        raise ValueError(f"{path}: no frequency in the file name") from None


def analyse(path, vdd):
    """Counts, delay, currents and loads of one run."""
    frequency = nominal_frequency(path)
    data = waveform.read_wrdata(path, NAMES)
    t, _ = data["inp"]

    # check the record
    cycles = (t[-1] - t[0]) * frequency
    if cycles < SETTLE_CYCLES + (LEAST_PERIODS + 1) * RATIO - 0.5:
        raise ValueError(f"{path}: {cycles:.1f} input cycles, the run stopped early")
    start = SETTLE_CYCLES / frequency
    difference = data["inp"][1] - data["inn"][1]
    measured = waveform.frequency(t, difference, 0.0, start)
    if abs(measured / frequency - 1) > 1e-3:
        raise ValueError(f"{path}: input runs at {measured:g} Hz, not {frequency:g} Hz")

    # measure each output period in input periods
    output = waveform.crossings(*data["divck"], vdd / 2, "rise")
    output = output[output >= start]
    ratios = periods_in_inputs(1.0 / measured, output)
    result = {"frequency": frequency, "ratios": ratios, "passed": divides_exactly(ratios)}
    if not result["passed"] or len(output) < 2:
        return result
    window = (output[0], output[-1])

    # trace each output edge back to the input
    chain = [
        waveform.crossings(*data["c4"], vdd / 2, "rise"),
        waveform.crossings(*data["c3"], vdd / 2, "rise"),
        waveform.crossings(*data["c2"], vdd / 2, "rise"),
        waveform.crossings(*data["div2"], vdd / 2, "rise"),
        waveform.crossings(t, data["qp_div"][1] - data["qn_div"][1], 0.0, "fall"),
        waveform.crossings(t, difference, 0.0, "fall"),
    ]
    result["delay_ps"] = float(np.mean(waveform.chain_delay(output, chain))) * 1e12

    # average supply currents over whole output periods
    inside = (t >= window[0]) & (t <= window[1])
    for name in ("i_div2", "i_div16", "i_dummy"):
        current = data[name][1]
        result[name] = -np.trapezoid(current[inside], t[inside]) / (window[1] - window[0]) * 1e3

    # input loads per tank node
    result["load_inp"] = load_ff(t, data["inp"][1], data["i_inp"][1], frequency, start)
    result["load_inn"] = load_ff(t, data["inn"][1], data["i_inn"][1], frequency, start)
    result["load_qp"] = load_ff(t, data["qp"][1], data["i_qp"][1], frequency, start)
    result["load_qn"] = load_ff(t, data["qn"][1], data["i_qn"][1], frequency, start)
    return result


def swing_runs(folder, vdd):
    """Results at each input frequency of one swing's runs in folder."""
    paths = glob.glob(os.path.join(folder, "div_*"))
    if len(paths) < 3:
        raise ValueError(f"{len(paths)} runs in {folder}, need 3 or more")
    results = {}
    for path in sorted(paths, key=nominal_frequency):
        result = analyse(path, vdd)
        results[result["frequency"]] = result
    return results


def worst_band(bands):
    """The narrowest band of several (low, high) pairs in Hz: the highest low and the lowest high;
    None when any swing failed at the centre."""
    if not bands:
        raise ValueError("no swing was run")
    if any(band is None for band in bands):
        return None
    return max(band[0] for band in bands), min(band[1] for band in bands)


def sweep_commands(swing):
    """The deck's sweep as session commands at a swing of its own."""
    commands = qvco_bench.deck_control(DECK)
    if not any("$&amp" in command for command in commands):
        raise ValueError(f"{DECK.name}'s control does not read the swing from amp")
    return [command.replace("$&amp", f"{swing:g}") for command in commands]


def main():
    folder = qvco_bench.run_folder("div")
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    except ValueError:
        print("div: SIGNOFF_VDD is not a number", file=sys.stderr)
        return 1

    # the swings the calibration leaves: rq_amp's threshold, the most it keeps, and the floor
    preamble = qvco_bench.setting("div")[1]
    threshold = qvco_bench.threshold(folder, preamble, vdd, lambda text: print(f"div: {text}", flush=True))
    print(f"amp_threshold_v = {threshold:.4f}")
    swings = {"threshold": threshold, "floor": FLOOR_V}

    # each swing's sweep in its own folder, both in one session
    bands, kept = [], None
    session = qvco_bench.Session(folder, "sweep", qvco_bench.command_deck(DECK, {"amp": threshold}, ""))
    try:
        session.send(["set num_threads=1"])
        for label, swing in swings.items():
            place = folder / label
            place.mkdir(exist_ok=True)
            for old in place.glob("div_*"):
                old.unlink()
            before = session.cpu_s()
            session.send([f"cd {place}"] + sweep_commands(swing))
            print(f"div: the sweep at {swing:.3f} V a side took {(session.cpu_s() - before) / 60:.2f} CPU minutes",
                  flush=True)
    finally:
        session.close()
    for label, swing in swings.items():
        results = swing_runs(folder / label, vdd)
        for result in results.values():
            ratios = " ".join(f"{ratio:.2f}" for ratio in result["ratios"]) or "none"
            verdict = "divides by 32" if result["passed"] else "fails"
            print(f"div: {swing:.3f} V a side, {result['frequency'] / 1e9:.2f} GHz {verdict}, "
                  f"input periods per output period: {ratios}")
        band = passing_band({f: r["passed"] for f, r in results.items()})
        bands.append(band)
        if band is None:
            print(f"div: at {swing:.3f} V a side the divider fails at the centre frequency")
        else:
            print(f"f_min_{label}_ghz = {band[0] / 1e9:.3f}")
            print(f"f_max_{label}_ghz = {band[1] / 1e9:.3f}")
        kept = kept or results

    # the rows take the worst swing
    band = worst_band(bands)
    if band is None:
        print("div: the divider fails at the centre frequency, so f_min_ghz is not printed")
        print("f_max_ghz = 0")
        return 0
    print(f"f_min_ghz = {band[0] / 1e9:.3f}")
    print(f"f_max_ghz = {band[1] / 1e9:.3f}")

    # report the centre run at the threshold's swing
    centre = kept[min(kept, key=lambda f: abs(f - CENTRE_HZ))]
    print(f"div: at {centre['frequency'] / 1e9:.2f} GHz and {threshold:.3f} V a side")
    print(f"div_delay_ps = {centre['delay_ps']:.1f}")
    print(f"div2_ma = {centre['i_div2']:.3f}")
    print(f"div16_ma = {centre['i_div16']:.3f}")
    print(f"dummy_ma = {centre['i_dummy']:.3f}")
    print(f"div_load_ff = {(centre['load_inp'] + centre['load_inn']) / 2:.2f}")
    print(f"dummy_load_ff = {(centre['load_qp'] + centre['load_qn']) / 2:.2f}")
    difference = max(abs(centre["load_inp"] - centre["load_qp"]), abs(centre["load_inn"] - centre["load_qn"]))
    print(f"load_diff_ff = {difference:.2f}")
    print(f"div: ngspice CPU {qvco_bench.child_cpu_s() / 60:.2f} minutes in all")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"div: {error}", file=sys.stderr)
        sys.exit(1)
