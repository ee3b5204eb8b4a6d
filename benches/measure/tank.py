"""Tank phases and swing"""

import math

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


def envelope_rate(t, v, low, high, start=0.0):
    """Growth rate (1/s, negative for a decay) of an oscillation's envelope: a straight line
    through the log of each half cycle's peak |v| that lies between low and high after start."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or not np.all(np.isfinite(v)):
        raise ValueError("t and v must be finite 1-D arrays of equal length")
    sign = np.signbit(v)
    turns = np.nonzero(sign[1:] != sign[:-1])[0]
    times, peaks = [], []
    for first, last in zip(turns[:-1], turns[1:]):
        index = first + 1 + int(np.argmax(np.abs(v[first + 1:last + 1])))
        times.append(t[index])
        peaks.append(abs(v[index]))
    times, peaks = np.array(times), np.array(peaks)
    keep = (times >= start) & (peaks > low) & (peaks < high)
    if np.count_nonzero(keep) < 6:
        raise ValueError(f"{np.count_nonzero(keep)} half-cycle peaks between {low:g} and {high:g} V, need 6")
    return float(np.polyfit(times[keep], np.log(peaks[keep]), 1)[0])


def startup_gain(growth, decay):
    """Small-signal loop gain at start-up from the envelope's growth with the cores on and its
    decay with them off (the tank's own loss): 1 + growth / |decay|."""
    if not (math.isfinite(growth) and math.isfinite(decay)) or decay >= 0:
        raise ValueError(f"decay rate {decay:g} /s is not a decay")
    return 1.0 + growth / abs(decay)
