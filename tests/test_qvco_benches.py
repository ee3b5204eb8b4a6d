"""Tests of the QVCO tuning and quadrature measurements"""

import math

import numpy as np
import pytest

import qvco_quad
import qvco_tune
from measure import tuning

QVCO = qvco_tune.ROOT / "spice" / "rq_qvco.spice"

F0 = 3.2e9


def tone(t, frequency=F0, degrees=0.0, amplitude=1.0, offset=0.0):
    return offset + amplitude * np.cos(2 * math.pi * frequency * t - math.radians(degrees))


def grid(stop=12e-9, steps_per_cycle=200, frequency=F0):
    return np.arange(0.0, stop, 1.0 / (steps_per_cycle * frequency))


# tuning runs


def test_run_names_give_band_and_point():
    print("checking tuning run names")
    assert tuning.parse_name("/x/tune_011_3") == (3, 3)
    assert tuning.parse_name("tune_110_5") == (6, 5)
    for name in ("tune_011_6", "tune_11_3", "tune_011_0", "step_011", "tune_012_1"):
        with pytest.raises(ValueError):
            tuning.parse_name(name)


def test_run_frequency_reads_the_tone():
    print("checking the frequency of a run")
    t = grid(10e-9, 50)
    assert tuning.run_frequency(t, tone(t)) == pytest.approx(F0, rel=1e-4)
    assert tuning.run_frequency(t, tone(t, F0 / 2)) == pytest.approx(F0 / 2, rel=1e-4)


def test_run_frequency_refuses_a_short_run():
    print("checking that a run stopped early fails")
    t = grid(7e-9, 50)
    with pytest.raises(ValueError):
        tuning.run_frequency(t, tone(t))


def test_overlap_is_a_share_of_the_narrower_band():
    print("checking band overlap")
    # band 0 spans 3.50 to 3.70, band 1 spans 3.40 to 3.60 (narrower 0.2): overlap 0.1 / 0.2
    limits = {0: (3.50e9, 3.70e9), 1: (3.40e9, 3.60e9)}
    assert qvco_tune.overlaps_pct(limits)[(0, 1)] == pytest.approx(50.0)

    # a narrower upper band sets the share
    limits = {0: (3.50e9, 3.60e9), 1: (3.30e9, 3.55e9)}
    assert qvco_tune.overlaps_pct(limits)[(0, 1)] == pytest.approx(50.0)

    # a gap is negative
    limits = {0: (3.50e9, 3.70e9), 1: (3.30e9, 3.45e9)}
    assert qvco_tune.overlaps_pct(limits)[(0, 1)] == pytest.approx(-100 * 0.05 / 0.15)


def test_least_overlap_is_found_in_either_order():
    print("checking the least overlap over three bands")
    low_first = {0: (3.50e9, 3.70e9), 1: (3.40e9, 3.60e9), 2: (3.30e9, 3.45e9)}
    low_last = {0: (3.50e9, 3.70e9), 1: (3.45e9, 3.60e9), 2: (3.30e9, 3.50e9)}
    assert min(qvco_tune.overlaps_pct(low_first).values()) == pytest.approx(100 * 0.05 / 0.15)
    assert min(qvco_tune.overlaps_pct(low_last).values()) == pytest.approx(100 * 0.05 / 0.15)
    assert qvco_tune.overlaps_pct(low_last)[(0, 1)] == pytest.approx(100 * 0.10 / 0.15)


def test_overlap_refuses_missing_or_flat_bands():
    print("checking that a missing or flat band fails")
    with pytest.raises(ValueError):
        qvco_tune.overlaps_pct({0: (3.5e9, 3.7e9), 2: (3.3e9, 3.5e9)})
    with pytest.raises(ValueError):
        qvco_tune.overlaps_pct({0: (3.5e9, 3.7e9)})
    with pytest.raises(ValueError):
        qvco_tune.overlaps_pct({0: (3.5e9, 3.7e9), 1: (3.4e9, 3.4e9)})


