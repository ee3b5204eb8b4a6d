"""Waveform reading and edge timing"""

import math
import os

import numpy as np


def read_wrdata(path, names):
    """Read an ngspice wrdata file into {name: (t, v)}.

    Both layouts are read: a (scale, value) column pair per vector, which is the
    default, and one shared scale column (wr_singlescale). A header line
    (wr_vecnames) is skipped. A missing, short or garbled file raises ValueError.
    """
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")

    # read rows
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                if number == 1 and not rows:
                    continue
                raise ValueError(f"{path}:{number}: not a row of numbers") from None
    if len(rows) < 3:
        raise ValueError(f"{path}: {len(rows)} rows, too short to read")

    # check the column count
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise ValueError(f"{path}: rows of unequal length {sorted(widths)}")
    width = widths.pop()
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    count = len(names)
    if width == 2 * count:
        scales = [data[:, 2 * k] for k in range(count)]
        values = [data[:, 2 * k + 1] for k in range(count)]
    elif width == count + 1:
        scales = [data[:, 0]] * count
        values = [data[:, k + 1] for k in range(count)]
    else:
        raise ValueError(f"{path}: {width} columns do not fit {count} vectors")

    # check the time axis
    for name, t in zip(names, scales):
        if np.any(np.diff(t) < 0):
            raise ValueError(f"{path}: time of {name} runs backwards")
    return {name: (t, v) for name, t, v in zip(names, scales, values)}


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("t and v must be 1-D arrays of equal length")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, start=0.0):
    """Mean frequency in Hz over the whole periods between rising edges after start."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    if len(edges) < 2:
        raise ValueError(f"{len(edges)} rising edges after {start:g} s, need 2")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def edge_offsets(ref_edges, sig_edges):
    """Per reference edge, the nearest following signal edge minus the reference edge.

    Reference edges after the last signal edge have no partner and are left out.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    sig_edges = np.asarray(sig_edges, dtype=float)
    index = np.searchsorted(sig_edges, ref_edges, side="left")
    paired = index < len(sig_edges)
    return sig_edges[index[paired]] - ref_edges[paired]


def lag_deg(t, ref, sig, level, start=0.0):
    """Mean delay of sig's rising edges after ref's, in degrees of ref's period, in [0, 360).

    Each reference cycle is taken alone (its own period), and the cycles are averaged
    as angles so that delays near 0 and 360 do not average to 180.
    """
    ref_edges = crossings(t, ref, level, "rise")
    ref_edges = ref_edges[ref_edges >= start]
    sig_edges = crossings(t, sig, level, "rise")
    if len(ref_edges) < 2:
        raise ValueError(f"{len(ref_edges)} reference edges after {start:g} s, need 2")

    # delay per whole reference cycle
    periods = np.diff(ref_edges)
    offsets = edge_offsets(ref_edges[:-1], sig_edges)
    if len(offsets) == 0:
        raise ValueError("no signal edge after the reference edges")
    angles = 2 * math.pi * offsets / periods[: len(offsets)]

    # average as angles
    mean = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
    degrees = math.degrees(mean) % 360.0
    return 0.0 if degrees >= 360.0 else degrees


def phasor(t, v, frequency, start):
    """Complex amplitude of the tone at frequency over the whole periods after start."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    periods = math.floor((t[-1] - start) * frequency * (1 + 1e-12))
    if start < t[0] or periods < 1:
        raise ValueError(f"no whole period of {frequency:g} Hz after {start:g} s")

    # resample and take one bin
    count = 64 * periods
    grid = start + np.arange(count) / (64 * frequency)
    samples = np.interp(grid, t, v)
    return 2.0 / count * np.sum(samples * np.exp(-2j * math.pi * frequency * grid))


def chain_delay(output_edges, chain):
    """Delay of each output edge from the input edge that caused it.

    chain lists the edge times of each stage from the output's driver back to the input, each
    stage's edge being caused by the latest edge of the next list at or before it. An output edge
    whose cause falls before the record starts is left out.
    """
    delays = []
    for edge in np.asarray(output_edges, dtype=float):
        time = edge
        for parent in chain:
            parent = np.asarray(parent, dtype=float)
            index = np.searchsorted(parent, time, side="right") - 1
            if index < 0:
                time = None
                break
            time = parent[index]
        if time is not None:
            delays.append(edge - time)
    if not delays:
        raise ValueError("no output edge could be traced back to an input edge")
    return np.array(delays)
