"""Tests of the pfd and pump bench measurements"""

import math
import pathlib

import numpy as np
import pytest

import pfd
import pump
import vmon
from measure import charge

PS = 1e-12
UA = 1e-6
TREF = 10e-9


# pairing and integration

def test_nearest_offsets_takes_either_side():
    ref = np.array([10e-9, 20e-9, 30e-9])
    div = np.array([10e-9 + 3 * PS, 20e-9 - 5 * PS, 30e-9])
    assert np.allclose(pfd.nearest_offsets(ref, div), [3 * PS, -5 * PS, 0.0])


def test_nearest_offsets_needs_edges():
    with pytest.raises(ValueError):
        pfd.nearest_offsets([1e-9], [])


def test_integrate_counts_a_rectangle():
    t = np.linspace(0, 10e-9, 1001)
    i = np.where((t > 2e-9) & (t < 4e-9), 70 * UA, 0.0)
    assert charge.integrate(t, i, 0.0, 10e-9) == pytest.approx(140e-15, rel=0.01)
    assert charge.integrate(t, i, 3e-9, 10e-9) == pytest.approx(70e-15, rel=0.02)


def test_integrate_refuses_a_window_outside_the_record():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        charge.integrate(t, np.zeros_like(t), -1e-9, 5e-9)