def test_range_is_the_least_and_largest_of_every_band():
    print("checking f_low and f_high over every band")
    # the lowest band's bottom is not the least: band 1 reaches lower
    limits = {0: (3.50e9, 3.70e9), 1: (3.30e9, 3.60e9), 2: (3.32e9, 3.45e9)}
    assert qvco_tune.range_limits(limits) == (3.30e9, 3.70e9)
    # the top band's top is not the largest: band 1 reaches higher
    limits = {0: (3.50e9, 3.65e9), 1: (3.45e9, 3.68e9), 2: (3.30e9, 3.45e9)}
    assert qvco_tune.range_limits(limits) == (3.30e9, 3.68e9)


def test_range_refuses_bands_out_of_order():
    print("checking that bands out of order fail")
    with pytest.raises(ValueError):
        qvco_tune.range_limits({0: (3.30e9, 3.45e9), 1: (3.50e9, 3.70e9)})
    with pytest.raises(ValueError):
        qvco_tune.range_limits({0: (3.50e9, 3.70e9), 1: (3.30e9, 3.45e9), 2: (3.40e9, 3.60e9)})
    with pytest.raises(ValueError):
        qvco_tune.range_limits({0: (3.50e9, 3.70e9)})


def test_slopes_follow_the_control_voltage():
    print("checking Kvco between points")
    points = [(0.95, 3.20e9), (0.5, 3.10e9), (1.35, 3.26e9)]
    gains = tuning.slopes(points)
    assert gains[0] == pytest.approx(0.10e9 / 0.45)
    assert gains[1] == pytest.approx(0.06e9 / 0.40)

    # a falling curve gives a negative gain
    assert tuning.slopes([(0.5, 3.2e9), (1.0, 3.1e9)])[0] == pytest.approx(-0.2e9)
    with pytest.raises(ValueError):
        tuning.slopes([(0.95, 3.2e9), (0.95, 3.3e9)])


def test_step_capacitance_of_a_known_rc():
    print("checking the VCTRL capacitance from a step")
    capacitance, resistance, step = 3e-12, 400.0, 0.02
    t = np.arange(0.0, 30e-9, 2e-12)
    after = np.clip(t - qvco_tune.STEP_AT_S, 0.0, None)
    voltage = 0.95 + np.where(t >= qvco_tune.STEP_AT_S, step * (1 - np.exp(-after / (resistance * capacitance))), 0.0)
    current = np.where(t >= qvco_tune.STEP_AT_S, step / resistance * np.exp(-after / (resistance * capacitance)), 0.0)

    # a standing current and ripple at twice the tank frequency must not count
    current = current + 2e-6 + 1e-5 * np.sin(2 * math.pi * 2 * F0 * t)
    assert qvco_tune.step_capacitance(t, current, voltage) == pytest.approx(capacitance, rel=0.02)

    # the current's sign is the charge's sign
    assert qvco_tune.step_capacitance(t, -current, voltage) < 0


def test_step_capacitance_refuses_a_record_without_the_step():
    print("checking that a record without a step fails")
    t = np.arange(0.0, 30e-9, 2e-12)
    with pytest.raises(ValueError):
        qvco_tune.step_capacitance(t, np.zeros_like(t), np.full_like(t, 0.95))
    short = t[t < qvco_tune.STEP_AT_S + 1e-9]
    with pytest.raises(ValueError):
        qvco_tune.step_capacitance(short, np.zeros_like(short), short)


def test_tune_figures_fail_on_a_missing_run(tmp_path):
    print("checking that the tuning figures fail without their runs")
    devices = qvco_tune.mos_devices(QVCO.read_text())
    assert qvco_tune.figures(tmp_path, devices, 100e6) == 1


def test_tune_figures_fail_on_a_garbled_run(tmp_path):
    print("checking that the tuning figures fail on a garbled run")
    (tmp_path / "tune_000_1").write_text("0 1.8 0 1.8\nnot numbers\n")
    with pytest.raises(ValueError):
        qvco_tune.figures(tmp_path, qvco_tune.mos_devices(QVCO.read_text()), 100e6)


