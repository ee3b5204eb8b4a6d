"""Lock figures from reference and divided-clock edges"""

import math

import numpy as np
from scipy import optimize

from . import charge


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


def _period(ref_edges, index):
    """The reference period around edge index, from its neighbours."""
    if index + 1 < len(ref_edges):
        return ref_edges[index + 1] - ref_edges[index]
    return ref_edges[index] - ref_edges[index - 1]


def cycle_bounds(ref_edges, cycles):
    """Bounds of the first cycles reference cycles: each from half a period before its edge to
    half a period before the next."""
    ref_edges = _edges("reference", ref_edges)
    if cycles < 1 or cycles >= len(ref_edges):
        raise ValueError(f"{len(ref_edges)} reference edges do not cover {cycles} cycles")
    bounds = [ref_edges[0] - 0.5 * _period(ref_edges, 0)]
    bounds += [edge - 0.5 * (edge - before) for before, edge in zip(ref_edges[:cycles], ref_edges[1:cycles + 1])]
    return np.array(bounds)


def count_error(ref_edges, div_edges, cycles):
    """|divided edges - cycles| over the first cycles reference cycles (cycle_bounds)."""
    bounds = cycle_bounds(ref_edges, cycles)
    div_edges = _edges("divided clock", div_edges)
    count = int(np.count_nonzero((div_edges >= bounds[0]) & (div_edges < bounds[-1])))
    return abs(count - cycles)


def cycle_errors(ref_edges, div_edges, cycles):
    """Divided edge minus reference edge (s) at the first cycles + 1 reference edges, each
    against the nearest divided edge, which must lie within half a period."""
    ref_edges = _edges("reference", ref_edges)
    div_edges = _edges("divided clock", div_edges)
    if len(ref_edges) < cycles + 1:
        raise ValueError(f"{len(ref_edges)} reference edges, need {cycles + 1}")
    errors = []
    for k in range(cycles + 1):
        nearest = div_edges[np.argmin(np.abs(div_edges - ref_edges[k]))]
        error = nearest - ref_edges[k]
        if abs(error) >= 0.5 * _period(ref_edges, k):
            raise ValueError(f"no divided edge within half a period of reference edge {k}")
        errors.append(error)
    return np.array(errors)


def twin_difference(on_time, late, cycles, advance):
    """The late run's phase error less the on-time run's, cycle by cycle: each run is a pair
    (reference edges, divided edges), one run's reference `advance` seconds ahead of the other's
    at every edge. Returns the cycles' times from the first reference edge of the on-time run,
    both runs' errors and their difference (s)."""
    if not advance > 0:
        raise ValueError(f"advance {advance!r} s: must be positive")
    on_ref, late_ref = (_edges(f"{name} reference", pair[0]) for name, pair in (("on-time", on_time),
                                                                            ("late", late)))
    if min(len(on_ref), len(late_ref)) < cycles + 1:
        raise ValueError(f"the runs hold {len(on_ref)} and {len(late_ref)} reference edges, need {cycles + 1}")
    shift = np.abs(on_ref[:cycles + 1] - late_ref[:cycles + 1])
    if np.max(np.abs(shift - advance)) > 0.05 * advance:
        raise ValueError(f"the runs' reference edges are {shift.min() * 1e12:.1f} to {shift.max() * 1e12:.1f} ps"
                         f" apart, not {advance * 1e12:g} ps")
    on_errors = cycle_errors(on_ref, on_time[1], cycles)
    late_errors = cycle_errors(late_ref, late[1], cycles)
    return on_ref[:cycles + 1] - on_ref[0], on_errors, late_errors, late_errors - on_errors


def window_charge(t, current, ref_edges, cycles):
    """Charge (C) that a current carries over the first cycles reference cycles (cycle_bounds),
    the first from the record's start if that comes later."""
    bounds = cycle_bounds(ref_edges, cycles)
    return charge.integrate(t, current, max(bounds[0], float(np.asarray(t)[0])), bounds[-1])


def cycle_charges(t, current, ref_edges, cycles):
    """Charge (C) of each of the first cycles reference cycles (cycle_bounds), the first from
    the record's start if that comes later."""
    bounds = cycle_bounds(ref_edges, cycles)
    bounds[0] = max(bounds[0], float(np.asarray(t)[0]))
    return np.array([charge.integrate(t, current, low, high) for low, high in zip(bounds[:-1], bounds[1:])])


def correction_sign(charge_difference, rising):
    """+1 when a charge into VCTRL moves the oscillator toward a higher frequency, -1 when away;
    rising: the frequency rises with VCTRL."""
    if not math.isfinite(charge_difference) or charge_difference == 0:
        raise ValueError(f"no sign from a charge difference of {charge_difference!r} C")
    return 1 if (charge_difference > 0) == bool(rising) else -1


