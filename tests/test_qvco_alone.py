"""Drawn core alone: its end-of-run figures"""

import math

import numpy as np
import pytest

import qvco_alone
from measure import tank


def record(i_lag_q=90.0, swings=(0.5, 0.5, 0.5, 0.5), frequency=3.3e9, start=20e-9, stop=30e-9, decay=None):
    """Four single-ended tank nodes at 1.8 V DC, I leading Q by i_lag_q degrees."""
    t = np.arange(start, stop, 1.0 / (200 * frequency))
    envelope = np.ones_like(t) if decay is None else np.exp(-(t - start) / decay)
    phase = 2 * math.pi * frequency * t
    shift = math.radians(i_lag_q)
    waves = {
        "ip": 1.8 + swings[0] * envelope * np.cos(phase),
        "in": 1.8 - swings[1] * envelope * np.cos(phase),
        "qp": 1.8 + swings[2] * envelope * np.cos(phase - shift),
        "qn": 1.8 - swings[3] * envelope * np.cos(phase - shift),
    }
    return {name: (t, v) for name, v in waves.items()}


def test_known_core():
    print("checking frequency, swing and quadrature of a known core")
    result = qvco_alone.figures(record(i_lag_q=88.0, swings=(0.5, 0.45, 0.5, 0.5)))
    assert result["f_high_ghz"] == pytest.approx(3.3, rel=1e-4)
    assert result["swing_end_v"] == pytest.approx(0.45, rel=1e-3)
    assert result["weakest"] == "in"
    assert result["quad_err_deg"] == pytest.approx(2.0, abs=0.05)


def test_weakest_node_in_either_order():
    print("checking that the weakest node is found wherever it is")
    first = qvco_alone.figures(record(swings=(0.3, 0.5, 0.6, 0.5)))
    second = qvco_alone.figures(record(swings=(0.6, 0.5, 0.3, 0.5)))
    assert first["swing_end_v"] == pytest.approx(0.3, rel=1e-3) and first["weakest"] == "ip"
    assert second["swing_end_v"] == pytest.approx(0.3, rel=1e-3) and second["weakest"] == "qp"


def test_decaying_core_reads_its_end():
    print("checking that a decaying swing reads its last 4 ns, not its start")
    result = qvco_alone.figures(record(swings=(0.4, 0.4, 0.4, 0.4), decay=5e-9))
    # the last 4 ns start at 26 ns, 6 ns after the start; the peak and trough half a cycle apart
    assert result["swing_end_v"] == pytest.approx(0.4 * math.exp(-6.15 / 5.0), rel=0.01)
    assert result["swing_end_v"] < 0.2


def test_wrong_mode_reads_180():
    print("checking that Q leading I reads as a 180 deg error")
    result = qvco_alone.figures(record(i_lag_q=-90.0))
    assert result["quad_err_deg"] == pytest.approx(180.0, abs=0.05)


def test_short_run_fails():
    print("checking that a run shorter than the window fails")
    with pytest.raises(ValueError):
        qvco_alone.figures(record(start=20e-9, stop=23e-9))


def test_missing_and_garbled_runs_fail(tmp_path, monkeypatch):
    print("checking that a missing or garbled run fails")
    from measure import waveform
    with pytest.raises(ValueError):
        qvco_alone.figures(waveform.read_wrdata(str(tmp_path / "alone"), qvco_alone.NAMES))
    (tmp_path / "alone").write_text("0 1.8 0 1.8 0 1.8 0 1.8\n1e-12 1.8 x 1.8 1e-12 1.8 1e-12 1.8\n")
    with pytest.raises(ValueError):
        qvco_alone.figures(waveform.read_wrdata(str(tmp_path / "alone"), qvco_alone.NAMES))
    with pytest.raises(KeyError):
        qvco_alone.figures({"ip": ([0.0, 1.0], [1.8, 1.8])})


def test_half_swing_window():
    print("checking the half swing over a window")
    t = np.linspace(0.0, 10e-9, 1001)
    v = np.where(t < 5e-9, 2.0 * np.sin(1e10 * t), 0.5 * np.sin(1e10 * t))
    assert tank.half_swing(t, v, 6e-9, 10e-9) == pytest.approx(0.5, rel=0.01)
    with pytest.raises(ValueError):
        tank.half_swing(t, v, 11e-9, 12e-9)
    with pytest.raises(ValueError):
        tank.smallest_swing({}, [], 0.0, 1.0)


def write_tanks(path, swings, stop=8e-9, frequency=3.3e9, decay=1e-9):
    """Four tank nodes whose swings grow to the given amplitudes from a decaying start."""
    t = np.arange(0.0, stop, 1.0 / (200 * frequency))
    envelope = 1 - 0.7 * np.exp(-t / decay)
    phase = 2 * math.pi * frequency * t
    columns = [t] + [1.8 + sign * swing * envelope * np.cos(phase - shift)
                     for swing, sign, shift in zip(swings, (1, -1, 1, -1), (0, 0, math.pi / 2, math.pi / 2))]
    np.savetxt(path, np.column_stack(columns))


def test_settled_swing_is_the_mean_of_four(tmp_path):
    from measure import qvco_bench
    path = tmp_path / "trial.txt"
    write_tanks(path, (0.50, 0.40, 0.60, 0.30))
    # the last 2 ns start at 6 ns, six time constants in: 0.45 V within 0.2 %
    assert qvco_bench.settled_swing(path, 8e-9) == pytest.approx(0.45, rel=3e-3)
    # a swing that has not settled reads below
    assert qvco_bench.mean_swing(qvco_bench.waveform.read_wrdata(str(path), qvco_bench.TANKS),
                                 qvco_bench.TANKS, 0.0, 1e-9) < 0.45


def test_settled_swing_refuses_a_short_or_missing_run(tmp_path):
    from measure import qvco_bench
    path = tmp_path / "trial.txt"
    write_tanks(path, (0.5, 0.5, 0.5, 0.5), stop=5e-9)
    with pytest.raises(ValueError):
        qvco_bench.settled_swing(path, 8e-9)
    with pytest.raises(ValueError):
        qvco_bench.settled_swing(tmp_path / "none.txt", 8e-9)
    with pytest.raises(ValueError):
        qvco_bench.mean_swing({"ip": ([0, 1, 2], [0, 1, 0])}, qvco_bench.TANKS, 0, 2)


def test_find_code_prints_trials_and_the_code(capsys):
    from measure import qvco_bench
    # swing 0.07 V a code step: 0.55 V is crossed between codes 7 (0.49) and 8 (0.56)
    code = qvco_bench.find_code(lambda c: 0.07 * c, 0.55, print)
    out = capsys.readouterr().out
    assert code == 7
    assert "amp_code = 7" in out and "code  8 swings 0.5600 V, AMPHI high" in out
    with pytest.raises(ValueError):
        qvco_bench.find_code(lambda c: float("nan"), 0.55, print)