def test_tune_main_fails_without_the_reference(monkeypatch):
    print("checking that the tuning bench fails without its reference frequency")
    monkeypatch.delenv("SIGNOFF_FREF_MHZ", raising=False)
    assert qvco_tune.main() == 1


# quadrature and coupling


def test_quadrature_error_picks_the_worst_in_either_order():
    print("checking the worst spacing")
    assert qvco_quad.quadrature_error([90.5, 88.0, 91.0, 90.5]) == pytest.approx(2.0)
    assert qvco_quad.quadrature_error([90.5, 91.0, 88.0, 90.5]) == pytest.approx(2.0)
    assert qvco_quad.quadrature_error([92.5, 89.0, 89.0, 89.5]) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        qvco_quad.quadrature_error([90.0, 90.0, 90.0])
    with pytest.raises(ValueError):
        qvco_quad.quadrature_error([90.0, float("nan"), 90.0, 90.0])


def test_spacings_of_a_known_quadrature():
    print("checking tank spacings with I leading Q by 87 deg")
    t = grid()
    i, q = tone(t), tone(t, degrees=87.0)
    values = qvco_quad.spacings(i, q, -i, -q, t, 0.0, 4e-9)
    assert values == pytest.approx([87.0, 93.0, 87.0, 93.0], abs=0.05)
    assert qvco_quad.quadrature_error(values) == pytest.approx(3.0, abs=0.05)


def test_spacings_show_the_wrong_mode():
    print("checking that Q leading I reads as a 180 deg error")
    t = grid()
    i, q = tone(t), tone(t, degrees=-90.0)
    values = qvco_quad.spacings(i, q, -i, -q, t, 0.0, 4e-9)
    assert qvco_quad.quadrature_error(values) == pytest.approx(180.0, abs=0.05)


def test_coupling_of_known_phasors():
    print("checking phi and m from phasors")
    vi = 0.6
    vq = 0.6 * np.exp(-1j * math.pi / 2)
    cross, quad = -vi, -vq
    gate = 0.55 * cross + 0.33 * quad
    source = 0.4 * gate * np.exp(-1j * math.radians(60.0))
    phi, m = qvco_quad.coupling(gate, cross, quad, source)
    assert phi == pytest.approx(30.0, abs=1e-6)
    assert m == pytest.approx(0.6, abs=1e-6)
    assert qvco_quad.margin(phi, m) == pytest.approx(math.sin(math.radians(60.0)) - 0.6)

    # amplitudes weight the shares
    phi, m = qvco_quad.coupling(0.55 * cross + 0.33 * 2 * quad, cross, 2 * quad, source)
    assert m == pytest.approx(1.2, abs=1e-6)


def test_coupling_from_waveforms():
    print("checking phi and m through the phasor of sampled waveforms")
    t = grid()
    i, q = tone(t, amplitude=0.6), tone(t, degrees=90.0, amplitude=0.6)
    gate = -0.55 * i - 0.33 * q
    gate_phase = math.degrees(np.angle(-0.55 - 0.33 * np.exp(-1j * math.pi / 2)))
    source = 0.3 * np.cos(2 * math.pi * F0 * t + math.radians(gate_phase - 60.0))

    def fundamental(v):
        return qvco_quad.phasor(t, v, F0, 4e-9)

    phi, m = qvco_quad.coupling(fundamental(gate), -fundamental(i), -fundamental(q), fundamental(source))
    assert phi == pytest.approx(30.0, abs=0.05)
    assert m == pytest.approx(0.6, abs=0.002)


def test_coupling_refuses_inputs_in_phase():
    print("checking that inputs in phase fail")
    with pytest.raises(ValueError):
        qvco_quad.coupling(1.0 + 0j, -1.0 + 0j, -0.5 + 0j, 0.5 + 0j)


