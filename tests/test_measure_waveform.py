"""Waveform helper tests"""

import math

import numpy as np
import pytest

from measure import waveform

F = 3.2e9


def sine(phase_deg=0.0, f=F, cycles=40, points=97, offset=0.9, amplitude=0.3):
    t = np.linspace(0, cycles / f, cycles * points + 1)
    return t, offset + amplitude * np.sin(2 * math.pi * f * t - math.radians(phase_deg))


# read_wrdata

def write(path, rows, header=None):
    with open(path, "w") as handle:
        if header:
            handle.write(header + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def test_read_pairs(tmp_path):
    path = tmp_path / "pairs.txt"
    t = np.arange(5) * 1e-12
    write(path, np.column_stack([t, t * 2, t, t * 3]))
    data = waveform.read_wrdata(str(path), ["a", "b"])
    assert np.allclose(data["a"][1], t * 2)
    assert np.allclose(data["b"][1], t * 3)
    assert np.allclose(data["b"][0], t)


def test_read_single_scale_with_header(tmp_path):
    path = tmp_path / "single.txt"
    t = np.arange(5) * 1e-12
    write(path, np.column_stack([t, t + 1, t + 2, t + 3]), header=" time v(a) v(b) v(c)")
    data = waveform.read_wrdata(str(path), ["a", "b", "c"])
    assert np.allclose(data["c"][1], t + 3)
    assert np.allclose(data["a"][0], t)


def test_read_missing(tmp_path):
    with pytest.raises(ValueError):
        waveform.read_wrdata(str(tmp_path / "absent.txt"), ["a"])


def test_read_garbled(tmp_path):
    path = tmp_path / "garbled.txt"
    write(path, [[0, 1], [1e-12, 2], [2e-12, 3]])
    with open(path, "a") as handle:
        handle.write("3e-12 nan(ind)x\n")
    with pytest.raises(ValueError):
        waveform.read_wrdata(str(path), ["a"])


def test_read_wrong_columns(tmp_path):
    path = tmp_path / "three.txt"
    write(path, [[0, 1, 2], [1, 2, 3], [2, 3, 4]])
    with pytest.raises(ValueError):
        waveform.read_wrdata(str(path), ["a", "b", "c"])


def test_read_short_and_ragged(tmp_path):
    short = tmp_path / "short.txt"
    write(short, [[0, 1]])
    with pytest.raises(ValueError):
        waveform.read_wrdata(str(short), ["a"])
    ragged = tmp_path / "ragged.txt"
    write(ragged, [[0, 1], [1, 2], [2, 3]])
    with open(ragged, "a") as handle:
        handle.write("3 4 5\n")
    with pytest.raises(ValueError):
        waveform.read_wrdata(str(ragged), ["a"])


def test_read_time_backwards(tmp_path):
    path = tmp_path / "backwards.txt"
    write(path, [[0, 1], [2, 2], [1, 3]])
    with pytest.raises(ValueError):
        waveform.read_wrdata(str(path), ["a"])


# crossings and frequency

def test_crossings_rise_and_fall():
    t, v = sine()
    rise = waveform.crossings(t, v, 0.9, "rise")
    fall = waveform.crossings(t, v, 0.9, "fall")
    # sin rises through its mid level at k/F and falls at (k + 1/2)/F
    assert np.allclose(rise[:5] * F, np.arange(1, 6), atol=2e-3)
    assert np.allclose(fall[:5] * F, np.arange(5) + 0.5, atol=2e-3)


def test_crossings_bad_edge():
    t, v = sine()
    with pytest.raises(ValueError):
        waveform.crossings(t, v, 0.9, "up")


def test_frequency_known():
    t, v = sine(f=3.136e9)
    assert waveform.frequency(t, v, 0.9) == pytest.approx(3.136e9, rel=1e-5)
    t, v = sine(f=1.6e9)
    assert waveform.frequency(t, v, 0.9, start=5e-9) == pytest.approx(1.6e9, rel=1e-5)


def test_frequency_needs_edges():
    t, v = sine()
    with pytest.raises(ValueError):
        waveform.frequency(t, v, 2.0)
    with pytest.raises(ValueError):
        waveform.frequency(t, v, 0.9, start=t[-1])


# edge offsets and lag

def test_edge_offsets():
    offsets = waveform.edge_offsets([0.0, 10.0, 20.0, 30.0], [3.0, 14.0, 20.0])
    assert np.allclose(offsets, [3.0, 4.0, 0.0])


@pytest.mark.parametrize("lag", [90.0, 30.0, 270.0, 200.0])
def test_lag_known(lag):
    t, i = sine()
    t, q = sine(phase_deg=lag)
    assert waveform.lag_deg(t, i, q, 0.9) == pytest.approx(lag, abs=0.05)


def test_lag_both_orders():
    t, i = sine()
    t, q = sine(phase_deg=90.0)
    assert waveform.lag_deg(t, i, q, 0.9) == pytest.approx(90.0, abs=0.05)
    assert waveform.lag_deg(t, q, i, 0.9) == pytest.approx(270.0, abs=0.05)


def test_lag_near_wrap():
    # delays alternating just below and just above one period average to 0, not 180
    t, i = sine()
    t, q = sine(phase_deg=-1.0)
    t2, q2 = sine(phase_deg=1.0)
    mixed = np.where((t * F).astype(int) % 2 == 0, q, q2)
    result = waveform.lag_deg(t, i, mixed, 0.9, start=0.5 / F)
    assert min(result, 360.0 - result) < 1.5


def test_lag_no_edges():
    t, i = sine()
    with pytest.raises(ValueError):
        waveform.lag_deg(t, i, i, 5.0)


def test_phasor_known_tone():
    print("checking the phasor of a known tone")
    t = np.linspace(0.0, 10e-9, 20001)
    v = 0.3 * np.cos(2 * np.pi * 1e9 * t - np.pi / 3) + 0.1 * np.cos(2 * np.pi * 2e9 * t)
    value = waveform.phasor(t, v, 1e9, 1e-9)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(value) == pytest.approx(-np.pi / 3, abs=1e-3)
    with pytest.raises(ValueError):
        waveform.phasor(t, v, 1e9, 9.5e-9)
