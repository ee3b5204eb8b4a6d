"""Tank phases and swing"""

import numpy as np

from measure import waveform


def spacings(first, second, third, fourth, t, level, start):
    """Delays, in degrees, from each signal's rising edge to the next's, the fourth to the first."""
    ring = [first, second, third, fourth, first]
    return [waveform.lag_deg(t, a, b, level, start) for a, b in zip(ring[:-1], ring[1:])]


def quadrature_error(values):
    """Largest |spacing - 90| of four phase spacings in degrees."""
    values = np.asarray(values, dtype=float)
    if values.shape != (4,) or not np.all(np.isfinite(values)):
        raise ValueError(f"need four finite spacings, not {values}")
    return float(np.max(np.abs(values - 90.0)))


def half_swing(t, v, start, stop):
    """Half the peak-to-peak swing of v from start to stop."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 3:
        raise ValueError(f"fewer than three points from {start:g} to {stop:g} s")
    window = v[keep]
    return float(np.max(window) - np.min(window)) / 2.0


def smallest_swing(data, names, start, stop):
    """The smallest half swing among the named nodes of a read waveform, with its node."""
    if not names:
        raise ValueError("no nodes named")
    swings = {name: half_swing(data[name][0], data[name][1], start, stop) for name in names}
    node = min(swings, key=swings.get)
    return swings[node], node
