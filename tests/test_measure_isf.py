"""Impulse sensitivity tests"""

import math

import numpy as np
import pytest

from measure import isf

QMAX = 1e-12
CHARGE = 2e-15


def kicks(count=24, jitter=0.0, rng=None):
    phases = 2 * math.pi * np.arange(count) / count
    if jitter:
        phases = phases + rng.uniform(-jitter, jitter, count)
    gamma = 0.2 + 0.8 * np.cos(phases + 0.4)
    return phases, gamma * CHARGE / QMAX


def test_isf_known():
    phases, shifts = kicks()
    values, rms, dc = isf.isf_from_kicks(phases, shifts, CHARGE, QMAX)
    assert values[0] == pytest.approx(0.2 + 0.8 * math.cos(0.4))
    assert dc == pytest.approx(0.2, abs=1e-9)
    assert rms == pytest.approx(math.sqrt(0.2**2 + 0.8**2 / 2), rel=1e-9)


def test_isf_uneven_and_shuffled():
    rng = np.random.default_rng(4)
    phases, shifts = kicks(count=36, jitter=0.05, rng=rng)
    order = rng.permutation(len(phases))
    values, rms, dc = isf.isf_from_kicks(phases[order], shifts[order], CHARGE, QMAX)
    assert np.allclose(values, shifts[order] * QMAX / CHARGE)
    assert dc == pytest.approx(0.2, abs=0.01)
    assert rms == pytest.approx(math.sqrt(0.2**2 + 0.8**2 / 2), rel=0.01)


def test_isf_charge_scale_and_sign():
    phases, shifts = kicks()
    _, rms, dc = isf.isf_from_kicks(phases, shifts, 2 * CHARGE, QMAX)
    assert dc == pytest.approx(0.1, abs=1e-9)
    _, rms_negative, dc_negative = isf.isf_from_kicks(phases, -shifts, -CHARGE, QMAX)
    assert dc_negative == pytest.approx(0.2, abs=1e-9)


def test_isf_bad_input():
    phases, shifts = kicks()
    with pytest.raises(ValueError):
        isf.isf_from_kicks(phases[:-1], shifts, CHARGE, QMAX)
    with pytest.raises(ValueError):
        isf.isf_from_kicks(phases[:12], shifts[:12], CHARGE, QMAX)
    with pytest.raises(ValueError):
        isf.isf_from_kicks(phases, shifts, 0.0, QMAX)
    shifts[3] = math.nan
    with pytest.raises(ValueError):
        isf.isf_from_kicks(phases, shifts, CHARGE, QMAX)


def test_phase_noise_known():
    # Gamma rms 0.5, 1e-22 A^2/Hz, qmax 1 pC, 1 MHz: 0.25e-22 / (2e-24 (2 pi 1e6)^2)
    value = isf.phase_noise_dbc(0.25 * 1e-22, 1e-12, 1e6)
    assert value == pytest.approx(-124.99, abs=0.01)
    assert isf.phase_noise_dbc(0.25 * 1e-22, 1e-12, 1e7) == pytest.approx(value - 20, abs=1e-9)
    assert isf.phase_noise_dbc(0.25 * 1e-22, 2e-12, 1e6) == pytest.approx(value - 6.02, abs=0.01)


def test_phase_noise_bad_input():
    with pytest.raises(ValueError):
        isf.phase_noise_dbc(0.0, 1e-12, 1e6)
    with pytest.raises(ValueError):
        isf.phase_noise_dbc(1e-23, 1e-12, -1e6)
