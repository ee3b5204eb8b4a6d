"""Lock figure tests"""

import math

import numpy as np
import pytest

from measure import lock
from measure.lock import track_agreement

TREF = 10e-9


def reference(count=60):
    return np.arange(count) * TREF


def test_track_offset_and_frequency_error():
    # divided clock 0.5 ns late at the first edge and 50 ppm slow: the error ramps
    ref = reference()
    div = 0.5e-9 + np.arange(60) * TREF * (1 + 50e-6)
    times, errors = lock.phase_error_track(ref, div)
    slope, intercept = np.polyfit(times, errors, 1)
    assert intercept == pytest.approx(0.5e-9, rel=1e-6)
    assert slope == pytest.approx(50e-6, rel=1e-6)


def test_track_leading_clock_is_negative():
    ref = reference()
    times, errors = lock.phase_error_track(ref, ref - 30e-12)
    assert np.allclose(errors, -30e-12)


def test_track_late_start_and_ratio():
    # the divided clock starts three cycles late and is given at 32 edges a cycle
    ref = reference()
    fast = 3 * TREF + 20e-12 + np.arange(32 * 50) * TREF / 32
    times, errors = lock.phase_error_track(ref, fast, ratio=32)
    assert times[0] == pytest.approx(3 * TREF)
    assert np.allclose(errors, 20e-12)


def test_track_past_half_period():
    # a ramp over more than one period stays unwrapped
    ref = reference()
    div = np.arange(60) * TREF * (1 + 0.01)
    times, errors = lock.phase_error_track(ref, div)
    assert errors[-1] == pytest.approx(59 * TREF * 0.01)


def test_figures_known():
    ref = reference()
    wobble = np.zeros(60)
    wobble[-20:] = 3e-12 * np.sin(np.arange(20) * 2 * math.pi / 10 + 0.5)
    wobble[45] = 7e-12
    figures = lock.lock_figures(ref, ref + 40e-12 + wobble)
    mean = 40e-12 + np.mean(wobble[-21:])
    assert figures["offset_ps"] == pytest.approx(mean * 1e12, abs=1e-6)
    assert figures["wander_ps"] == pytest.approx((40e-12 + 7e-12 - mean) * 1e12, abs=1e-6)


def test_figures_worst_in_both_orders():
    ref = reference()
    wobble = np.zeros(60)
    wobble[-10], wobble[-5] = 5e-12, -2e-12
    first = lock.lock_figures(ref, ref + wobble)["wander_ps"]
    wobble[-10], wobble[-5] = -2e-12, 5e-12
    second = lock.lock_figures(ref, ref + wobble)["wander_ps"]
    expected = 5 - 3 / 21
    assert first == pytest.approx(expected, abs=1e-6)
    assert second == pytest.approx(expected, abs=1e-6)


def test_figures_window_is_the_last_cycles():
    # an early excursion outside the last 20 cycles is not counted
    ref = reference()
    wobble = np.zeros(60)
    wobble[10] = 100e-12
    assert lock.lock_figures(ref, ref + wobble)["wander_ps"] == pytest.approx(0.0, abs=1e-6)


def test_figures_frequency_error():
    ref = reference()
    slow = lock.lock_figures(ref, np.arange(60) * TREF * (1 + 80e-6))
    fast = lock.lock_figures(ref, np.arange(60) * TREF * (1 - 30e-6))
    assert slow["freq_err_ppm"] == pytest.approx(80, rel=1e-3)
    assert fast["freq_err_ppm"] == pytest.approx(30, rel=1e-3)
    assert slow["wander_ps"] == pytest.approx(10 * TREF * 80e-6 * 1e12, rel=1e-3)


def test_figures_bad_input():
    ref = reference()
    with pytest.raises(ValueError):
        lock.lock_figures(ref[:15], ref[:15])
    with pytest.raises(ValueError):
        lock.lock_figures(ref, ref[::-1])
    broken = ref.copy()
    broken[7] = math.nan
    with pytest.raises(ValueError):
        lock.lock_figures(ref, broken)
    with pytest.raises(ValueError):
        lock.phase_error_track(ref, ref, ratio=0)


def test_track_agreement_known():
    run = np.array([10.0, 12.0, -480.0, -300.0, -100.0, 0.0]) * 1e-12
    model = run + np.array([1.0, -3.0, 50.0, -20.0, 5.0, 0.0]) * 1e-12
    before_s, after_pct = track_agreement(model, run, 2, 0.5e-9)
    assert before_s == pytest.approx(3e-12)
    assert after_pct == pytest.approx(10.0)
    # the same differences with the tracks swapped, and the largest on the other side of the step
    assert track_agreement(run, model, 2, -0.5e-9) == pytest.approx((3e-12, 10.0))
    before_s, after_pct = track_agreement(run + np.array([0, 40, 0, 0, 0, 0]) * 1e-12, run, 2, 0.5e-9)
    assert before_s == pytest.approx(40e-12) and after_pct == 0.0


def test_track_agreement_uses_the_shared_cycles_only():
    run = np.zeros(6)
    model = np.concatenate([np.zeros(6), [1e-9]])
    assert track_agreement(model, run, 2, 0.5e-9) == (0.0, 0.0)


@pytest.mark.parametrize("before, step, bad", [(0, 0.5e-9, False), (5, 0.5e-9, False), (2, 0.0, False), (2, 0.5e-9, True)])
def test_track_agreement_garbled_fails(before, step, bad):
    run = np.zeros(6)
    model = np.zeros(6)
    if bad:
        model[3] = np.nan
    with pytest.raises(ValueError):
        track_agreement(model, run, before, step)
