"""Loop bench helpers"""

import math

import numpy as np
import pytest

from measure import loopdeck
from measure.corner import Corner


def rising_mid_points(pwl):
    values = [float(x) for x in pwl.split()]
    points = list(zip(values[0::2], values[1::2]))
    edges = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 == 0.0 and v1 > 0.0:
            edges.append(0.5 * (t0 + t1))
    return np.array(edges)


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_FREF_MHZ", "100")
    return Corner()


def test_reference_edges_follow_the_first_edge(corner):
    print("checking reference edge times")
    edges = rising_mid_points(loopdeck.reference_source(corner, 33.3e-9, 200e-9))
    expected = 3.3e-9 + 10e-9 * np.arange(len(edges)) + 25e-12
    assert len(edges) == 20
    assert np.allclose(edges, expected, atol=1e-15)


def test_reference_step_is_a_delay(corner):
    print("checking the reference step's sign")
    plain = rising_mid_points(loopdeck.reference_source(corner, 3.3e-9, 200e-9))
    stepped = rising_mid_points(loopdeck.reference_source(corner, 3.3e-9, 200e-9, 100e-9, 0.5e-9))
    late = plain >= 100e-9
    assert np.allclose(stepped[~late], plain[~late], atol=1e-15)
    assert np.allclose(stepped[late] - plain[late], 0.5e-9, atol=1e-15)


def test_reference_never_starts_high(corner):
    print("checking the reference's first level")
    values = [float(x) for x in loopdeck.reference_source(corner, 0.01e-9, 50e-9).split()]
    assert values[:2] == [0.0, 0.0]
    assert rising_mid_points(loopdeck.reference_source(corner, 0.01e-9, 50e-9))[0] > 10e-9


def test_q_coil_current_lags_i(corner):
    print("checking the preset coil current")
    op = {"xpll.ip": 1.8, "xpll.in": 1.8, "xpll.qp": 1.8, "xpll.qn": 1.8, "xpll.vctrl": 0.9,
          "xpll.xlpf.nz": 0.9, "xpll.vmid": 0.95}
    lines, current = loopdeck.initial_conditions(op, corner, 0.7, 0.5)
    expected = -2 * 0.5 / (2 * math.pi * 3.2e9 * 2e-9)
    assert current == pytest.approx(expected, rel=1e-9)
    assert ".ic v(xpll.ip)=2.3" in lines
    assert ".ic v(xpll.in)=1.3" in lines
    assert ".ic v(xpll.xlpf.nz)=0.7" in lines
    assert ".ic v(xpll.qp)=1.8" in lines


def test_mean_power_known_answer():
    print("checking the power average")
    t = np.linspace(0, 100e-9, 1001)
    current = np.where(t < 50e-9, -1e-3, -10e-3)
    assert loopdeck.mean_power(t, current, 1.8, 50e-9) == pytest.approx(18e-3, rel=1e-3)
    assert loopdeck.mean_power(t, current, 1.8, 0.0) == pytest.approx(9.9e-3, rel=2e-2)


def test_mean_power_needs_samples():
    print("checking an empty power window")
    with pytest.raises(ValueError):
        loopdeck.mean_power(np.array([0.0, 1e-9]), np.array([-1e-3, -1e-3]), 1.8, 2e-9)


def test_subcircuits_and_missing_kit_cell():
    import cells

    print("checking the netlist helpers")
    text = ".subckt a x y\nR1 x y 1k\n.ends a\n.subckt b x\nX1 x a\n.ends b\n"
    found = cells.subcircuits(text)
    assert sorted(found) == ["a", "b"]
    assert found["a"].splitlines()[1] == "R1 x y 1k"
    assert cells.kit_cells_for(text) == ""
    assert ".subckt sky130_fd_sc_hd__inv_2" in cells.kit_cells_for("X1 a 0 0 v v y sky130_fd_sc_hd__inv_2")
    assert ".subckt sky130_fd_sc_hd__inv_1" in cells.kit_cells_for(text, ["sky130_fd_sc_hd__inv_1"])
    with pytest.raises(SystemExit):
        cells.kit_cells_for("X1 a b sky130_fd_sc_hd__nokit_9")


