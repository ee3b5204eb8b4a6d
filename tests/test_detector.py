"""rq_amp's threshold reading"""

import os
import pathlib

import numpy as np
import pytest

from measure import detector

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_LIBRARY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
VDD = 1.8
PERIOD = 10e-9
FIRST_EDGE = 2.5e-9
START = 40e-9


def waveform(rise_s, start_v=0.3, slope_v_s=1e6, high_at_start=False, stop_s=600e-9):
    """A ramp of known slope, CK at 100 MHz and AMPHI rising at rise_s, 0.2 ns edges."""
    time = np.arange(0, stop_s, 0.05e-9)
    amplitude = start_v + slope_v_s * time
    phase = np.mod(time - FIRST_EDGE, PERIOD)
    ck = np.where((time >= FIRST_EDGE) & (phase < PERIOD / 2), VDD, 0.0)
    amphi = np.clip((time - rise_s) / 0.2e-9 + 0.5, 0, 1) * VDD
    if high_at_start:
        amphi = np.where(time < START + 5e-9, VDD, amphi)
    return time, amplitude, ck, amphi


def write(path, time, *vectors):
    """The wrdata layout: a time column before each vector."""
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def test_known_ramp_and_rise():
    print("1 mV/ns from 0.3 V; AMPHI rises 2 ns after the CK edge at 212.5 ns: between 0.5025 "
          "and 0.5125 V, so 0.5075 V")
    threshold, delay = detector.threshold_from(*waveform(214.5e-9), VDD, START)
    print(f"threshold {threshold:.5f} V, delay {delay * 1e9:.3f} ns")
    assert threshold == pytest.approx(0.5075, abs=0.5e-3)
    assert delay == pytest.approx(2e-9, abs=0.05e-9)


def test_later_rise_reads_higher():
    print("a rise two cycles later reads 20 mV higher, an earlier one lower")
    early, _ = detector.threshold_from(*waveform(194.5e-9), VDD, START)
    late, _ = detector.threshold_from(*waveform(214.5e-9), VDD, START)
    assert late - early == pytest.approx(0.020, abs=0.5e-3)


def test_rise_through_the_file(tmp_path):
    print("the same answer through a wrdata file")
    path = tmp_path / "amp.txt"
    time, amplitude, ck, amphi = waveform(214.5e-9)
    write(path, time, amplitude, ck, amphi)
    read = detector.read_waveform(path)
    threshold, _ = detector.threshold_from(*read, VDD, START)
    assert threshold == pytest.approx(0.5075, abs=0.5e-3)


def test_never_rising_raises():
    time, amplitude, ck, amphi = waveform(1.0)
    with pytest.raises(RuntimeError, match="never rose"):
        detector.threshold_from(time, amplitude, ck, amphi, VDD, START)


def test_already_high_raises():
    with pytest.raises(RuntimeError, match="already high"):
        detector.threshold_from(*waveform(300e-9, high_at_start=True), VDD, START)


def test_power_up_state_before_start_is_not_a_rise():
    print("AMPHI high from the operating point and cleared by the first CK is not read")
    time, amplitude, ck, amphi = waveform(214.5e-9)
    amphi = np.where(time < 4e-9, VDD, amphi)
    threshold, _ = detector.threshold_from(time, amplitude, ck, amphi, VDD, START)
    assert threshold == pytest.approx(0.5075, abs=0.5e-3)


