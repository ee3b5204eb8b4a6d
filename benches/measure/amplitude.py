"""The amplitude code that rq_ctrl's search reaches"""

import math

import numpy as np

BITS = 4
START_CODE = 1 << (BITS - 1)


def code_levels(code, vdd, bits=BITS):
    """Levels of A0..A(bits-1) for a code, in V."""
    if not 0 <= code < 1 << bits:
        raise ValueError(f"amplitude code {code} is outside 0..{(1 << bits) - 1}")
    return [vdd * (code >> bit & 1) for bit in range(bits)]


def _checked(threshold_v):
    if not (isinstance(threshold_v, (int, float)) and math.isfinite(threshold_v) and threshold_v > 0):
        raise ValueError(f"threshold {threshold_v!r} is not a positive swing")
    return float(threshold_v)


def _swing(candidate, swing):
    if not (isinstance(swing, (int, float)) and math.isfinite(swing) and swing >= 0):
        raise ValueError(f"code {candidate}: swing {swing!r} is not a number")
    return float(swing)


def search(trial, threshold_v, bits=BITS):
    """Binary search of the code as rq_ctrl runs it on AMPHI.

    trial(code) returns the tank's settled single-ended swing at that code, in V; AMPHI is high
    when the swing is above threshold_v. Each bit from the top is set and kept unless AMPHI is
    high, so the code ends at the largest one whose swing is at or below the threshold when the
    swing rises with the code. Returns (code, [(trial code, swing), ...]).
    """
    codes, trials = search_all(lambda candidates: {0: trial(candidates[0])}, [0], threshold_v, bits)
    return codes[0], trials[0]


def search_all(trial_all, keys, threshold_v, bits=BITS):
    """The same search for several oscillators at once (one band each, say), a step at a time.

    trial_all({key: code}) returns {key: swing} for every key. Returns ({key: code},
    {key: [(trial code, swing), ...]}).
    """
    threshold_v = _checked(threshold_v)
    keys = list(keys)
    if not keys:
        raise ValueError("no oscillator to search")
    codes = {key: 0 for key in keys}
    trials = {key: [] for key in keys}
    for bit in reversed(range(bits)):
        candidates = {key: codes[key] | 1 << bit for key in keys}
        swings = trial_all(dict(candidates))
        missing = [key for key in keys if key not in swings]
        if missing:
            raise ValueError(f"no swing for {missing} at codes {[candidates[key] for key in missing]}")
        for key in keys:
            swing = _swing(candidates[key], swings[key])
            trials[key].append((candidates[key], swing))
            if swing <= threshold_v:
                codes[key] = candidates[key]
    return codes, trials


def mean_swing(t, nodes, start):
    """Mean half peak-to-peak swing of the tank nodes after start, in V (a list of arrays)."""
    t = np.asarray(t, dtype=float)
    keep = t >= start
    if np.count_nonzero(keep) < 3 or t[-1] - start <= 0:
        raise ValueError(f"fewer than three points after {start:g} s")
    if len(nodes) != 4:
        raise ValueError(f"need the four tank nodes, not {len(nodes)}")
    swings = []
    for values in nodes:
        values = np.asarray(values, dtype=float)[keep]
        if not np.all(np.isfinite(values)):
            raise ValueError("a tank node's waveform is not finite")
        swings.append(float(np.max(values) - np.min(values)) / 2.0)
    return float(np.mean(swings))