def test_peak_stress_is_the_worst_device():
    print("checking peak Vds and Vgd over the four devices")
    t = grid(6e-9)
    names = ("ip", "in", "qp", "qn", "gip", "gin", "gqp", "gqn", "sip", "sin", "sqp", "sqn")
    levels = {"i": 1.8, "q": 1.8, "g": 1.4, "s": 0.5}
    data = {name: (t, np.full_like(t, levels[name[0]])) for name in names}
    data["ip"] = (t, tone(t, amplitude=0.5, offset=1.8))
    data["qn"] = (t, tone(t, amplitude=0.7, offset=1.8))
    data["gqn"] = (t, tone(t, degrees=180.0, amplitude=0.3, offset=1.4))
    vds, vgd = qvco_quad.peak_stress(data, 0.0)
    assert vds == pytest.approx(2.0, abs=0.01)
    assert vgd == pytest.approx(1.4, abs=0.01)


def test_quad_figures_fail_on_a_missing_run(tmp_path):
    print("checking that the quadrature figures fail without their run")
    with pytest.raises(ValueError):
        qvco_quad.figures(str(tmp_path), 1.8)


# device stress

CELL = """
.subckt rq_qvco VDD VSS IP IN QP QN VCTRL B0 B1 B2 EN NB_TAIL VB_VAR VPTAT
* core and its gate bias
XMIP IP GIP SIP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ mult=2 m=2
XENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCC IN GIP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XRG GIP VGB VSS sky130_fd_pr__res_high_po w=1 l=60
XRX VGB VSS VSS sky130_fd_pr__res_xhigh_po w=1 l=60
CW1 IP VSS 50f
.ends rq_qvco
"""


def test_mos_devices_lists_each_terminal():
    print("checking the 1.8 V device list")
    devices = qvco_tune.mos_devices(CELL)
    assert devices == [("xmip", "ip", "gip", "sip", "vss"), ("xenp", "enb", "en", "vdd", "vdd")]
    assert qvco_tune.vector_name("gip") == "xvco.gip"
    assert qvco_tune.vector_name("ip") == "ip"
    assert qvco_tune.vector_name("vdd") == "vddq"
    assert qvco_tune.vector_name("vss") == "0"
    assert qvco_tune.vector_name("vctrl") == "vctrlv"


def test_mos_devices_refuses_a_hidden_device():
    print("checking that an unknown instance fails")
    with pytest.raises(ValueError):
        qvco_tune.mos_devices(CELL.replace("XCC IN GIP sky130_fd_pr__cap_mim_m3_1", "XCC IN GIP my_cap"))
    with pytest.raises(ValueError):
        qvco_tune.mos_devices(CELL, cell="rq_other")
    with pytest.raises(ValueError):
        qvco_tune.mos_devices(CELL.replace("XMIP IP GIP SIP VSS", "XMIP IP GIP SIP"))


def stress_vectors(t, drain_peak=0.5, gate_peak=0.3):
    """A core device with drain 1.8 V + drain_peak sin, gate 1.4 V - gate_peak sin, source 0.5 V."""
    wave = np.sin(2 * math.pi * F0 * t)
    return {
        "ip": 1.8 + drain_peak * wave, "xvco.gip": 1.4 - gate_peak * wave, "xvco.sip": np.full_like(t, 0.5),
        "xvco.enb": np.full_like(t, 0.0), "en": np.full_like(t, 1.8), "vddq": np.full_like(t, 1.8),
    }


def test_device_stress_of_known_terminals():
    print("checking device stress against known terminal voltages")
    t = grid(4e-9)
    devices = qvco_tune.mos_devices(CELL)
    result = qvco_tune.device_stress(devices, stress_vectors(t), np.ones_like(t, dtype=bool))
    found = {(device, pair): volts for volts, device, pair in result}
    # drain top 2.3 V against the gate's bottom 1.1 V: 1.2 V; drain to source 1.8; gate to source 1.2
    assert found[("xmip", "vgd")] == pytest.approx(1.2, abs=1e-3)
    assert found[("xmip", "vds")] == pytest.approx(1.8, abs=1e-3)
    assert found[("xmip", "vgs")] == pytest.approx(1.2, abs=1e-3)
    assert found[("xenp", "vds")] == pytest.approx(1.8, abs=1e-6)
    assert result[0][0] == pytest.approx(1.8, abs=1e-3)


