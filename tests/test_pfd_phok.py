"""Tests of the pfd bench's phase-window reading"""

import numpy as np
import pytest

import pfd
from pulses import EDGE, FIRST, NS, PERIOD, PS, VDD, square

RESET = 0.5 * NS
ICP = 130e-6
# the deck's dead-zone pattern, DIV after REF
PATTERN = [offset * PS for offset in (0, 0, 0, 0, 1, -1, 2, -2, 3, -3, 0, 4, -4, 5, -5, 7, -7, 0, 10, -10, 20, -20,
                                      50, -50, 0, 1000, -1000)]


def ramp_offsets(cycles=pfd.RAMP_CYCLES, first=50 * PS, step=50 * PS):
    """The deck's two ramps: DIV later, then earlier, by first plus step a cycle."""
    later = [first + k * step for k in range(cycles)]
    return later + [-offset for offset in later]


def detector_waves(offsets, up_trip, down_trip, latched=True, glitch=None):
    """What the deck records for DIV after REF by offsets (s) a cycle: sources, UP and DN, the pump's
    current, the reset and PHOK, which falls once UP outlasts up_trip or DN outlasts down_trip.
    Unlatched, PHOK is low only while a long pulse lasts; glitch, a cycle's index, drops it for
    0.3 ns in the middle of that cycle."""
    refs = FIRST + PERIOD * np.arange(len(offsets) + 2)
    divs = refs[:len(offsets)] + np.asarray(offsets)
    ups, downs, resets, phok_pulses = [], [], [], []
    level, since = True, 0.0
    for ref, div in zip(refs, divs):
        end = max(ref, div) + RESET
        ups.append((ref, end))
        downs.append((div, end))
        resets.append((end - RESET / 2, end + RESET))
        long = (end - ref) >= up_trip or (end - div) >= down_trip
        if latched:
            if level and long:
                phok_pulses.append((since, end + 0.1 * NS))
            elif not level and not long:
                since = end + 0.1 * NS
            level = not long
        elif long:
            phok_pulses.append((since, min(ref, div) + 0.5 * NS))
            since = end + 0.1 * NS
    if level or not latched:
        phok_pulses.append((since, refs[-1] + PERIOD))
    if glitch is not None:
        middle = refs[glitch] + PERIOD / 2
        phok_pulses = [piece for rise, fall in phok_pulses
                       for piece in ([(rise, middle), (middle + 0.3 * NS, fall)] if rise < middle < fall
                                     else [(rise, fall)])]

    # time points at every edge's ends and midpoints, and a coarse grid between
    marks = [edge for pair in ups + downs + resets + phok_pulses for edge in pair] + list(refs) + list(divs)
    times = np.unique(np.concatenate([np.array(marks)[:, None] + np.array([-EDGE / 2, 0, EDGE / 2]),
                                      np.arange(0, refs[-1] + PERIOD, 0.5 * NS)[:, None]], axis=None))
    times = times[times >= 0]
    up = square(times, ups)
    down = square(times, downs)
    waves = {
        "iprobe": ICP * (up - down) / VDD,
        "ref_source": VDD - square(times, [(ref, ref + PERIOD / 2) for ref in refs]),
        "div_source": VDD - square(times, [(div, div + PERIOD / 2) for div in divs]),
        "reset_b": VDD - square(times, resets),
        "vctrl": np.full_like(times, 0.95),
        "up": up,
        "down": down,
        "phok": square(times, phok_pulses),
    }
    return times, waves


def write_record(folder, times, waves):
    rows = np.column_stack([times] + [waves[name] for name in pfd.NAMES])
    np.savetxt(folder / "pfd_wave.txt", rows)


