"""Impulse sensitivity and phase noise"""

import math

import numpy as np

LARGEST_GAP = 2 * math.pi / 8


def cycle_weights(phases_rad):
    """Weights of samples at the given phases for a mean over one cycle.

    Each sample stands for half the gap to either neighbour on the circle, so
    uneven spacing is allowed. Phases must cover the cycle with no gap wider
    than an eighth of it.
    """
    phases = np.asarray(phases_rad, dtype=float)
    if phases.ndim != 1 or len(phases) < 8:
        raise ValueError(f"{phases.size} phases, need 8 or more over the cycle")
    if not np.all(np.isfinite(phases)):
        raise ValueError("non-finite phase")
    wrapped = np.mod(phases, 2 * math.pi)
    order = np.argsort(wrapped)
    ordered = wrapped[order]
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + 2 * math.pi]]))
    if gaps.max() > LARGEST_GAP:
        raise ValueError(f"phases leave a gap of {math.degrees(gaps.max()):.0f} deg in the cycle")
    weights_sorted = 0.5 * (gaps + np.roll(gaps, 1)) / (2 * math.pi)
    weights = np.empty_like(weights_sorted)
    weights[order] = weights_sorted
    return weights


def isf_from_kicks(kick_phases_rad, phase_shifts_rad, charge_c, qmax_c):
    """Impulse sensitivity function from small charge kicks.

    A charge q injected at oscillator phase x shifts the phase by
    Gamma(x) q / qmax, so Gamma = shift qmax / q. Returns the value per kick
    (in the order given), its rms and its mean over the cycle.
    """
    shifts = np.asarray(phase_shifts_rad, dtype=float)
    phases = np.asarray(kick_phases_rad, dtype=float)
    if shifts.shape != phases.shape:
        raise ValueError(f"{phases.size} kick phases against {shifts.size} phase shifts")
    if not np.all(np.isfinite(shifts)):
        raise ValueError("non-finite phase shift")
    if not (math.isfinite(charge_c) and charge_c != 0):
        raise ValueError(f"kick charge must be finite and non-zero, not {charge_c}")
    if not (math.isfinite(qmax_c) and qmax_c > 0):
        raise ValueError(f"qmax must be positive, not {qmax_c}")
    weights = cycle_weights(phases)

    values = shifts * qmax_c / charge_c
    rms = math.sqrt(float(np.sum(weights * values**2)))
    dc = float(np.sum(weights * values))
    return values, rms, dc


def phase_noise_dbc(gamma_squared_psd, qmax_c, offset_hz):
    """Phase noise L(offset) of a current noise source, in dBc/Hz.

    gamma_squared_psd is the cycle mean of Gamma(x)^2 S(x), with S the one-sided
    current noise density in A^2/Hz at phase x (cyclostationary noise folds into
    Gamma this way). Hajimiri and Lee's 1/f^2 result, with L half the one-sided
    phase density: L = mean(Gamma^2 S) / (2 qmax^2 (2 pi offset)^2). For noise that
    is slow against the carrier (flicker), pass Gamma_dc^2 S(offset) instead.
    """
    if not (math.isfinite(gamma_squared_psd) and gamma_squared_psd > 0):
        raise ValueError(f"noise power must be positive, not {gamma_squared_psd}")
    if not (math.isfinite(qmax_c) and qmax_c > 0):
        raise ValueError(f"qmax must be positive, not {qmax_c}")
    if not (math.isfinite(offset_hz) and offset_hz > 0):
        raise ValueError(f"offset must be positive, not {offset_hz}")
    omega = 2 * math.pi * offset_hz
    return 10 * math.log10(gamma_squared_psd / (2 * qmax_c**2 * omega**2))