def test_device_stress_takes_the_worst_in_either_order():
    print("checking that the worst device wins whichever comes first")
    t = grid(4e-9)
    devices = qvco_tune.mos_devices(CELL)
    keep = np.ones_like(t, dtype=bool)
    # a larger drain swing puts the core device first, whichever device is listed first
    for order in (devices, devices[::-1]):
        result = qvco_tune.device_stress(order, stress_vectors(t, drain_peak=0.7), keep)
        assert result[0][1:] == ("xmip", "vds")
        assert result[0][0] == pytest.approx(2.0, abs=1e-3)
    # only the kept samples count
    vectors = stress_vectors(t, drain_peak=0.7)
    vectors["ip"] = np.where(t < 2e-9, 1.8 + 1.5, vectors["ip"])
    result = qvco_tune.device_stress(devices, vectors, t >= 2e-9)
    assert result[0][0] == pytest.approx(2.0, abs=1e-3)


def test_device_stress_refuses_a_missing_terminal():
    print("checking that an unsaved terminal fails")
    t = grid(4e-9)
    vectors = stress_vectors(t)
    del vectors["xvco.sip"]
    with pytest.raises(ValueError):
        qvco_tune.device_stress(qvco_tune.mos_devices(CELL), vectors, np.ones_like(t, dtype=bool))


def test_deck_saves_every_terminal_of_the_cell():
    print("checking that the tuning deck saves and reads every 1.8 V device's terminals")
    deck = (qvco_tune.ROOT / "benches" / "qvco_tune.sp").read_text()
    saves = [line for line in qvco_tune.logical_lines(deck) if line.lower().startswith(".save")]
    assert len(saves) == 1 and "@TERMINALS@" in saves[0].split()
    assert "set stress = ( v(vctrl) i(vqvco) @TERMINALS@ )" in deck
    listed = qvco_tune.terminal_vectors(qvco_tune.mos_devices(QVCO.read_text()))
    saved = {tuning.vector_key(name) for name in listed}
    assert len(saved) == len(listed)
    needed = set()
    for _, drain, gate, source, _ in qvco_tune.mos_devices(QVCO.read_text()):
        needed |= {qvco_tune.vector_name(net) for net in (drain, gate, source)}
    assert needed - {"0"} == saved, sorted((needed - {"0"}) ^ saved)
    assert {"a0", "a3", "hold", "xvco.ntf", "xvco.tipa3", "xvco.ad3"} <= saved


def test_trial_control_sets_band_and_code():
    print("checking the amplitude trial deck: band 101 at code 0110")
    text = qvco_tune.trial_setup(1.8) + qvco_tune.trial_commands({5: 6}, 1.8)
    assert "alter vb0 dc = 1.8" in text and "alter vb1 dc = 0" in text and "alter vb2 dc = 1.8" in text
    assert "alter va0 dc = 0" in text and "alter va1 dc = 1.8" in text and "alter va2 dc = 1.8" in text
    assert "alter va3 dc = 0" in text and "alter vhold dc = 1.8" in text
    assert "wrdata trial_101 v(ip) v(in) v(qp) v(qn)" in text


