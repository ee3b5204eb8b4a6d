"""The oscillator's tuning runs as qvco_tune writes them: names, vectors, frequency and gain"""

# The tuning figures (benches/qvco_tune.py) and the tuning curves' plot (benches/plot_tuning.py)
# read the same runs: tune_<B2B1B0>_<point>, wrdata files with the vectors' names.

import os
import re

import numpy as np

from . import waveform

SETTLE_S = 6e-9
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


def slopes(points):
    """Gain in Hz/V between neighbouring (vctrl, frequency) points, in order of vctrl."""
    points = sorted(points)
    result = []
    for (v0, f0), (v1, f1) in zip(points[:-1], points[1:]):
        if not v1 - v0 > 1e-3:
            raise ValueError(f"control points {v0:g} V and {v1:g} V are not apart")
        result.append((f1 - f0) / (v1 - v0))
    return result


def vector_key(name):
    """One spelling of a vector's name: v(x) and x alike, i(v1) and v1#branch alike."""
    name = name.lower()
    match = re.match(r"^v\((.+)\)$", name)
    if match:
        return match.group(1)
    match = re.match(r"^(.+)#branch$", name)
    if match:
        return f"i({match.group(1)})"
    return name


def read_named(path):
    """Read a wrdata file written with wr_vecnames into {name: values}, with 'time' as a name.

    Both layouts are read: one shared time column, or a time column before each vector.
    """
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ValueError(f"{path}: not rows of numbers ({error})") from None
    if not header or header[0] != "time":
        raise ValueError(f"{path}: no header of vector names")
    if data.shape[0] < 3 or data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape[1]} columns under {len(header)} names, or too few rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    result = {"time": data[:, 0]}
    for index, name in enumerate(header[1:], start=1):
        name = vector_key(name)
        if name == "time":
            if not np.allclose(data[:, index], data[:, 0], rtol=0, atol=1e-18):
                raise ValueError(f"{path}: the time columns differ")
            continue
        result[name] = data[:, index]
    return result
