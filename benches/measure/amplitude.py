"""The amplitude code that rq_ctrl's search reaches"""

import math

BITS = 4
START_CODE = 1 << (BITS - 1)


def code_levels(code, vdd, bits=BITS):
    """Levels of A0..A(bits-1) for a code, in V."""
    if not 0 <= code < 1 << bits:
        raise ValueError(f"amplitude code {code} is outside 0..{(1 << bits) - 1}")
    return [vdd * (code >> bit & 1) for bit in range(bits)]


def search(trial, threshold_v, bits=BITS):
    """Binary search of the code as rq_ctrl runs it on AMPHI.

    trial(code) returns the tank's settled single-ended swing at that code, in V; AMPHI is high
    when the swing is above threshold_v. Each bit from the top is set and kept unless AMPHI is
    high, so the code ends at the largest one whose swing is at or below the threshold when the
    swing rises with the code. Returns (code, [(trial code, swing), ...]).
    """
    if not (isinstance(threshold_v, (int, float)) and math.isfinite(threshold_v) and threshold_v > 0):
        raise ValueError(f"threshold {threshold_v!r} is not a positive swing")
    code, trials = 0, []
    for bit in reversed(range(bits)):
        candidate = code | 1 << bit
        swing = trial(candidate)
        if not (isinstance(swing, (int, float)) and math.isfinite(swing) and swing >= 0):
            raise ValueError(f"code {candidate}: swing {swing!r} is not a number")
        trials.append((candidate, swing))
        if swing <= threshold_v:
            code = candidate
    return code, trials