def test_trial_swing_reads_the_last_window(tmp_path):
    print("checking a trial's swing: 0.5 V a side after a start twice as large")
    t = np.linspace(0, 12e-9, 6001)
    envelope = 0.5 * (1 + np.exp(-t / 1e-9))
    columns = [t] + [1.8 + envelope * np.sin(2 * math.pi * F0 * t + k * math.pi / 2) for k in range(4)]
    lines = ["time v(ip) v(in) v(qp) v(qn)"] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    (tmp_path / "trial_011").write_text("\n".join(lines) + "\n")
    assert qvco_tune.trial_swing(tmp_path / "trial_011") == pytest.approx(0.5, rel=2e-3)
    (tmp_path / "trial_010").write_text("time v(ip) v(in)\n0 1 1\n1 1 1\n")
    with pytest.raises(ValueError):
        qvco_tune.trial_swing(tmp_path / "trial_010")
    with pytest.raises((ValueError, OSError)):
        qvco_tune.trial_swing(tmp_path / "trial_000")


def test_circuit_drops_the_decks_own_models_and_control():
    print("checking the deck's circuit as the trials take it")
    text = qvco_tune.circuit("title\n.lib kit tt\n.include ../spice/a.spice\nV1 a 0 1\n.control\ntran 1n 2n\n.endc\n")
    assert text.strip() == "V1 a 0 1"


def test_read_named_both_layouts(tmp_path):
    print("checking the named wrdata reader")
    single = tmp_path / "single"
    single.write_text(" time v(ip) v(xvco.gip) i(vprobe)\n0 1 2 3\n1 4 5 6\n2 7 8 9\n")
    data = tuning.read_named(single)
    assert list(data["xvco.gip"]) == [2, 5, 8] and list(data["i(vprobe)"]) == [3, 6, 9]
    paired = tmp_path / "paired"
    paired.write_text("time ip time vprobe#branch\n0 1 0 3\n1 4 1 6\n2 7 2 9\n")
    data = tuning.read_named(paired)
    assert list(data["ip"]) == [1, 4, 7] and list(data["i(vprobe)"]) == [3, 6, 9]


def test_read_named_refuses_garbled_files(tmp_path):
    print("checking that a garbled or headless file fails")
    path = tmp_path / "run"
    for text in ("0 1 2\n1 2 3\n2 3 4\n", "time ip\n0 1\n1 x\n2 3\n", "time ip in\n0 1\n1 2\n2 3\n",
                 "time ip\n0 1\n"):
        path.write_text(text)
        with pytest.raises(ValueError):
            tuning.read_named(path)
    with pytest.raises(ValueError):
        tuning.read_named(tmp_path / "absent")


# control step


def stepped_tone(immediate, settled, tau, step=0.05, f0=F0, stop=40e-9, control_tau=0.8e-9):
    """A tank tone after a control step that settles with control_tau: the frequency follows
    immediate x the control's change at once and moves to settled x the change with tau."""
    t = np.arange(0.0, stop, 1.0 / (100 * f0))
    after = np.clip(t - qvco_tune.STEP_AT_S, 0.0, None)
    on = t >= qvco_tune.STEP_AT_S
    change = np.where(on, step * (1 - np.exp(-after / control_tau)), 0.0)
    # the control's change low-passed by tau, stepped exactly
    slow = np.zeros_like(t)
    for index in range(1, len(t)):
        slow[index] = slow[index - 1] + (1 - math.exp(-(t[index] - t[index - 1]) / tau)) * (change[index] - slow[index - 1])
    frequency = f0 + immediate * change + (settled - immediate) * slow
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(t))])
    ripple = 0.015 * np.sin(2 * math.pi * 2 * f0 * t)
    return t, np.sin(phase), 0.95 + change + ripple


@pytest.mark.parametrize("immediate, settled, tau", [(160e6, 220e6, 6e-9), (220e6, 160e6, 3e-9), (-150e6, -220e6, 6e-9)])
def test_step_response_of_a_known_gain(immediate, settled, tau):
    print(f"checking the step's gain, immediate {immediate / 1e6:.0f} and settled {settled / 1e6:.0f} MHz/V")
    t, wave, voltage = stepped_tone(immediate, settled, tau)
    f_before, found_immediate, found_settled, found_tau, change = qvco_tune.step_response(t, wave, voltage)
    assert change == pytest.approx(0.05, rel=0.01)
    assert f_before == pytest.approx(F0, rel=1e-6)
    assert found_immediate == pytest.approx(immediate, rel=0.03)
    assert found_settled == pytest.approx(settled, rel=0.02)
    assert found_tau == pytest.approx(tau, rel=0.15)


