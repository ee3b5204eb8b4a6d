"""Tone and spur figures"""

import math

import numpy as np


def tone_amplitude(t, v, f, start):
    """Peak amplitude of the tone at f in v after start.

    The record is resampled uniformly over the whole periods of f that fit after
    start, and one DFT bin is taken with no window: over whole periods the bin
    holds the tone alone, free of DC and of the tone's harmonics.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise ValueError("t and v must be 1-D arrays of equal length")
    if not f > 0:
        raise ValueError(f"tone frequency must be positive, not {f}")
    if not np.all(np.isfinite(v)):
        raise ValueError("non-finite samples")

    # take whole periods
    periods = math.floor((t[-1] - start) * f * (1 + 1e-12))
    if start < t[0] or periods < 1:
        raise ValueError(f"no whole period of {f:g} Hz between {start:g} s and {t[-1]:g} s")
    stop = start + periods / f
    inside = np.count_nonzero((t >= start) & (t <= stop))
    count = max(64 * periods, 2 * inside)

    # resample and take one bin
    grid = start + np.arange(count) * (stop - start) / count
    samples = np.interp(grid, t, v)
    phasor = np.sum(samples * np.exp(-2j * math.pi * f * (grid - start)))
    return 2 * abs(phasor) / count


def fm_spur_dbc(ripple_peak_v, kvco_hz_per_v, fmod_hz):
    """Sideband of a small sinusoidal ripple on the control voltage, in dBc.

    Narrow-band FM: the index is Kvco Vpk / fmod and each sideband is half of it.
    """
    for name, value in (("ripple", ripple_peak_v), ("Kvco", kvco_hz_per_v), ("fmod", fmod_hz)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, not {value}")
    return 20 * math.log10(kvco_hz_per_v * ripple_peak_v / (2 * fmod_hz))