def pulse_train(charges, width=200 * PS):
    """A current record with one rectangular pulse of the given charge after each edge."""
    edges = TREF * (1 + np.arange(len(charges)))
    t = np.linspace(0, TREF * (len(charges) + 1), 40001 * (len(charges) + 1) // 4)
    i = np.zeros_like(t)
    for edge, charge in zip(edges, charges):
        inside = (t >= edge + 1e-9) & (t < edge + 1e-9 + width)
        i[inside] = charge / width
    return t, i, edges


def test_cycle_charges_finds_each_pulse():
    t, i, edges = pulse_train([5e-15, -3e-15, 20e-15])
    charges = charge.cycle_charges(t, i, edges)
    assert np.allclose(charges, [5e-15, -3e-15, 20e-15], rtol=0.02)


def test_cycle_charges_needs_three_edges():
    with pytest.raises(ValueError):
        charge.cycle_charges([0, 1e-9, 2e-9], [0, 0, 0], [1e-9])


# pump response and dead zone

def response(offsets, i_up=70 * UA, i_down=60 * UA, q0=-2e-15, dead=0.0):
    """Charges of an ideal pump that answers nothing below `dead` seconds."""
    charges = []
    for offset in offsets:
        effective = 0.0 if abs(offset) < dead else offset
        charges.append(q0 + effective * (i_up if offset > 0 else i_down))
    return np.array(charges)


SCHEDULE = np.array([0, 0, 0, 0, 1, -1, 2, -2, 3, -3, 0, 5, -5, 10, -10, 0, 1000, -1000]) * PS


def test_pump_response_reads_both_currents_and_the_offset_charge():
    q0, i_up, i_down, small = pfd.pump_response(SCHEDULE, response(SCHEDULE))
    assert q0 == pytest.approx(-2e-15)
    assert i_up == pytest.approx(70 * UA)
    assert i_down == pytest.approx(60 * UA)
    assert all(gain == pytest.approx(1.0) for _, gain in small)


def test_pump_response_keeps_up_and_down_apart_in_either_order():
    _, i_up, i_down, _ = pfd.pump_response(SCHEDULE, response(SCHEDULE, 55 * UA, 90 * UA))
    assert (i_up, i_down) == (pytest.approx(55 * UA), pytest.approx(90 * UA))


def test_pump_response_refuses_a_reversed_pump():
    charges = response(SCHEDULE, i_up=-70 * UA, i_down=-70 * UA)
    with pytest.raises(ValueError):
        pfd.pump_response(SCHEDULE, charges)


def test_pump_response_needs_zero_offsets():
    offsets = SCHEDULE.copy()
    offsets[np.abs(offsets) < 0.5 * PS] = 7 * PS
    with pytest.raises(ValueError):
        pfd.pump_response(offsets, response(offsets))


def test_dead_zone_of_an_ideal_pump_is_zero():
    *_, small = pfd.pump_response(SCHEDULE, response(SCHEDULE))
    assert pfd.dead_zone(small) == 0.0


def test_dead_zone_finds_the_largest_short_answer():
    *_, small = pfd.pump_response(SCHEDULE, response(SCHEDULE, dead=4 * PS))
    assert pfd.dead_zone(small) == pytest.approx(3 * PS)


def test_dead_zone_does_not_depend_on_the_order():
    small = [(5 * PS, 1.0), (-3 * PS, 0.2), (2 * PS, 0.1), (-1 * PS, 0.45)]
    assert pfd.dead_zone(small) == pytest.approx(3 * PS)
    assert pfd.dead_zone(small[::-1]) == pytest.approx(3 * PS)


def test_dead_zone_takes_half_as_the_bar():
    assert pfd.dead_zone([(2 * PS, 0.49)]) == pytest.approx(2 * PS)
    assert pfd.dead_zone([(2 * PS, 0.51)]) == 0.0


def test_small_signal_currents_are_the_slopes_of_each_side():
    *_, small = pfd.pump_response(SCHEDULE, response(SCHEDULE, 70 * UA, 35 * UA))
    up, down = pfd.small_signal_currents(small, 70 * UA, 35 * UA)
    assert up == pytest.approx(70 * UA)
    assert down == pytest.approx(35 * UA)


def test_low_widths_of_a_reset_pulse():
    t = np.linspace(0, 10e-9, 100001)
    v = np.where((t > 2e-9) & (t < 2e-9 + 220 * PS), 0.0, 1.8)
    v = np.where((t > 6e-9) & (t < 6e-9 + 110 * PS), 0.0, v)
    assert np.allclose(pfd.low_widths(t, v, 0.9), [220 * PS, 110 * PS], atol=0.5 * PS)


def test_low_widths_needs_a_pulse():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        pfd.low_widths(t, np.full_like(t, 1.8), 0.9)


# pump bench: band, gain, ripple

def test_nearest_band_moves_one_code_per_step():
    target = 3.2e9
    assert pump.nearest_band(3, target, target) == 3
    assert pump.nearest_band(3, target * 1.03, target) == 4
    assert pump.nearest_band(3, target / 1.03 / 1.03, target) == 1


def test_nearest_band_stays_in_the_bank():
    assert pump.nearest_band(3, 5e9, 3.2e9) == 7
    assert pump.nearest_band(3, 2e9, 3.2e9) == 0


def test_gain_is_the_slope_in_either_order():
    assert pump.gain((3.17e9, 3.19e9), (0.9, 1.0)) == pytest.approx(200e6)
    assert pump.gain((3.19e9, 3.17e9), (1.0, 0.9)) == pytest.approx(200e6)
    assert pump.gain((3.19e9, 3.17e9), (0.9, 1.0)) == pytest.approx(-200e6)


def test_gain_needs_two_control_voltages():
    with pytest.raises(ValueError):
        pump.gain((3.17e9, 3.19e9), (0.95, 0.95))


def ripple_record(amplitude, fref=100e6):
    """VCTRL with a tone at fref, a relaxing drift and the carrier's feedthrough."""
    t = np.linspace(0, 120e-9, 240001)
    v = (0.95 + 0.02 * np.exp(-t / 50e-9) + amplitude * np.sin(2 * math.pi * fref * t + 0.3)
         + 2e-3 * np.sin(2 * math.pi * 3.2e9 * t) + 2e-3 * np.sin(2 * math.pi * 12.8e9 * t))
    return t, v


def test_ripple_amplitude_reads_the_tone_through_drift_and_carrier():
    t, v = ripple_record(0.4e-3)
    assert pump.ripple_amplitude(t, v, 100e6, 40e-9, 80e-9) == pytest.approx(0.4e-3, rel=0.05)
    t, v = ripple_record(0.8e-3)
    assert pump.ripple_amplitude(t, v, 100e6, 40e-9, 80e-9) == pytest.approx(0.8e-3, rel=0.05)


def test_ripple_amplitude_refuses_a_window_outside_the_record():
    t, v = ripple_record(0.4e-3)
    with pytest.raises(ValueError):
        pump.ripple_amplitude(t, v, 100e6, 100e-9, 140e-9)


def test_printed_value_reads_an_echo():
    assert pump.printed_value("x\nvmid = 9.504e-01\n", "vmid") == pytest.approx(0.9504)
    with pytest.raises(SystemExit):
        pump.printed_value("vmid is 0.95\n", "vmid")


def test_clock_source_puts_each_edge_at_its_offset():
    class Corner:
        tref = TREF
        vdd = 1.8
    line = pump.clock_source(Corner(), "VREFS", "REFS", [0.0, 30 * PS, -30 * PS])
    values = [float(x) for x in line[line.index("(") + 1:line.rindex(")")].split()]
    t, v = np.array(values[0::2]), np.array(values[1::2])
    rises = t[1:][(v[:-1] < 0.9) & (v[1:] >= 0.9)]
    falls = t[1:][(v[:-1] >= 0.9) & (v[1:] < 0.9)]
    edges = (rises + t[:-1][(v[:-1] < 0.9) & (v[1:] >= 0.9)]) / 2
    assert np.allclose(edges, [TREF, 2 * TREF + 30 * PS, 3 * TREF - 30 * PS], atol=0.01 * PS)
    assert len(falls) == 3


def test_tank_frequency_of_a_known_sine(tmp_path):
    t = np.linspace(0, 10e-9, 20001)
    ip = 1.8 + 0.3 * np.sin(2 * math.pi * 3.2e9 * t)
    vn = 1.8 - 0.3 * np.sin(2 * math.pi * 3.2e9 * t)
    path = tmp_path / "tune_0"
    np.savetxt(path, np.column_stack([t, ip, t, vn, t, np.full_like(t, 0.95)]))
    assert pump.tank_frequency(path) == pytest.approx(3.2e9, rel=1e-3)


def test_tank_frequency_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "tune_0"
    path.write_text("0 1.8 0 1.8\nnot numbers\n")
    with pytest.raises(ValueError):
        pump.tank_frequency(path)
    with pytest.raises(ValueError):
        pump.tank_frequency(tmp_path / "absent")


def test_pfd_script_fails_on_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        pfd.main()


def test_offset_currents_keeps_up_and_down_apart():
    locked = [-1.5e-15, -1.5e-15]
    offsets = [-1.5e-15 + 70 * UA * 300 * PS, -1.5e-15 - 50 * UA * 300 * PS] * 2
    q0, up, down = pump.offset_currents(locked, offsets, 300 * PS)
    assert q0 == pytest.approx(-1.5e-15)
    assert (up, down) == (pytest.approx(70 * UA), pytest.approx(50 * UA))


def test_offset_currents_refuses_a_reversed_pump_and_short_input():
    offsets = [-21e-15, 21e-15] * 2
    with pytest.raises(ValueError):
        pump.offset_currents([0.0], offsets, 300 * PS)
    with pytest.raises(ValueError):
        pump.offset_currents([0.0], offsets[:3], 300 * PS)


def test_a_failed_operating_point_is_caught():
    assert pfd.operating_point_failed("Note: Starting source stepping\nWarning: source stepping failed\n")
    assert not pfd.operating_point_failed("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 10\n")


def test_pfd_script_fails_after_a_failed_operating_point(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("Warning: source stepping failed\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pfd.main() == 1


# pump bench: lock point, locked offset, leakage, HOLD

def test_lock_point_moves_along_the_gain():
    assert pump.lock_point(0.95, 3.21e9, 200e6, 3.2e9, 0.5, 1.35) == pytest.approx(0.90)
    assert pump.lock_point(0.95, 3.19e9, 200e6, 3.2e9, 0.5, 1.35) == pytest.approx(1.00)


def test_lock_point_stays_in_the_window():
    assert pump.lock_point(0.95, 3.0e9, 200e6, 3.2e9, 0.5, 1.35) == pytest.approx(1.35)
    assert pump.lock_point(0.95, 3.4e9, 200e6, 3.2e9, 0.5, 1.35) == pytest.approx(0.5)


def test_lock_point_refuses_a_falling_gain():
    with pytest.raises(ValueError):
        pump.lock_point(0.95, 3.21e9, -200e6, 3.2e9, 0.5, 1.35)


def test_locked_offset_cancels_the_charge_with_the_current_that_answers():
    # net down charge: DIV later, the longer up pulse answers
    assert pump.locked_offset(-2.6e-15, 130 * UA, 65 * UA) == pytest.approx(20 * PS)
    # net up charge: DIV earlier, the down pulse answers
    assert pump.locked_offset(2.6e-15, 130 * UA, 65 * UA) == pytest.approx(-40 * PS)
    assert pump.locked_offset(2.6e-15, 65 * UA, 130 * UA) == pytest.approx(-20 * PS)


def test_locked_offset_refuses_a_dead_pump():
    with pytest.raises(ValueError):
        pump.locked_offset(-1e-15, 0.0, 130 * UA)


def test_leak_deck_holds_both_pins_at_the_lock_point():
    text = pump.leak_deck(Corner(), 0.99)
    assert "XCP VDD 0 0 VDD 0 VDD OUT CP1 NB_CP VMID 0 VDD VDD 0 rq_cp" in text
    assert "VOUT OUT 0 0.9900" in text and "VPIN CP1 0 0.9900" in text
    assert "let leak = i(vout) + i(vpin)" in text


def test_settling_time_of_a_known_exponential():
    t = np.linspace(0, 1e-6, 100001)
    start, tau = 100e-9, 30e-9
    v = np.where(t < start, 0.0, 0.95 - 0.95 * np.exp(-(t - start) / tau))
    reference = np.full_like(t, 0.95)
    expected = tau * math.log(0.95 / 10e-3)
    assert pump.settling_time(t, v, reference, start) == pytest.approx(expected, rel=0.01)
    # from above, with the same error
    assert pump.settling_time(t, 1.9 - v, reference, start) == pytest.approx(expected, rel=0.01)


def test_settling_time_refuses_a_record_that_never_settles():
    t = np.linspace(0, 1e-6, 1001)
    v = np.full_like(t, 0.9)
    with pytest.raises(ValueError):
        pump.settling_time(t, v, np.full_like(t, 0.95), 100e-9)
    with pytest.raises(ValueError):
        pump.settling_time(t, np.full_like(t, 0.95), np.full_like(t, 0.95), 2e-6)


def test_pump_current_adds_both_pins_on_one_scale():
    t = np.linspace(0, 1e-9, 11)
    waves = {"iprobe": (t, np.full_like(t, 2e-6)), "iprobe1": (t, np.full_like(t, -0.5e-6))}
    assert np.allclose(pump.pump_current(waves)[1], 1.5e-6)
    waves["iprobe1"] = (t * 2, waves["iprobe1"][1])
    with pytest.raises(ValueError):
        pump.pump_current(waves)


class Corner:
    name, process, vdd, temp, fref = "tt", "tt", 1.8, 27.0, 100e6
    tref, target = 10e-9, 3.2e9


def test_ripple_deck_wires_both_filter_nodes_and_their_probes():
    text = pump.ripple_deck(Corner(), 2, 7, 0.907, [21 * PS] * 8, "ripple")
    assert "XCP VDD 0 UP UPB DN DNB OUT CP1 NB_CP VMID 0 VDD VDD 0 rq_cp" in text
    assert "XLPF VCTRL VC1 0 rq_lpf" in text
    assert "VPROBE1 CP1 VC1 0" in text
    assert ".ic v(VCTRL)=0.9070 v(VC1)=0.9070" in text
    assert "wrdata ripple i(vprobe) i(vprobe1) v(vctrl) v(refs)" in text


def test_hold_deck_starts_both_filter_nodes_away_from_vmid():
    text = pump.hold_deck(Corner(), 0.0)
    assert "XCP VDD 0 0 VDD 0 VDD VCTRL VC1 NB_CP VMID HOLD 0 VDD 0 rq_cp" in text
    assert ".ic v(VCTRL)=0 v(VC1)=0" in text
    assert [line for line in text.splitlines() if line.startswith("tran ")] == ["tran 5.0000e-10 5.5000e-07"]


def test_tuning_runs_centre_on_the_given_control_voltage():
    commands = pump.tuning_commands(Corner(), 2, 7, 0.907)
    assert [command for command in commands if command.startswith("alter vctl")] == [
        "alter vctl dc = 0.857000", "alter vctl dc = 0.957000"]
    assert commands[:3] == ["alter vb0 dc = 0", "alter vb1 dc = 1.8", "alter vb2 dc = 0"]
    assert "alter va3 dc = 0" in commands and "alter va0 dc = 1.8" in commands
    assert "alter vhold dc = 0" in commands
    assert "wrdata tune_1 v(ip) v(in) v(vctrl)" in commands


def test_band_levels_follow_the_code_and_refuse_others():
    assert pump.band_levels(Corner(), 6) == [0.0, 1.8, 1.8]
    with pytest.raises(ValueError):
        pump.band_levels(Corner(), 8)


def test_session_deck_sets_band_code_and_hold_by_source():
    text = pump.session_deck(Corner())
    assert "XVCO VDD 0 IP IN QP QN VCTRL B0 B1 B2 A0 A1 A2 A3 VDD HOLD NB_TAIL VB_VAR VPTAT rq_qvco" in text
    assert "VB0 B0 0 1.8" in text and "VB1 B1 0 1.8" in text and "VHOLD HOLDS 0 0" in text


def test_run_keeps_the_simulator_setup_of_signoff(tmp_path, monkeypatch):
    class Done:
        returncode, stdout, stderr = 0, "ok\n", ""
    monkeypatch.setattr(pump.subprocess, "run", lambda *args, **kwargs: Done())
    pump.run(tmp_path, "deck", "title\n.end\n")
    assert not (tmp_path / ".spiceinit").exists()


def test_run_fails_on_a_simulator_error(tmp_path, monkeypatch):
    class Done:
        returncode, stdout, stderr = 0, "Error: unknown subckt rq_cp\n", ""
    monkeypatch.setattr(pump.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(SystemExit):
        pump.run(tmp_path, "deck", "title\n.end\n")


# decks and ports

ROOT = pathlib.Path(__file__).resolve().parent.parent


def ports(cell):
    """Port count of a cell's subcircuit in spice/."""
    for line in (ROOT / "spice" / f"{cell}.spice").read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return len(line.split()) - 2
    raise AssertionError(f"no .subckt in {cell}")


def instances(text, cell):
    """Node counts of every instance of cell in a netlist text (continuations joined)."""
    joined = text.replace("\n+", " ")
    found = []
    for line in joined.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and cell in fields:
            found.append(fields.index(cell) - 1)
    return found


@pytest.mark.parametrize("cell", ["rq_cp", "rq_lpf", "rq_vmon", "rq_bias"])
def test_every_instance_has_the_cells_ports(cell):
    texts = [(ROOT / "benches" / name).read_text() for name in ("pfd.sp", "vmon.sp", "bias.sp", "qvco_tune.sp",
                                                               "qvco_quad.sp", "qvco_alone.sp", "div.sp")]
    texts.append((ROOT / "spice" / "rq_pll.spice").read_text())
    texts.append(pump.ripple_deck(Corner(), 2, 7, 0.9, [0.0] * 8, "ripple"))
    texts.append(pump.hold_deck(Corner(), 0.0))
    counts = [count for text in texts for count in instances(text, cell)]
    assert counts and all(count == ports(cell) for count in counts)


def test_stand_ins_keep_the_cells_ports():
    text = (ROOT / "benches" / "behavioural" / "stand_ins.spice").read_text()
    for cell in ("rq_cp", "rq_lpf", "rq_vmon", "rq_bias", "rq_qvco", "rq_amp"):
        heads = [line for line in text.splitlines() if line.startswith(f".subckt {cell} ")]
        assert len(heads) == 1 and len(heads[0].split()) - 2 == ports(cell)


@pytest.mark.parametrize("deck", ["pfd.sp", "vmon.sp"])
def test_decks_name_no_kit_path(deck):
    for line in (ROOT / "benches" / deck).read_text().splitlines():
        assert not line.lower().startswith((".lib", ".include /")), line
        assert "/opt/" not in line


# window monitor

def triangle(low, high, flag_at, rising_asserts):
    """A ramp low -> high -> low and a flag with known assert and release levels."""
    t = np.linspace(0, 22e-6, 22001)
    ramp = np.where(t < 11e-6, low + (high - low) * t / 11e-6, high - (high - low) * (t - 11e-6) / 11e-6)
    asserted, released = flag_at
    return t, ramp, flag_with_hysteresis(ramp, asserted, released, rising_asserts, False)


def test_monitor_trips_of_vlo_and_vhi():
    t, ramp, flag = triangle(0.45, 0.56, (0.500, 0.515), rising_asserts=False)
    events = vmon.trips(t, ramp, flag, 0.9)
    assert vmon.assert_release(events, rising_asserts=False) == (
        pytest.approx(0.500, abs=2e-4), pytest.approx(0.515, abs=2e-4))
    t, ramp, flag = triangle(1.30, 1.41, (1.350, 1.332), rising_asserts=True)
    events = vmon.trips(t, ramp, flag, 0.9)
    assert vmon.assert_release(events, rising_asserts=True) == (
        pytest.approx(1.350, abs=2e-4), pytest.approx(1.332, abs=2e-4))


def test_monitor_refuses_hysteresis_the_wrong_way():
    t, ramp, flag = triangle(0.45, 0.56, (0.500, 0.515), rising_asserts=False)
    with pytest.raises(ValueError):
        vmon.assert_release(vmon.trips(t, ramp, flag, 0.9), rising_asserts=True)


def test_monitor_refuses_a_chattering_flag():
    t, ramp, flag = triangle(0.45, 0.56, (0.500, 0.515), rising_asserts=False)
    flag[(t > 3e-6) & (t < 3.01e-6)] = 0.0
    with pytest.raises(ValueError):
        vmon.assert_release(vmon.trips(t, ramp, flag, 0.9), rising_asserts=False)


def test_monitor_script_fails_on_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        vmon.main()


# monitor start and supply

US = 1e-6


def flag_with_hysteresis(ramp, asserted, released, rising_asserts, state):
    """A flag that follows a ramp with known assert and release levels from a given state."""
    flag = np.zeros_like(ramp)
    for k, v in enumerate(ramp):
        if rising_asserts:
            state = v >= asserted if not state else v > released
        else:
            state = v <= asserted if not state else v < released
        flag[k] = 1.8 if state else 0.0
    return flag


def monitor_record(path, valid, supply, vdd=1.8):
    """A record laid out as the vmon deck writes it: EN at 0.5 us, four control nodes held
    below, above and inside the window until 6.5 us, then ramps of 10 mV/us on the first two.
    valid gives, for the monitors below and above, when their flag rises after EN and, for the
    two inside, when a false flag ends; the flags trip at 0.500/0.515 V and vdd - 0.45/0.468 V;
    supply gives the first two monitors' settled currents."""
    t = np.linspace(0, 25 * US, 25001)
    enable, lead = 0.5 * US, 6.5 * US

    def ramp(start, turn, stop, first, second):
        up = np.clip((t - lead) / first, 0, 1)
        down = np.clip((t - lead - first) / second, 0, 1)
        return start + (turn - start) * up + (stop - turn) * down

    en = np.where(t >= enable, vdd, 0.0)
    low = ramp(0.485, 0.56, 0.45, 7.5 * US, 11 * US)
    high = ramp(vdd - 0.44, vdd - 0.505, vdd - 0.395, 6.5 * US, 11 * US)
    vlo = flag_with_hysteresis(low, 0.500, 0.515, rising_asserts=False, state=True)
    vhi = flag_with_hysteresis(high, vdd - 0.45, vdd - 0.468, rising_asserts=True, state=True)
    vlo[t < enable + valid[0]] = 0.0
    vhi[t < enable + valid[1]] = 0.0
    # a short false VHI on the low monitor at EN, as a kick would make
    vhi_low = np.where((t > enable) & (t < enable + 0.1 * US), vdd, 0.0)
    vlo_high = np.zeros_like(t)
    # inside: a false VLO near the low edge and a false VHI near the high edge
    vlo_inner_low = np.where((t > enable) & (t < enable + valid[2]), vdd, 0.0)
    vhi_inner_high = np.where((t > enable) & (t < enable + valid[3]), vdd, 0.0)
    quiet = np.zeros_like(t)
    # supply: leakage, a start-up surge, then the settled current
    surge = (t > enable) & (t < enable + 0.3 * US)
    current_low = np.where(t < enable, 80e-12, np.where(surge, 100e-6, supply[0]))
    current_high = np.where(t < enable, 80e-12, np.where(surge, 100e-6, supply[1]))
    columns = [t, en, low, vlo, vhi_low, high, vhi, vlo_high, current_low, current_high,
               vlo_inner_low, quiet, quiet, vhi_inner_high]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def test_monitor_enable_time_reads_the_one_rise():
    t = np.linspace(0, 2 * US, 2001)
    en = np.where(t >= 0.5 * US, 1.8, 0.0)
    assert vmon.enable_time(t, en, 0.9) == pytest.approx(0.5 * US, abs=1e-9)


@pytest.mark.parametrize("en", [np.zeros(2001), np.where((np.linspace(0, 2, 2001) % 1) > 0.5, 1.8, 0.0)])
def test_monitor_enable_time_refuses_no_rise_or_two(en):
    t = np.linspace(0, 2 * US, 2001)
    with pytest.raises(ValueError):
        vmon.enable_time(t, en, 0.9)


def test_monitor_ramp_start_and_a_node_that_never_moves():
    t = np.linspace(0, 10 * US, 10001)
    ramp = 0.45 + 0.01 * np.clip(t - 6.5 * US, 0, None) / US
    assert vmon.ramp_start(t, ramp) == pytest.approx(7.0 * US, abs=2e-9)
    with pytest.raises(ValueError):
        vmon.ramp_start(t, np.full_like(t, 0.45))


@pytest.mark.parametrize("order", [1, -1])
def test_monitor_valid_time_takes_the_later_flag_in_either_order(order):
    t = np.linspace(0, 5 * US, 5001)
    rises = np.where(t > 1.3 * US, 1.8, 0.0)
    glitch = np.where((t > 0.6 * US) & (t < 0.8 * US), 1.8, 0.0)
    flags = [(rises, True), (glitch, False)][::order]
    assert vmon.valid_time(t, flags, 0.9, 0.5 * US, 4 * US) == pytest.approx(0.8 * US, abs=2e-9)
    late = np.where((t > 0.6 * US) & (t < 2.0 * US), 1.8, 0.0)
    flags = [(rises, True), (late, False)][::order]
    assert vmon.valid_time(t, flags, 0.9, 0.5 * US, 4 * US) == pytest.approx(1.5 * US, abs=2e-9)


def test_monitor_valid_time_of_flags_right_from_the_start_is_zero():
    t = np.linspace(0, 5 * US, 5001)
    assert vmon.valid_time(t, [(np.full_like(t, 1.8), True), (np.zeros_like(t), False)], 0.9,
                           0.5 * US, 4 * US) == 0.0


def test_monitor_valid_time_refuses_a_wrong_flag_and_swapped_expectations():
    t = np.linspace(0, 5 * US, 5001)
    rises = np.where(t > 1.3 * US, 1.8, 0.0)
    with pytest.raises(ValueError):
        vmon.valid_time(t, [(np.zeros_like(t), True)], 0.9, 0.5 * US, 4 * US)
    with pytest.raises(ValueError):
        vmon.valid_time(t, [(rises, False)], 0.9, 0.5 * US, 4 * US)
    with pytest.raises(ValueError):
        vmon.valid_time(t, [(rises, True)], 0.9, 0.5 * US, 6 * US)


def test_monitor_settled_mean_reads_a_known_current():
    t = np.linspace(0, 5 * US, 5001)
    current = np.where(t < 1 * US, 100e-6, 30e-6)
    assert vmon.settled_mean(t, current, 3 * US, 4 * US) == pytest.approx(30e-6, rel=1e-9)


@pytest.mark.parametrize("current", [lambda t: 30e-6 + 2e-6 * t / US, lambda t: -30e-6 + 0 * t])
def test_monitor_settled_mean_refuses_a_drift_or_a_swapped_sign(current):
    t = np.linspace(0, 5 * US, 5001)
    with pytest.raises(ValueError):
        vmon.settled_mean(t, current(t), 3 * US, 4 * US)


@pytest.mark.parametrize("valid, supply", [((0.8, 0.6, 0.9, 0.3), (31e-6, 29e-6)),
                                           ((0.6, 0.8, 0.3, 0.9), (29e-6, 31e-6))])
def test_monitor_script_reads_start_supply_and_trips(tmp_path, monkeypatch, capsys, valid, supply):
    monitor_record(tmp_path / "vmon_wave.txt", [value * US for value in valid], supply)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert vmon.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    figures = {name: float(value) for name, value in printed.items()}
    for name, value in zip(["low", "high", "inner_low", "inner_high"], valid):
        assert figures[f"valid_{name}_us"] == pytest.approx(value, abs=0.002)
    assert figures["valid_us"] == pytest.approx(0.9, abs=0.002)
    assert figures["supply_low_ua"] == pytest.approx(supply[0] * 1e6, abs=0.01)
    assert figures["supply_high_ua"] == pytest.approx(supply[1] * 1e6, abs=0.01)
    assert figures["supply_ua"] == pytest.approx(31.0, abs=0.01)
    assert figures["supply_off_na"] == pytest.approx(0.08, abs=0.001)
    assert figures["vlo_assert_v"] == pytest.approx(0.500, abs=2e-4)
    assert figures["vlo_release_v"] == pytest.approx(0.515, abs=2e-4)
    assert figures["vhi_assert_v"] == pytest.approx(1.350, abs=2e-4)
    assert figures["vhi_release_v"] == pytest.approx(1.332, abs=2e-4)
    assert figures["vhi_hysteresis_mv"] == pytest.approx(18.0, abs=0.3)


@pytest.mark.parametrize("valid", [(0.8, 9.0, 0.3, 0.3), (0.8, 0.6, 0.3, 9.0)])
def test_monitor_script_fails_when_a_flag_never_comes_right(tmp_path, monkeypatch, valid):
    monitor_record(tmp_path / "vmon_wave.txt", [value * US for value in valid], (31e-6, 29e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        vmon.main()


def test_monitor_script_fails_on_a_garbled_record(tmp_path, monkeypatch):
    path = tmp_path / "vmon_wave.txt"
    monitor_record(path, [0.8 * US, 0.6 * US, 0.3 * US, 0.3 * US], (31e-6, 29e-6))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        vmon.main()