def run_script(tmp_path, monkeypatch, capsys, up_trip, down_trip, glitch=None):
    times, waves = detector_waves(PATTERN + ramp_offsets(), up_trip, down_trip, glitch=glitch)
    write_record(tmp_path, times, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pfd.main() == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


# widths run 0.55 to 2.1 ns in 50 ps steps: a trip at 1.01 ns reads midway between 1.0 and 1.05,
# one at 1.11 ns between 1.1 and 1.15
TRIPS = {1.01 * NS: 1.025, 1.11 * NS: 1.125}


@pytest.mark.parametrize("up_trip, down_trip", [(1.01 * NS, 1.11 * NS), (1.11 * NS, 1.01 * NS)])
def test_script_reads_each_trip_and_the_shorter(tmp_path, monkeypatch, capsys, up_trip, down_trip):
    figures = run_script(tmp_path, monkeypatch, capsys, up_trip, down_trip)
    print(figures)
    assert figures["phok_trip_up_ns"] == pytest.approx(TRIPS[up_trip], abs=0.002)
    assert figures["phok_trip_down_ns"] == pytest.approx(TRIPS[down_trip], abs=0.002)
    assert figures["phok_trip_ns"] == pytest.approx(1.025, abs=0.002)
    assert figures["phok_latched"] == 1
    assert figures["dead_zone_ps"] == 0
    assert figures["reset_pulse_ps"] == pytest.approx(1.5 * RESET / PS, abs=0.5)
    assert figures["overlap_ps"] == pytest.approx(RESET / PS, abs=0.5)


def test_script_finds_a_change_within_a_cycle(tmp_path, monkeypatch, capsys):
    # a glitch in the middle of the UP ramp's fifth cycle, away from any comparison's end
    figures = run_script(tmp_path, monkeypatch, capsys, 1.01 * NS, 1.01 * NS, glitch=len(PATTERN) + 4)
    assert figures["phok_latched"] == 0
    assert figures["phok_trip_ns"] == pytest.approx(1.025, abs=0.002)


def test_script_fails_on_a_phok_that_is_not_latched(tmp_path, monkeypatch):
    # low only while a long pulse lasts, high again by the reading: no trip to read
    times, waves = detector_waves(PATTERN + ramp_offsets(), 1.01 * NS, 1.01 * NS, latched=False)
    write_record(tmp_path, times, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        pfd.main()


def test_script_fails_on_a_ramp_that_never_trips(tmp_path, monkeypatch):
    times, waves = detector_waves(PATTERN + ramp_offsets(), 5 * NS, 5 * NS)
    write_record(tmp_path, times, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        pfd.main()


def test_script_fails_on_a_short_record(tmp_path, monkeypatch):
    # the pattern alone, without the ramps
    times, waves = detector_waves(PATTERN, 1.01 * NS, 1.01 * NS)
    write_record(tmp_path, times, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        pfd.main()


def test_script_fails_on_a_garbled_record(tmp_path, monkeypatch):
    times, waves = detector_waves(PATTERN + ramp_offsets(), 1.01 * NS, 1.01 * NS)
    write_record(tmp_path, times, waves)
    lines = (tmp_path / "pfd_wave.txt").read_text().splitlines()
    lines[len(lines) // 2] = "0.1 0.2 nan"
    (tmp_path / "pfd_wave.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        pfd.main()


def test_trip_known_answer_in_both_orders():
    widths = np.array([0.5, 0.7, 0.9, 1.1, 1.3]) * NS
    levels = widths < 1.0 * NS
    assert pfd.phok_trip(widths, levels) == pytest.approx(1.0 * NS)
    assert pfd.phok_trip(widths[::-1], levels[::-1]) == pytest.approx(1.0 * NS)


@pytest.mark.parametrize("levels", [[True] * 5, [False] * 5, [True, False, True, False, False],
                                    [True, True, True]])
def test_trip_refuses_one_level_a_reversal_or_a_short_list(levels):
    widths = np.array([0.5, 0.7, 0.9, 1.1, 1.3]) * NS
    with pytest.raises(ValueError):
        pfd.phok_trip(widths, levels)


def test_high_pulses_known_answer():
    times = np.linspace(0, 20 * NS, 20001)
    wave = square(times, [(2 * NS, 3 * NS), (12 * NS, 13.5 * NS)])
    starts, widths = pfd.high_pulses(times, wave, VDD / 2)
    assert np.allclose(starts, [2 * NS, 12 * NS], atol=1 * PS)
    assert np.allclose(widths, [1 * NS, 1.5 * NS], atol=1 * PS)
    with pytest.raises(ValueError):
        pfd.high_pulses(times, np.zeros_like(times), VDD / 2)


def test_changes_outside_known_answer():
    times = np.linspace(0, 20 * NS, 20001)
    wave = VDD - square(times, [(3.1 * NS, 13.1 * NS), (15 * NS, 16 * NS)])
    # the fall at 3.1 and the rise at 13.1 follow comparisons ending at 3.0 and 13.0; 15 and 16 follow none
    outside = pfd.changes_outside(times, wave, VDD / 2, [3 * NS, 13 * NS])
    assert np.allclose(outside, [15 * NS, 16 * NS], atol=1 * PS)