def test_step_response_without_a_slow_part():
    print("checking a step that the gates follow at once")
    t, wave, voltage = stepped_tone(220e6, 220e6, 6e-9)
    _, immediate, settled, tau, _ = qvco_tune.step_response(t, wave, voltage)
    assert immediate == pytest.approx(220e6, rel=0.02)
    assert settled == pytest.approx(220e6, rel=0.02)
    assert tau is None


def test_step_response_refuses_a_record_without_a_step():
    print("checking that a record without a control step fails")
    t, wave, voltage = stepped_tone(160e6, 220e6, 6e-9)
    with pytest.raises(ValueError):
        qvco_tune.step_response(t, wave, np.full_like(t, 0.95))
    short = t < qvco_tune.STEP_AT_S + 2e-9
    with pytest.raises(ValueError):
        qvco_tune.step_response(t[short], wave[short], voltage[short])


# tank swing


def test_single_ended_swing_is_the_weaker_node():
    print("checking the single-ended swing of a tank with unequal sides")
    t = grid(stop=10e-9)
    for ip_amp, in_amp in ((0.5, 0.4), (0.4, 0.5)):
        vectors = {"time": t, "ip": tone(t, amplitude=ip_amp, offset=1.8), "in": tone(t, amplitude=in_amp, offset=1.8, degrees=180.0)}
        assert qvco_tune.single_ended_swing(vectors, 6e-9) == pytest.approx(0.4, rel=1e-3)


def test_single_ended_swing_after_a_decaying_start():
    print("a 0.45 V sine after a start three times as large that has died away by 6 ns")
    t = grid(stop=10e-9)
    envelope = 0.45 * (1 + 2 * np.exp(-t / 0.5e-9))
    vectors = {"time": t, "ip": 1.8 + envelope * np.cos(2 * math.pi * F0 * t),
               "in": 1.8 - envelope * np.cos(2 * math.pi * F0 * t)}
    assert qvco_tune.single_ended_swing(vectors, 6e-9) == pytest.approx(0.45, rel=2e-3)
    assert qvco_tune.single_ended_swing(vectors, 0.0) > 1.0
    with pytest.raises(KeyError):
        qvco_tune.single_ended_swing({"time": t, "ip": vectors["ip"]}, 6e-9)


def test_weakest_swing_in_either_order():
    print("checking the weakest band's swing")
    assert qvco_tune.weakest({(0, 0.5): 0.6, (7, 1.3): 0.2}) == (0.2, (7, 1.3))
    assert qvco_tune.weakest({(7, 1.3): 0.2, (0, 0.5): 0.6}) == (0.2, (7, 1.3))
    with pytest.raises(ValueError):
        qvco_tune.weakest({})


# the pump's rails and the stress there

RAILS_LOG = """\
pump_vmid = 0.9484
pump_up = 0.00013070
pump_down = 0.00013160
rail_low = 0.01230
rail_high = 1.78770
"""


def test_pump_rails_read_from_the_log():
    print("checking the rails run's figures")
    rails = qvco_tune.pump_rails(RAILS_LOG, 1.8)
    assert rails["rail_low"] == pytest.approx(0.0123)
    assert rails["rail_high"] == pytest.approx(1.7877)
    assert rails["pump_up"] == pytest.approx(130.7e-6)


@pytest.mark.parametrize("log", [
    RAILS_LOG.replace("rail_high = 1.78770\n", ""),
    RAILS_LOG.replace("rail_low = 0.01230", "rail_low = nonsense"),
    RAILS_LOG.replace("rail_low = 0.01230", "rail_low = 1.78770").replace("rail_high = 1.78770", "rail_high = 0.01230"),
    RAILS_LOG.replace("rail_high = 1.78770", "rail_high = 0.90000"),
    RAILS_LOG.replace("pump_up = 0.00013070", "pump_up = -0.00013070"),
])
def test_pump_rails_refuse_a_missing_swapped_or_dead_pump(log):
    print("checking that a missing, garbled or swapped rail fails")
    with pytest.raises(ValueError):
        qvco_tune.pump_rails(log, 1.8)


