"""Spur helper tests"""

import math

import numpy as np
import pytest

from measure import spur

FREF = 100e6


def ripple(amplitude, rng):
    t = np.sort(rng.uniform(0, 400e-9, 60000))
    t[0], t[-1] = 0.0, 400e-9
    v = (0.95 + amplitude * np.sin(2 * math.pi * FREF * t + 0.3)
         + 0.02 * np.sin(2 * math.pi * 2 * FREF * t)
         + 0.01 * np.sin(2 * math.pi * 0.37 * FREF * t))
    return t, v


def test_tone_known():
    rng = np.random.default_rng(1)
    t, v = ripple(5e-3, rng)
    assert spur.tone_amplitude(t, v, FREF, 100e-9) == pytest.approx(5e-3, rel=0.03)
    t, v = ripple(2.5e-3, rng)
    assert spur.tone_amplitude(t, v, FREF, 100e-9) == pytest.approx(2.5e-3, rel=0.06)


def test_tone_other_frequency():
    rng = np.random.default_rng(2)
    t, v = ripple(5e-3, rng)
    assert spur.tone_amplitude(t, v, 2 * FREF, 100e-9) == pytest.approx(0.02, rel=0.01)


def test_tone_bad_input():
    rng = np.random.default_rng(3)
    t, v = ripple(5e-3, rng)
    with pytest.raises(ValueError):
        spur.tone_amplitude(t, v, FREF, 399e-9)
    with pytest.raises(ValueError):
        spur.tone_amplitude(t, v, 0.0, 100e-9)
    v[100] = math.nan
    with pytest.raises(ValueError):
        spur.tone_amplitude(t, v, FREF, 100e-9)


def test_fm_spur_known():
    # 5 mV at 240 MHz/V and 98 MHz: index 12.2e-3, sideband -44.3 dBc
    assert spur.fm_spur_dbc(5e-3, 240e6, 98e6) == pytest.approx(-44.26, abs=0.01)
    assert spur.fm_spur_dbc(10e-3, 240e6, 98e6) == pytest.approx(-44.26 + 6.02, abs=0.01)


def test_fm_spur_bad_input():
    with pytest.raises(ValueError):
        spur.fm_spur_dbc(0.0, 240e6, 98e6)
    with pytest.raises(ValueError):
        spur.fm_spur_dbc(5e-3, math.nan, 98e6)
