"""QVCO tuning figures"""

import glob
import math
import os
import re
import sys

import numpy as np

from measure import waveform

RATIO = 32
SETTLE_S = 6e-9
STEP_AT_S = 8e-9
AVERAGE_S = 2e-9
NAME = re.compile(r"^tune_([01]{3})_([1-5])$")


def parse_name(path):
    """Band code (0 to 7, B2 B1 B0) and window point (1 to 5) from tune_<B2B1B0>_<point>."""
    match = NAME.match(os.path.basename(path))
    if not match:
        raise ValueError(f"{path}: not a tuning run's name")
    return int(match.group(1), 2), int(match.group(2))


def run_frequency(t, difference, settle=SETTLE_S):
    """Frequency in Hz of the tank's differential voltage over the whole periods after settle."""
    if t[-1] < settle + 2e-9:
        raise ValueError(f"the run ends at {t[-1]:g} s, before a reading window after {settle:g} s")
    return waveform.frequency(t, difference, 0.0, settle)


def band_limits(points):
    """Lowest and highest frequency of one band from its (vctrl, frequency) points."""
    if len(points) < 2:
        raise ValueError(f"{len(points)} points in a band, need 2")
    frequencies = [frequency for _, frequency in points]
    return min(frequencies), max(frequencies)


def overlaps_pct(limits):
    """Overlap of each pair of adjacent bands as a share of the narrower band's span, in %.

    limits maps the band code to (lowest, highest) frequency; a higher code is a lower band.
    Returns {(code, code + 1): overlap}; a gap between the bands gives a negative overlap.
    """
    codes = sorted(limits)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError(f"bands {codes} are not a run of adjacent codes")
    result = {}
    for upper, lower in zip(codes[:-1], codes[1:]):
        upper_low, upper_high = limits[upper]
        lower_low, lower_high = limits[lower]
        narrower = min(upper_high - upper_low, lower_high - lower_low)
        if not narrower > 0:
            raise ValueError(f"band {upper} or {lower} does not tune")
        result[(upper, lower)] = 100.0 * (lower_high - upper_low) / narrower
    return result


def slopes(points):
    """Gain in Hz/V between neighbouring (vctrl, frequency) points, in order of vctrl."""
    points = sorted(points)
    result = []
    for (v0, f0), (v1, f1) in zip(points[:-1], points[1:]):
        if not v1 - v0 > 1e-3:
            raise ValueError(f"control points {v0:g} V and {v1:g} V are not apart")
        result.append((f1 - f0) / (v1 - v0))
    return result


def step_capacitance(t, current, voltage, at=STEP_AT_S, average=AVERAGE_S):
    """Capacitance in F that takes the charge of a voltage step: the current's integral after
    the step, less the current before it, over the change of the mean voltage."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    before = (t >= at - average) & (t < at)
    after = t >= at
    settled = t >= t[-1] - average
    if t[0] > at - average or t[-1] < at + 3 * average or before.sum() < 3:
        raise ValueError("the record does not hold the step with time to settle on both sides")

    # charge beyond the standing current
    baseline = np.trapezoid(current[before], t[before]) / (t[before][-1] - t[before][0])
    charge = np.trapezoid(current[after] - baseline, t[after])

    # voltage change
    change = np.mean(voltage[settled]) - np.mean(voltage[before])
    if abs(change) < 1e-3:
        raise ValueError(f"the step moved the voltage by {change * 1e3:.2f} mV only")
    return charge / change


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        fref = float(os.environ["SIGNOFF_FREF_MHZ"]) * 1e6
    except (KeyError, ValueError):
        print("qvco_tune: SIGNOFF_FREF_MHZ is not set to a number", file=sys.stderr)
        return 1

    # read every run
    bands = {}
    paths = sorted(glob.glob(os.path.join(folder, "tune_*")))
    for path in paths:
        code, point = parse_name(path)
        data = waveform.read_wrdata(path, ["ip", "in", "vctrl"])
        t, ip = data["ip"]
        frequency = run_frequency(t, ip - data["in"][1])
        vctrl = float(np.mean(data["vctrl"][1][t >= SETTLE_S]))
        bands.setdefault(code, {})[point] = (vctrl, frequency)
        print(f"qvco_tune: band {code:03b} at {vctrl:.3f} V runs at {frequency / 1e9:.4f} GHz")
    if sorted(bands) != list(range(8)):
        print(f"qvco_tune: bands {sorted(bands)} were run, need 0 to 7", file=sys.stderr)
        return 1
    for code, points in bands.items():
        if not {1, 3, 5} <= set(points):
            print(f"qvco_tune: band {code:03b} lacks a window end or its centre", file=sys.stderr)
            return 1

    # range and overlap
    limits = {code: band_limits(list(points.values())) for code, points in bands.items()}
    overlaps = overlaps_pct(limits)
    print(f"f_low_ghz = {limits[7][0] / 1e9:.4f}")
    print(f"f_high_ghz = {limits[0][1] / 1e9:.4f}")
    print(f"overlap_pct = {min(overlaps.values()):.1f}")
    for (upper, lower), overlap in overlaps.items():
        print(f"qvco_tune: bands {upper:03b} and {lower:03b} overlap by {overlap:.1f} %")

    # centre of each band, step and span at the target
    centres = {code: points[3][1] for code, points in bands.items()}
    for code in range(8):
        print(f"f_vmid_b{code}_ghz = {centres[code] / 1e9:.4f}")
    target = min(centres, key=lambda code: abs(centres[code] - RATIO * fref))
    print(f"target_band = {target}")
    neighbour = target + 1 if target < 7 else target - 1
    step = abs(centres[target] - centres[neighbour]) / centres[target]
    low, high = limits[target]
    print(f"band_step_pct = {100 * step:.2f}")
    print(f"band_span_pct = {100 * (high - low) / centres[target]:.2f}")

    # gain along the window
    gains = []
    for code, points in sorted(bands.items()):
        segment = slopes(list(points.values()))
        gains += segment
        if len(segment) == 4:
            for index, gain in enumerate(segment, start=1):
                print(f"kvco_b{code}_{index}_mhz_v = {gain / 1e6:.1f}")
    print(f"kvco_min_mhz_v = {min(gains) / 1e6:.1f}")
    print(f"kvco_max_mhz_v = {max(gains) / 1e6:.1f}")

    # control input capacitance
    step_path = os.path.join(folder, "step_011")
    data = waveform.read_wrdata(step_path, ["ip", "in", "vctrl", "i_vctrl"])
    capacitance = step_capacitance(data["vctrl"][0], data["i_vctrl"][1], data["vctrl"][1])
    print(f"cvctrl_pf = {capacitance * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"qvco_tune: {error}", file=sys.stderr)
        sys.exit(1)