def test_rails_deck_holds_each_pump_one_way():
    text = qvco_tune.RAILS_DECK.format(vdd="1.8", share="0.1")
    assert "XUP VDD 0 HI 0 0 HI OUTU OUTU NB_CP VMID 0 VDD VDD 0 rq_cp" in text
    assert "XDN VDD 0 0 HI HI 0 OUTD OUTD NB_CP VMID 0 VDD VDD 0 rq_cp" in text
    assert "let sinkup = 0.1 * up" in text


def write_rails(folder, code, index, drain_peak, vctrl):
    t = grid(10e-9, 50)
    vectors = stress_vectors(t, drain_peak=drain_peak)
    vectors["in"] = 1.8 - drain_peak * np.sin(2 * math.pi * F0 * t)
    vectors["vctrl"] = np.full_like(t, vctrl)
    names = list(vectors)
    header = "time " + " ".join(f"v({name})" for name in names)
    np.savetxt(folder / f"rails_{code:03b}_{index}", np.column_stack([t] + [vectors[name] for name in names]),
               header=header, comments="")


@pytest.mark.parametrize("worst", [(2, 1), (6, 2)])
def test_rails_stress_is_the_worst_band_and_rail(tmp_path, worst):
    print(f"checking the rails' stress picks band {worst[0]:03b} at rail {worst[1]} wherever it lies")
    for code in range(8):
        for index, vctrl in ((1, 0.0123), (2, 1.7877)):
            write_rails(tmp_path, code, index, 0.7 if (code, index) == worst else 0.4, vctrl)
    volts = qvco_tune.rails_stress(tmp_path, qvco_tune.mos_devices(CELL))
    # the core's drain reaches 1.8 + 0.7 V against its source at 0.5 V
    assert volts == pytest.approx(2.0, abs=0.01)


def test_rails_stress_fails_on_a_missing_run(tmp_path):
    print("checking that a missing rails run fails")
    for code in range(8):
        write_rails(tmp_path, code, 1, 0.4, 0.0123)
    with pytest.raises(ValueError):
        qvco_tune.rails_stress(tmp_path, qvco_tune.mos_devices(CELL))


def test_trial_body_kicks_the_tanks_in_place_of_the_coil_currents():
    body = qvco_tune.circuit(qvco_tune.DECK.read_text())
    trial = qvco_tune.trial_body(body)
    assert ".ic " not in trial and "@TERMINALS@" not in trial
    assert "IKIP 0 IP PWL(" in trial and "IKQN QN 0 PWL(" in trial
    with pytest.raises(ValueError):
        qvco_tune.trial_body(trial)


def test_trial_commands_set_each_band_and_code():
    commands = qvco_tune.trial_commands({3: 9, 5: 6}, 1.8)
    assert commands[:7] == ["alter vb0 dc = 1.8", "alter vb1 dc = 1.8", "alter vb2 dc = 0",
                            "alter va0 dc = 1.8", "alter va1 dc = 0", "alter va2 dc = 0", "alter va3 dc = 1.8"]
    assert "wrdata trial_011 v(ip) v(in) v(qp) v(qn)" in commands
    assert "wrdata trial_101 v(ip) v(in) v(qp) v(qn)" in commands


def test_tuning_deck_runs_either_half_and_the_rails():
    text = qvco_tune.DECK.read_text()
    for mark in ("@B2@", "@STEP@", "@RAILS@", "@CODES@", "@TERMINALS@"):
        assert mark in text
    assert "wrdata rails_{$b2}{$b1}{$b0}_{$k} $stress" in text
