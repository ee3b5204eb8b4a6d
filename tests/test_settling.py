"""Settling run"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import settling  # noqa: E402

RATIO = 32
FNOM = 3.2e9
TABLE = [(0.5, 3.0e9), (0.95, 3.2e9), (1.35, 3.3e9)]


def table_frequency(v):
    volts, frequency = zip(*TABLE)
    return float(np.interp(v, volts, frequency))


def run_integrator(folder, control, end, delay=0.82e-9, start=2e-9):
    """The phase integrator alone on a VCTRL source through 1 kOhm; its divided edges."""
    deck = "\n".join([
        "* phase integrator alone",
        ".func tuning(v) = pwl(v, " + ", ".join(f"{v:g}, {f:g}" for v, f in TABLE) + ")",
        settling.INTEGRATOR.read_text(),
        "VDD VDD 0 1.8",
        f"VC SC 0 {control}",
        "RC SC VCTRL 1k",
        f"XOSC VDD 0 VCTRL DIVCK rq_phase_integrator fnom={FNOM:g} ratio={RATIO} delay={delay:g}"
        f" start={start:g}",
        "CL DIVCK 0 15f",
        ".ic v(xosc.ph)=0",
        ".control", "set num_threads=1", "set wr_singlescale",
        f"tran 1p {end:g} 0 2p", "wrdata edges.dat v(divck) v(vctrl)", ".endc", ".end", ""])
    (folder / "integrator.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "integrator.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    data = settling.waveform.read_wrdata(folder / "edges.dat", ["divck", "vctrl"])
    t, v = data["divck"]
    return settling.waveform.crossings(t, v, 0.9, "rise")


def test_integrator_frequency_follows_its_table(tmp_path):
    print("checking the phase integrator's frequency against its table")
    for control in (0.7, 1.2):
        edges = run_integrator(tmp_path, control, 300e-9)
        measured = RATIO * (len(edges) - 3) / (edges[-1] - edges[2])
        print(f"  VCTRL {control} V: {measured / 1e9:.5f} GHz against {table_frequency(control) / 1e9:.5f}")
        assert measured == pytest.approx(table_frequency(control), rel=2e-5)


def test_integrator_edges_follow_a_phase_ramp(tmp_path):
    print("checking the divided edges against an analytic phase ramp")
    rate = 1e6
    ramp = f"PWL(0 0.6 300n {0.6 + 300e-9 * rate:g})"
    delay = 0.82e-9
    edges = run_integrator(tmp_path, ramp, 300e-9, delay=delay)

    # VCTRL follows the ramp through 1 kOhm and the integrator's 3.26 pF
    tau = 1e3 * 3.26e-12
    gain = (TABLE[1][1] - TABLE[0][1]) / (TABLE[1][0] - TABLE[0][0])
    f0 = table_frequency(0.6)

    def phase(t):
        lagged = t**2 / 2 - tau * t + tau**2 * (1 - math.exp(-t / tau))
        excess = ((f0 - FNOM) * t + gain * rate * lagged) / RATIO
        frequency = f0 + gain * rate * (t - tau * (1 - math.exp(-t / tau)))
        return FNOM / RATIO * (t - 2e-9) + excess - (frequency - FNOM) * delay / RATIO

    expected = []
    for edge in edges:
        k = round(phase(edge))
        low, high = edge - 2e-9, edge + 2e-9
        for _ in range(80):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if phase(middle) < k else (low, middle)
        expected.append(low)
    expected = np.array(expected)
    lag = edges - expected
    print(f"  output network delay {np.mean(lag) * 1e12:.2f} ps, spread {np.ptp(lag) * 1e12:.3f} ps")
    assert 10e-12 < np.mean(lag) < 80e-12
    assert np.ptp(lag) < 1e-12


def test_filter_fit_recovers_r_c1_c2():
    print("checking the filter fit on a known impedance")
    frequency = np.logspace(3, 8, 101)
    s = 2j * math.pi * frequency
    for r, c1, c2 in ((10e3, 100e-12, 1.0e-12), (20e3, 50e-12, 2.0e-12)):
        impedance = 1 / (s * c2 + s * c1 / (1 + s * r * c1))
        values = settling.filter_fit(frequency, impedance)
        assert values["r"] == pytest.approx(r, rel=1e-6)
        assert values["c1"] == pytest.approx(c1, rel=1e-6)
        assert values["c2"] == pytest.approx(c2, rel=1e-6)


def test_filter_fit_rejects_bad_input():
    print("checking the filter fit on garbled impedance")
    frequency = np.logspace(3, 8, 11)
    with pytest.raises(ValueError):
        settling.filter_fit(frequency, np.full(11, np.nan + 0j))
    with pytest.raises(ValueError):
        settling.filter_fit(frequency[:2], np.ones(2) + 0j)
    with pytest.raises(ValueError):
        settling.filter_fit(frequency, -1j / (2 * math.pi * frequency * 1e-12) * -1)


def test_slope_and_curve_checks():
    print("checking the static Kvco read off a fitted curve")
    fit = {"bands": {3: ((0.5, 0.95, 1.35), (3.05e9, 3.15e9, 3.22e9))}}
    assert settling.slope(fit, 3, 0.7) == pytest.approx(0.10e9 / 0.45, rel=1e-9)
    assert settling.slope(fit, 3, 1.2) == pytest.approx(0.07e9 / 0.40, rel=1e-9)
    falling = {"bands": {3: ((0.5, 0.95), (3.15e9, 3.05e9))}}
    assert settling.slope(falling, 3, 0.7) < 0
    with pytest.raises(ValueError):
        settling.slope(fit, 4, 0.7)
    with pytest.raises(ValueError):
        settling.curve({"bands": {1: ((1.0, 0.9), (3.1e9, 3.2e9))}}, 1)


def test_settling_top_replaces_oscillator_and_dividers():
    print("checking the settling run's top netlist")
    top = settling.TOP.read_text()
    text, ports = settling.settling_top(top, "XOSC VDD VSS VCTRL DIVCK rq_phase_integrator")
    cells = [line.split()[-1] for line in text.splitlines() if line[:1] and line[:1] in "xX"]
    for gone in ("rq_qvco", "rq_coil", "rq_buf", "rq_div2", "rq_div16", "rq_divdummy"):
        assert gone not in cells
    for kept in ("rq_bias", "rq_pfd", "rq_cp", "rq_lpf", "rq_vmon", "rq_phase_integrator"):
        assert kept in cells
    assert "DIV2" not in text.split()
    assert "CK0" not in ports and "B0" not in ports
    assert {"VDD", "VSS", "REF", "DIVCK", "CPEN"} <= set(ports)


def write_settle(path, ref, div, vctrl_level=0.95):
    t = np.arange(0, ref[-1] + 5e-9, 5e-12)
    square = lambda edges: np.where(((t[:, None] - edges[None, :]) % 10e-9 < 5e-9).any(axis=1)
                                    & (t >= edges[0]), 1.8, 0.0)
    rows = np.column_stack([t, square(ref), square(div), np.full_like(t, vctrl_level)])
    np.savetxt(path, rows, header="time v(xpll.refi) v(divck) v(xpll.vctrl)", comments="")


def test_settling_figures_known_answer(tmp_path):
    print("checking the settling run's figures on synthetic edges")
    ref = 5e-9 + np.arange(100) * 10e-9
    div = ref + 30e-12
    path = tmp_path / "settle.dat"
    write_settle(path, ref, div)
    result = settling.settling_figures(path, 1.8, 300e-9, 10e-9, (0.5, 1.35))
    assert result["locked_offset_ps"] == pytest.approx(30.0, abs=0.5)
    assert result["wander_ps"] < 0.5
    assert result["pre_step_mean_s"] == pytest.approx(30e-12, abs=0.5e-12)
    with pytest.raises(ValueError):
        settling.settling_figures(path, 1.8, 300e-9, 10e-9, (1.0, 1.35))


def test_settling_figures_fail_on_missing_or_garbled_waveform(tmp_path):
    print("checking a missing and a garbled waveform")
    with pytest.raises(ValueError):
        settling.settling_figures(tmp_path / "absent.dat", 1.8, 300e-9, 10e-9, (0.5, 1.35))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(xpll.refi) v(divck) v(xpll.vctrl)\n0 0 0 0.9\n1e-9 0 x 0.9\n2e-9 1 1\n")
    with pytest.raises(ValueError):
        settling.settling_figures(garbled, 1.8, 300e-9, 10e-9, (0.5, 1.35))