def test_missing_file_raises(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        detector.read_waveform(tmp_path / "absent.txt")


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "amp.txt"
    path.write_text("0 0.3 0 0 0 0\n1e-9 0.3 1e-9 nonsense 1e-9 0\n")
    with pytest.raises(RuntimeError, match="garbled"):
        detector.read_waveform(path)


def test_short_row_raises(tmp_path):
    path = tmp_path / "amp.txt"
    path.write_text("0 0.3 0 0\n1e-9 0.3 1e-9 0\n")
    with pytest.raises(RuntimeError, match="columns"):
        detector.read_waveform(path)


def test_missing_measure_raises():
    with pytest.raises(RuntimeError, match="amp_i"):
        detector.measured("no measures here\n", "amp_i")


def hand_preamble():
    cells = "\n".join(f".include {ROOT / 'spice' / (cell + '.spice')}" for cell in ("rq_bias", "rq_amp"))
    return f".lib {KIT_LIBRARY} tt\n.temp 27\n{cells}\n"


def test_threshold_at_tt_with_the_kit(tmp_path):
    print("rq_amp and rq_bias at tt, schematic: about 0.55 V of swing")
    assert KIT_LIBRARY.is_file(), f"{KIT_LIBRARY} is missing"
    threshold = detector.threshold_v(tmp_path, hand_preamble(), VDD, 100e6)
    assert 0.50 < threshold < 0.60


def test_ngspice_error_raises(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        detector.threshold_v(tmp_path, ".include /nonexistent/cells.spice\n", VDD, 100e6)


# the session's coarse and fine ramps

class FakeSession:
    """Answers ramp_commands as an ideal detector would: AMPHI rises at the first CK edge whose
    amplitude lies above the threshold, lag_s after the amplitude reaches a level (so the
    reading of a fast ramp is high), 2 ns after that edge."""

    def __init__(self, folder, threshold, lag_s=7e-9, current="-1.3e-05", ramps=None):
        self.folder = folder
        self.threshold = threshold
        self.lag_s = lag_s
        self.current = current
        self.ramps = [] if ramps is None else ramps

    def send(self, commands):
        start, end, delay, ramp = [float(value) for value in commands[0].split("= [")[1].split()[:4]]
        self.ramps.append((start, end))
        rate = (end - start) / ramp
        name = commands[3].split()[1]
        stop = delay + ramp
        time = np.arange(0, stop, 0.05e-9)
        amplitude = np.clip(start + rate * (time - delay), start, end)
        phase = np.mod(time - FIRST_EDGE, PERIOD)
        ck = np.where((time >= FIRST_EDGE) & (phase < PERIOD / 2), VDD, 0.0)
        seen = np.clip(start + rate * (time - delay - self.lag_s), start, end)
        edges = detector.crossings(time, ck, VDD / 2)
        above = edges[(np.interp(edges, time, seen) > self.threshold) & (edges > delay)]
        rise = above[0] + 2e-9 if above.size else 10.0
        amphi = np.clip((time - rise) / 0.2e-9 + 0.5, 0, 1) * VDD
        write(self.folder / name, time, amplitude, ck, amphi)
        return f"amp_i               =  {self.current} from=  4.0e-08 to=  2.0e-07\n"


@pytest.mark.parametrize("threshold", [0.5408, 0.5561, 0.5249])
def test_session_reads_a_known_threshold(tmp_path, threshold):
    print(f"an ideal detector at {threshold} V, lagging 7 ns: the fine ramp reads it within its "
          f"2 mV decisions and 1.4 mV of lag")
    ramps = []
    found, delay, current = detector.session_measure(FakeSession(tmp_path, threshold, ramps=ramps), VDD,
                                                     say=lambda text: None)
    assert ramps[0] == (detector.SESSION_START_V, detector.SESSION_END_V)
    assert 0 <= found - threshold <= 2.5e-3
    assert delay == pytest.approx(2e-9, abs=0.05e-9)
    assert current == pytest.approx(1.3e-5)


def test_session_moves_a_fine_ramp_that_misses(tmp_path):
    print("a coarse reading 40 mV high: the fine ramp starts above the threshold and moves down")
    ramps = []
    session = FakeSession(tmp_path, 0.5300, lag_s=27e-9, ramps=ramps)
    found, _, _ = detector.session_measure(session, VDD, say=lambda text: None)
    assert len(ramps) >= 3 and ramps[2][0] < ramps[1][0]
    assert 0 <= found - 0.5300 <= 6e-3


def test_session_without_a_rise_fails(tmp_path):
    print("a threshold above the coarse ramp's end fails")
    with pytest.raises(RuntimeError, match="never rose"):
        detector.session_measure(FakeSession(tmp_path, 0.70), VDD, say=lambda text: None)


def test_session_without_its_current_fails(tmp_path):
    print("a session that printed no amp_i fails")
    with pytest.raises(RuntimeError, match="amp_i"):
        detector.session_measure(FakeSession(tmp_path, 0.54, current="nan-garbled"), VDD, say=lambda text: None)


def test_ramp_commands_hold_then_rise():
    commands = detector.ramp_commands("amp_fine", 0.52, 0.56, 0.2e6)
    assert commands[0].startswith("alter @vampl[pulse] = [ 0.52000 0.56000 4.000000e-08 2.000000e-07 ")
    assert commands[1].startswith(f"tran {detector.STEP_S:.4e} 2.400000e-07")
    assert commands[3] == "wrdata amp_fine.txt v(AMPL) v(CK) v(AMPHI)"


def test_session_deck_starts_with_the_coarse_ramp():
    text = detector.session_deck(".include header.spice\n", VDD, 100e6)
    assert "VAMPL AMPL 0 PULSE(0.47 0.65 4.000000e-08 9.000000e-08 1e-9 1 2)" in text
    assert text.rstrip().endswith(".end")
