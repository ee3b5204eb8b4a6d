"""The amplitude code's search and the swing it reads"""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from measure import amplitude  # noqa: E402


def linear(per_code, offset=0.0):
    return lambda code: offset + per_code * code


# the search's known answers

def test_search_ends_at_largest_code_at_or_below_threshold():
    print("swing 0.04 V a code against 0.30 V: code 7 (0.28 V), code 8 is above")
    code, trials = amplitude.search(linear(0.04), 0.30)
    assert code == 7
    assert [trial for trial, _ in trials] == [8, 4, 6, 7]


def test_search_reaches_both_ends():
    print("a swing always above the threshold gives 0000, always below 1111")
    assert amplitude.search(linear(0.0, 1.0), 0.5)[0] == 0
    assert amplitude.search(linear(0.0, 0.1), 0.5)[0] == 15


@pytest.mark.parametrize("threshold, expected", [(0.1, 2), (0.33, 8), (0.6, 15)])
def test_search_against_several_thresholds(threshold, expected):
    print(f"threshold {threshold} V on 0.04 V a code gives {expected}")
    assert amplitude.search(linear(0.04), threshold)[0] == expected


def test_search_keeps_a_code_exactly_at_the_threshold():
    print("a swing equal to the threshold does not raise AMPHI")
    assert amplitude.search(linear(0.05), 0.25)[0] == 5


def test_search_all_runs_each_oscillator_on_its_own_curve():
    print("two bands at once: 0.04 and 0.08 V a code against 0.3 V give 7 and 3")
    curves = {0: linear(0.04), 1: linear(0.08)}
    calls = []

    def trial_all(codes):
        calls.append(dict(codes))
        return {key: curves[key](code) for key, code in codes.items()}

    codes, trials = amplitude.search_all(trial_all, [0, 1], 0.30)
    assert codes == {0: 7, 1: 3}
    assert len(calls) == 4
    assert calls[0] == {0: 8, 1: 8}


@pytest.mark.parametrize("threshold", [0.0, -0.1, float("nan"), "0.5", None])
def test_search_refuses_a_bad_threshold(threshold):
    with pytest.raises(ValueError):
        amplitude.search(linear(0.04), threshold)


@pytest.mark.parametrize("swing", [float("nan"), -0.1, None, "0.3"])
def test_search_refuses_a_bad_swing(swing):
    with pytest.raises(ValueError):
        amplitude.search(lambda code: swing, 0.3)


def test_search_all_refuses_a_missing_swing():
    with pytest.raises(ValueError):
        amplitude.search_all(lambda codes: {0: 0.1}, [0, 1], 0.3)


def test_code_levels():
    print("code 0101 at 1.8 V: A0 and A2 high")
    assert amplitude.code_levels(5, 1.8) == [1.8, 0.0, 1.8, 0.0]
    with pytest.raises(ValueError):
        amplitude.code_levels(16, 1.8)
    with pytest.raises(ValueError):
        amplitude.code_levels(-1, 1.8)


# the swing a trial reads

def tank(amplitudes, decay=True):
    t = np.linspace(0, 12e-9, 12001)
    envelope = 1 + (2.0 * np.exp(-t / 1e-9) if decay else 0)
    return t, [1.8 + a * envelope * np.sin(2 * math.pi * 3.2e9 * t + k * math.pi / 2)
               for k, a in enumerate(amplitudes)]


def test_mean_swing_of_four_sines_after_a_decaying_start():
    print("0.40, 0.50, 0.60 and 0.50 V after a start three times as large: 0.50 V over the last 2 ns")
    t, nodes = tank([0.40, 0.50, 0.60, 0.50])
    assert amplitude.mean_swing(t, nodes, 10e-9) == pytest.approx(0.50, rel=2e-3)


def test_mean_swing_reads_the_start_if_asked():
    print("read from the start, the decaying start shows: far above 0.5 V")
    t, nodes = tank([0.5] * 4)
    assert amplitude.mean_swing(t, nodes, 0.0) > 1.2


def test_mean_swing_refuses_missing_or_short_waveforms():
    t, nodes = tank([0.5] * 4)
    with pytest.raises(ValueError):
        amplitude.mean_swing(t, nodes[:3], 10e-9)
    with pytest.raises(ValueError):
        amplitude.mean_swing(t, nodes, 13e-9)
    broken = [node.copy() for node in nodes]
    broken[2][-5] = np.nan
    with pytest.raises(ValueError):
        amplitude.mean_swing(t, broken, 10e-9)


# the start-up gain from the envelope

from measure.tank import envelope_rate, startup_gain  # noqa: E402


def ringing(rate, start=1e-3, stop=16e-9, frequency=3.2e9):
    t = np.linspace(0, stop, int(stop * frequency * 100))
    return t, start * np.exp(rate * t) * np.sin(2 * math.pi * frequency * t)


@pytest.mark.parametrize("rate", [0.4e9, -1.3e9])
def test_envelope_rate_of_a_known_exponential(rate):
    print(f"a sine whose envelope goes as exp({rate / 1e9:+.1f} t/ns)")
    t, v = ringing(rate)
    low, high = (2e-3, 50e-3) if rate > 0 else (1e-7, 1e-3)
    assert envelope_rate(t, v, low, high) == pytest.approx(rate, rel=0.01)


def test_envelope_rate_needs_peaks_in_its_span():
    t, v = ringing(0.4e9)
    with pytest.raises(ValueError):
        envelope_rate(t, v, 1.0, 2.0)
    with pytest.raises(ValueError):
        envelope_rate(t, v[:-1], 2e-3, 50e-3)


def test_startup_gain_known_answer_and_order():
    print("growth 0.5 /ns against a decay of 1.25 /ns: gain 1.4; the rates swapped are refused")
    assert startup_gain(0.5e9, -1.25e9) == pytest.approx(1.4)
    assert startup_gain(-0.25e9, -1.25e9) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        startup_gain(-1.25e9, 0.5e9)
    with pytest.raises(ValueError):
        startup_gain(float("nan"), -1e9)