def correction_share(charge_difference, icp, step, cycles):
    """A charge difference as a share of `cycles` reference cycles of full correction, cycles x
    icp x step."""
    for name, value in (("icp", icp), ("step", step)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} {value!r}: must be positive")
    if not math.isfinite(charge_difference):
        raise ValueError(f"charge difference {charge_difference!r} C is not finite")
    return charge_difference / (cycles * icp * step)


def locked_offset(q0, icp_up, icp_down):
    """Divided edge minus reference edge (s) at which a cycle's net charge is zero, from the net
    charge q0 (C, + into VCTRL) of an aligned cycle: a late divided clock adds up current, an
    early one down current."""
    for name, value in (("icp_up", icp_up), ("icp_down", icp_down)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} {value!r}: must be positive")
    if not math.isfinite(q0):
        raise ValueError(f"aligned charge {q0!r} C is not finite")
    return -q0 / (icp_down if q0 > 0 else icp_up)


def charge_offset(errors, charges):
    """Pump gain (A) and the phase error (s) at which a cycle's net charge is zero, by a line
    through each cycle's (phase error, charge)."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.ndim != 1 or len(errors) < 3:
        raise ValueError("need three or more cycles, one charge each")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))) or np.ptp(errors) <= 0:
        raise ValueError("need finite charges at different phase errors")
    gain, intercept = np.polyfit(errors, charges, 1)
    if gain == 0:
        raise ValueError("the net charge does not follow the phase error")
    return float(gain), float(-intercept / gain)


def error_response(times, natural, damping, step, delay=0.0):
    """Phase error after a reference phase step of a second-order type-II loop that answers
    `delay` seconds late: step until then, then step s / (s^2 + 2 zeta wn s + wn^2)."""
    times = np.maximum(np.asarray(times, dtype=float) - delay, 0.0)
    if not (natural > 0 and damping > 0 and delay >= 0):
        raise ValueError(f"natural frequency {natural!r}, damping {damping!r} and delay {delay!r}: must be positive")
    root = np.sqrt(complex(damping * damping - 1))
    if abs(root) < 1e-6:
        return step * (1 - natural * times) * np.exp(-natural * times)
    s1, s2 = natural * (-damping + root), natural * (-damping - root)
    return step * np.real((s1 * np.exp(s1 * times) - s2 * np.exp(s2 * times)) / (s1 - s2))


def fit_error_response(times, errors, step):
    """Natural frequency (rad/s), damping and delay (s) of error_response fitted to a step
    response that starts at `step` at times[0], and the fit's rms residual (s)."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or len(times) < 5:
        raise ValueError("need five or more (time, error) points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))) or np.any(np.diff(times) <= 0):
        raise ValueError("times must be finite and rising, errors finite")
    if not (math.isfinite(step) and step):
        raise ValueError(f"step {step!r}: none")
    span = times - times[0]
    longest = span[-1] / 3

    def residual(parameters):
        natural, damping, delay = math.exp(parameters[0]), math.exp(parameters[1]), parameters[2]
        return (error_response(span, natural, damping, step, delay) - errors) / abs(step)

    # start from the best of a coarse grid, then refine; natural frequency and damping in logs
    grid = [(math.log(2 * math.pi * cycles / span[-1]), math.log(damping), share * longest)
            for cycles in (0.05, 0.1, 0.2, 0.4, 0.8, 1.6) for damping in (0.3, 0.5, 0.7, 1.0, 1.5, 2.5)
            for share in (0.0, 0.3)]
    start = min(grid, key=lambda p: float(np.sum(residual(p) ** 2)))
    found = optimize.least_squares(residual, start, bounds=([-np.inf, -np.inf, 0.0], [np.inf, np.inf, longest]),
                                   xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not found.success:
        raise ValueError(f"the step response fit failed: {found.message}")
    natural, damping, delay = math.exp(found.x[0]), math.exp(found.x[1]), float(found.x[2])
    rms = float(np.sqrt(np.mean((found.fun * abs(step)) ** 2)))
    return natural, damping, delay, rms


def closed_loop_bandwidth(natural, damping):
    """-3 dB bandwidth (rad/s) of H(s) = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    if not (natural > 0 and damping > 0):
        raise ValueError(f"natural frequency {natural!r} and damping {damping!r} must be positive")
    b = 1 + 2 * damping * damping
    return natural * math.sqrt(b + math.sqrt(b * b + 1))


def agreement_pct(model, run, step):
    """Largest difference of two step responses, cycle by cycle, as a share of the step (%)."""
    model = np.asarray(model, dtype=float)
    run = np.asarray(run, dtype=float)
    if model.ndim != 1 or model.shape != run.shape or len(model) < 2:
        raise ValueError(f"responses of {model.shape} and {run.shape} cycles: need equal lengths of two or more")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(run))):
        raise ValueError("non-finite response")
    if not step:
        raise ValueError("no step")
    return 100 * float(np.max(np.abs(model - run))) / abs(step)
