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
