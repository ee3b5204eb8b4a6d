"""Charge a current carries over a window, and over each reference cycle"""

import numpy as np


def integrate(t, y, start, stop):
    """Integral of y over [start, stop], trapezoidal on the simulator's own time points."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def cycle_charges(t, current, ref_edges):
    """Charge of each reference cycle, taken from half a period before its edge to half after."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if len(ref_edges) < 3:
        raise ValueError(f"{len(ref_edges)} reference edges, need 3")
    half = np.median(np.diff(ref_edges)) / 2
    return np.array([integrate(t, current, edge - half, edge + half) for edge in ref_edges])
