"""Lock figures from reference and divided-clock edges"""

import numpy as np


def _edges(name, edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2:
        raise ValueError(f"{name}: need at least two edges")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name}: non-finite edge time")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name}: edge times must rise")
    return edges


def phase_error_track(ref_edges, div_edges, ratio=1):
    """Phase error per reference cycle, in seconds: divided edge minus reference edge.

    The first divided edge is paired with the nearest reference edge, then edges
    are paired in order (every ratio-th divided edge), so the error is unwrapped:
    a frequency error shows as a ramp, never as a jump of one period. Positive
    means the divided clock lags. Returns (reference edge times, errors).
    """
    ref_edges = _edges("reference", ref_edges)
    div_edges = _edges("divided clock", div_edges)
    if int(ratio) != ratio or ratio < 1:
        raise ValueError(f"ratio must be a positive whole number, not {ratio}")
    ratio = int(ratio)

    # pair the first divided edge
    first = int(np.argmin(np.abs(ref_edges - div_edges[0])))

    # pair the rest in order
    divided = div_edges[::ratio]
    count = min(len(ref_edges) - first, len(divided))
    if count < 2:
        raise ValueError("fewer than two paired edges")
    times = ref_edges[first : first + count]
    return times, divided[:count] - times


def lock_figures(ref_edges, div_edges, last=20, ratio=1):
    """Wander, frequency error and mean offset over the last reference cycles.

    wander_ps: peak deviation of the divided edge from its mean offset to the
    reference over the last `last` cycles (last + 1 edges); freq_err_ppm:
    |f_div / (ratio f_ref) - 1| over the same cycles; offset_ps: the mean offset.
    """
    times, errors = phase_error_track(ref_edges, div_edges, ratio)
    if len(times) < last + 1:
        raise ValueError(f"{len(times)} paired edges, need {last + 1} for {last} cycles")
    times = times[-(last + 1) :]
    errors = errors[-(last + 1) :]

    # mean offset and wander
    offset = float(np.mean(errors))
    wander = float(np.max(np.abs(errors - offset)))

    # frequency over the same cycles
    ref_span = times[-1] - times[0]
    div_span = ref_span + errors[-1] - errors[0]
    freq_err = abs(ref_span / div_span - 1)
    return {"wander_ps": wander * 1e12, "freq_err_ppm": freq_err * 1e6, "offset_ps": offset * 1e12}


def track_agreement(model_errors, run_errors, before, step):
    """Two phase-error tracks from the same start, cycle by cycle, the reference stepped by
    `step` seconds at cycle `before`: the largest difference before the step (s) and after it
    (as a share of the step, %), over the cycles both tracks hold."""
    model_errors = np.asarray(model_errors, dtype=float)
    run_errors = np.asarray(run_errors, dtype=float)
    count = min(len(model_errors), len(run_errors))
    if not 0 < before < count - 2:
        raise ValueError(f"step at cycle {before} of {count} shared cycles")
    if not step:
        raise ValueError("no reference step")
    if not np.all(np.isfinite(model_errors[:count])) or not np.all(np.isfinite(run_errors[:count])):
        raise ValueError("non-finite phase error")
    difference = np.abs(model_errors[:count] - run_errors[:count])
    return float(np.max(difference[:before])), 100 * float(np.max(difference[before:])) / abs(step)
