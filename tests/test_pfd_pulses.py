"""Tests of the pfd_pulses bench's pulse count and of the reset minimum's search"""

import numpy as np
import pytest

import pfd_pulses
import reset_minimum
from pulses import FIRST, NS, PERIOD, PS, VDD, square

RESET = 0.5 * NS
STEP = 5 * PS
CYCLES = pfd_pulses.WARMUP_CYCLES + pfd_pulses.COMPARISONS
# DIV after REF at the detector's inputs: the warm-up aligned, then -290 to +210 ps in 25 ps
# steps, 1 ns each way, and one more aligned, as the deck's chains skew its sources by -40 ps
OFFSETS = [0.0] * pfd_pulses.WARMUP_CYCLES + [(-290 + 25 * k) * PS for k in range(21)] + [-1040 * PS, 960 * PS,
                                                                                         -40 * PS]


def detector(offsets=OFFSETS, again=(), reset=RESET):
    """REFI, DIVCK, UP, DN and RESET_B of a tri-state detector; each comparison in again fires its
    UP and DN a second time, 0.7 ns after the first reset, as the fault does."""
    times = np.arange(0, FIRST + (len(offsets) + 1) * PERIOD, STEP)
    refs = FIRST + PERIOD * np.arange(len(offsets))
    divs = refs + np.asarray(offsets)
    ups, downs, resets = [], [], []
    for index, (ref, div) in enumerate(zip(refs, divs)):
        end = max(ref, div) + reset
        ups.append((ref, end))
        downs.append((div, end))
        resets.append((end - reset, end))
        if index in again:
            ups.append((end + 0.7 * NS, end + 0.7 * NS + reset))
            downs.append((end + 0.7 * NS, end + 0.7 * NS + reset))
            resets.append((end + 0.7 * NS, end + 0.7 * NS + reset))
    return {"refi": (times, square(times, [(ref, ref + PERIOD / 2) for ref in refs])),
            "divck": (times, square(times, [(div, div + PERIOD / 2) for div in divs])),
            "up": (times, square(times, ups)), "down": (times, square(times, downs)),
            "reset_b": (times, VDD - square(times, resets)), "phok": (times, np.full_like(times, VDD))}


def write(folder, waves):
    """The waves as ngspice's wrdata writes them: a time and a value column for each."""
    columns = []
    for name in pfd_pulses.NAMES:
        columns += list(waves[name])
    np.savetxt(folder / "pulses_wave.txt", np.column_stack(columns))


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()
            if " = " in line}


def test_a_clean_detector_has_no_errors(tmp_path, monkeypatch, capsys):
    print("one UP and one DN in every comparison: no errors, the reset's width read back")
    write(tmp_path, detector())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pfd_pulses.main() == 0
    result = figures(capsys)
    assert result["pulse_errors"] == 0
    assert result["reset_least_ps"] == pytest.approx(500, abs=2)
    assert result["reset_most_ps"] == pytest.approx(500, abs=2)
    assert result["offset_span_ps"] == pytest.approx(2000, abs=2)


def test_a_detector_that_fires_again_counts_each_comparison(tmp_path, monkeypatch, capsys):
    print("two comparisons whose UP and DN fire twice give two errors, in both orders of the sweep")
    for offsets in (OFFSETS, OFFSETS[:3] + OFFSETS[3:][::-1]):
        write(tmp_path, detector(offsets, again=(5, 20)))
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        assert pfd_pulses.main() == 0
        assert figures(capsys)["pulse_errors"] == 2


def test_a_warm_up_fault_is_not_counted(tmp_path, monkeypatch, capsys):
    print("a second pulse in a warm-up cycle is not a comparison")
    write(tmp_path, detector(again=(0,)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pfd_pulses.main() == 0
    assert figures(capsys)["pulse_errors"] == 0


def test_count_errors_needs_exactly_one_of_each():
    print("no pulse, one, two: only one UP and one DN passes")
    assert pfd_pulses.count_errors([1, 1, 0, 2, 1], [1, 0, 1, 1, 2]) == 4
    assert pfd_pulses.count_errors([1, 1], [1, 1]) == 0
    with pytest.raises(ValueError):
        pfd_pulses.count_errors([1, 1], [1])


def test_rises_are_counted_and_not_falls():
    print("a pulse held over a window's start counts in neither window; a rise counts where it lies")
    times = np.arange(0, 40 * NS, STEP)
    wave = square(times, [(4 * NS, 12 * NS), (25 * NS, 26 * NS)])
    spans = np.array([[0, 10 * NS], [10 * NS, 20 * NS], [20 * NS, 30 * NS]])
    assert list(pfd_pulses.rises_in(times, wave, VDD / 2, spans)) == [1, 0, 1]


def test_a_sweep_that_misses_a_target_fails():
    print("offsets that never reach 100 ps late cannot judge that case")
    assert pfd_pulses.coverage([-105, -3, 96]) == {-100.0: -105.0, 0.0: -3.0, 100.0: 96.0}
    with pytest.raises(ValueError):
        pfd_pulses.coverage([-105, -3, 60])
    with pytest.raises(ValueError):
        pfd_pulses.coverage([])


def test_a_missing_or_garbled_record_fails(tmp_path, monkeypatch):
    print("no record, a garbled one, or too few edges: the bench fails")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        pfd_pulses.main()
    (tmp_path / "pulses_wave.txt").write_text("0 1 2\n1 2 x\n")
    with pytest.raises(ValueError):
        pfd_pulses.main()
    write(tmp_path, detector(OFFSETS[:10]))
    with pytest.raises(ValueError):
        pfd_pulses.main()


def test_the_reset_minimum_search_finds_a_known_threshold():
    print("a flip-flop that clears from 300 ps of source pulse: found within the resolution")

    def clears(width):
        return (width + 100.0) * PS, width >= 300.0

    found = reset_minimum.shortest(clears)
    assert 400 * PS <= found <= (400 + reset_minimum.RESOLUTION_PS) * PS
    with pytest.raises(ValueError):
        reset_minimum.shortest(lambda width: (width * PS, True))
    with pytest.raises(ValueError):
        reset_minimum.shortest(lambda width: (width * PS, False))


def test_the_reset_minimum_reads_every_measure():
    print("an ngspice log without a measure fails")
    log = "rb_fall = 2.5e-09\nrb_rise = 2.9e-09\nq_before = 1.8\nq_end = 1e-9\n"
    assert reset_minimum.measured(log)["rb_rise"] == pytest.approx(2.9e-9)
    with pytest.raises(ValueError):
        reset_minimum.measured(log.replace("q_end = 1e-9\n", ""))


def test_a_failed_operating_point_fails(tmp_path, monkeypatch):
    print("ngspice ran on from a guessed operating point: the bench fails")
    write(tmp_path, detector())
    (tmp_path / "run.log").write_text("Warning: source stepping failed\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pfd_pulses.main() == 1