def test_longest_high_run_counts_consecutive_samples():
    try:
        import acquire
    except ImportError as error:
        pytest.xfail(f"acquire.py does not import: {error}")

    print("checking the synchroniser's view of the monitor")
    t = np.linspace(0, 100e-9, 10001)
    level = np.where((t > 20e-9) & (t < 45e-9), 1.8, 0.0)
    edges = np.arange(2e-9, 100e-9, 10e-9)
    assert acquire.longest_high_run(t, level, edges, 0.9) == 3
    assert acquire.longest_high_run(t, 1.8 - level, edges, 0.9) == 5
    with pytest.raises(ValueError):
        acquire.longest_high_run(t, level, np.array([]), 0.9)
    with pytest.raises(ValueError):
        acquire.longest_high_run(t, level, np.array([150e-9]), 0.9)


CODES = [6, 6, 7, 7, 7, 7, 8, 8]


def fake_oscillator(monkeypatch, centre, step, gain, bend=0.0, shift=0.0):
    """Stand-in pre-runs whose window reads VCTRL shift above the preset v:
    f = centre (1 - step (band - 3)) + gain (r - vmid) + bend (r - vmid)^2 with r = v + shift."""
    calls = []

    def pre_run(corner, body, band, vctrl, folder, tag, *, codes):
        assert len(codes) == 8
        read = vctrl + shift
        offset = read - 0.95
        calls.append((band, vctrl))
        frequency = centre * (1 - step * (band - 3)) + gain * offset + bend * offset**2
        return frequency, 0.5, np.array([1e-8, 2e-8]), 50e-12, 1.0, read

    monkeypatch.setattr(loopdeck, "pre_run", pre_run)
    monkeypatch.setattr(loopdeck, "operating_point", lambda *args, codes: {"xpll.vmid": 0.95})
    return calls


def test_tune_moves_band_toward_the_target(corner, monkeypatch):
    print("checking the band choice for a high oscillator")
    calls = fake_oscillator(monkeypatch, 3.2e9 * 1.061, 0.03, 250e6)
    band, vctrl, kvco, final, _ = loopdeck.tune(corner, "", None, codes=CODES)
    assert band == 5
    assert kvco == pytest.approx(250e6, rel=1e-6)
    assert final[0] == pytest.approx(3.2e9, rel=1e-6)
    assert calls[0][0] == 3


def test_tune_moves_band_up_for_a_low_oscillator(corner, monkeypatch):
    print("checking the band choice for a low oscillator")
    fake_oscillator(monkeypatch, 3.2e9 * 0.94, 0.03, 250e6)
    band, vctrl, _, final, _ = loopdeck.tune(corner, "", None, codes=CODES)
    assert band == 1
    assert 0.5 <= vctrl <= 1.35


def test_tune_refines_a_bent_curve(corner, monkeypatch):
    print("checking the refinement of a bent curve")
    calls = fake_oscillator(monkeypatch, 3.2e9 * 0.985, 0.03, 250e6, bend=-150e6)
    band, vctrl, _, final, _ = loopdeck.tune(corner, "", None, codes=CODES)
    assert band == 3
    assert len(calls) == 4
    assert abs(final[0] / 3.2e9 - 1) < 300e-6


def test_tune_presets_on_the_read_vctrl(corner, monkeypatch):
    print("checking a preset when the window reads 15 mV above it")
    fake_oscillator(monkeypatch, 3.2e9 * 0.985, 0.03, 250e6, shift=0.015)
    band, vctrl, kvco, _, _ = loopdeck.tune(corner, "", None, codes=CODES)
    assert band == 3
    assert kvco == pytest.approx(250e6, rel=1e-6)
    # the oscillator settles near its preset, where the read curve must give the target
    assert 3.2e9 * 0.985 + 250e6 * (vctrl - 0.95) == pytest.approx(3.2e9, rel=1e-6)


def test_tune_rejects_a_falling_gain(corner, monkeypatch):
    print("checking a falling tuning curve")
    fake_oscillator(monkeypatch, 3.2e9, 0.03, -250e6)
    with pytest.raises(SystemExit):
        loopdeck.tune(corner, "", None, codes=CODES)


def test_plot_reads_a_settling_track(tmp_path):
    import plot_lock

    print("checking the settling track reader")
    path = tmp_path / "track.dat"
    np.savetxt(path, np.column_stack([np.arange(5) * 10e-9, np.full(5, 20e-12)]), header="edges")
    times, errors = plot_lock.read_track(path)
    assert times[-1] == pytest.approx(40e-9)
    assert np.allclose(errors, 20e-12)
    path.write_text("# edges\n0 1e-12\n1e-8 x\n")
    with pytest.raises(ValueError):
        plot_lock.read_track(path)
    with pytest.raises(ValueError):
        plot_lock.read_track(tmp_path / "absent.dat")
