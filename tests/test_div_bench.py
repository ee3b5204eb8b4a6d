"""Divider bench measurement tests"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import div  # noqa: E402

VDD = 1.8
RAMP = 20e-12
STAGE_DELAYS = [30e-12, 110e-12, 90e-12, 80e-12, 70e-12, 150e-12]
LOADS = {"inp": 17e-15, "inn": 18e-15, "qp": 21e-15, "qn": 16e-15}


def square(t, toggles, low, high, first=False):
    """Square wave that changes level at each toggle time, through a short linear ramp."""
    points_t, points_v = [t[0]], [high if first else low]
    level = first
    for edge in toggles:
        points_t += [edge - RAMP / 2, edge + RAMP / 2]
        points_v += [high if level else low, low if level else high]
        level = not level
    points_t.append(t[-1] + 1.0)
    points_v.append(points_v[-1])
    return np.interp(t, points_t, points_v)


def rising_toggles(toggles, first=False):
    """Times at which a wave starting low (or high) and toggling at toggles rises."""
    return np.asarray(toggles)[1::2] if first else np.asarray(toggles)[0::2]


def synthetic(frequency, ratio=32, cycles=160):
    """Waveforms of a divider with the stage delays above, as the bench writes them."""
    t = np.arange(cycles * 50 + 1) / (50 * frequency)
    phase = 2 * math.pi * frequency * t
    waves = {
        "inp": VDD + 0.7 * np.sin(phase),
        "inn": VDD - 0.7 * np.sin(phase),
        "qp": VDD + 0.6 * np.sin(phase),
        "qn": VDD - 0.6 * np.sin(phase),
    }

    # slave toggles after each falling input crossing
    falling = (np.arange(cycles) + 0.5) / frequency
    slave = falling + STAGE_DELAYS[0]
    waves["qp_div"] = square(t, slave, VDD - 0.2, VDD + 0.2, first=True)
    waves["qn_div"] = square(t, slave, VDD - 0.2, VDD + 0.2, first=False)

    # the converter inverts qp, then each stage toggles on its clock's rise
    clock = rising_toggles(slave, first=False) + STAGE_DELAYS[1]
    waves["div2"] = square(t, slave + STAGE_DELAYS[1], 0, VDD, first=False)
    names = ["c2", "c3", "c4", "divck"]
    if ratio == 16:
        names = ["c2", "c3", "divck"]
        waves["c4"] = np.zeros_like(t)
    for name, delay in zip(names, STAGE_DELAYS[2:]):
        toggles = clock + delay
        waves[name] = square(t, toggles, 0, VDD)
        clock = rising_toggles(toggles)

    # supplies and input currents
    waves["i_div2"] = np.full_like(t, -0.55e-3)
    waves["i_div16"] = np.full_like(t, -0.09e-3)
    waves["i_dummy"] = np.full_like(t, -0.45e-3)
    for node, current in (("inp", "i_inp"), ("inn", "i_inn"), ("qp", "i_qp"), ("qn", "i_qn")):
        waves[current] = LOADS[node] * np.gradient(waves[node], t)
    return t, waves


def write(folder, frequency, ratio=32, cycles=160):
    """Write one run in the bench's wrdata layout: a time and a value column per vector."""
    t, waves = synthetic(frequency, ratio, cycles)
    columns = []
    for name in div.NAMES:
        columns += [t, waves[name]]
    path = os.path.join(folder, f"div_{frequency:.1e}")
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")
    return path


def figure(out, name):
    return float(out.split(f"{name} = ")[1].split()[0])


def expected_delay():
    return sum(STAGE_DELAYS) * 1e12


def test_ratios_known_answer():
    outputs = np.arange(6) * 32e-9 + 0.3e-9
    ratios = div.periods_in_inputs(1e-9, outputs)
    assert ratios == pytest.approx([32] * 5)
    assert div.divides_exactly(ratios)


def test_edges_near_input_edges_pass():
    outputs = np.arange(6) * 32e-9 + np.array([0, 1, -1, 1, 0, -1]) * 2e-12
    assert div.divides_exactly(div.periods_in_inputs(1e-9, outputs))


def test_half_ratio_fails():
    outputs = np.arange(10) * 16e-9 + 0.3e-9
    assert div.periods_in_inputs(1e-9, outputs) == pytest.approx([16] * 9)
    assert not div.divides_exactly(div.periods_in_inputs(1e-9, outputs))
    assert not div.divides_exactly(div.periods_in_inputs(2e-9, np.arange(6) * 32e-9))


def test_slipped_cycle_fails():
    outputs = np.array([0, 32, 65, 97, 129]) * 1e-9
    assert not div.divides_exactly(div.periods_in_inputs(1e-9, outputs))


def test_missing_output_edge_fails():
    outputs = np.delete(np.arange(6) * 32e-9 + 0.3e-9, 2)
    ratios = div.periods_in_inputs(1e-9, outputs)
    assert 64 == pytest.approx(max(ratios))
    assert not div.divides_exactly(ratios)


def test_extra_output_edge_fails():
    outputs = np.sort(np.append(np.arange(6) * 32e-9 + 0.3e-9, 40.3e-9))
    assert not div.divides_exactly(div.periods_in_inputs(1e-9, outputs))


def test_too_few_periods_fail():
    outputs = np.arange(3) * 32e-9 + 0.3e-9
    assert not div.divides_exactly(div.periods_in_inputs(1e-9, outputs))
    assert not div.divides_exactly([])
    with pytest.raises(ValueError):
        div.periods_in_inputs(0.0, outputs)


def test_band_in_both_orders():
    passes = {2.0e9: True, 2.6e9: True, 3.2e9: True, 4.0e9: True, 4.6e9: False, 5.2e9: True}
    ascending = dict(sorted(passes.items()))
    descending = dict(sorted(passes.items(), reverse=True))
    assert div.passing_band(ascending) == (2.0e9, 4.0e9)
    assert div.passing_band(descending) == (2.0e9, 4.0e9)


def test_band_lower_hole():
    passes = {2.0e9: True, 2.6e9: False, 3.2e9: True, 4.0e9: True}
    assert div.passing_band(passes) == (3.2e9, 4.0e9)
    assert div.passing_band(dict(reversed(list(passes.items())))) == (3.2e9, 4.0e9)


def test_band_centre_fails():
    assert div.passing_band({2.6e9: True, 3.2e9: False, 4.0e9: True}) is None
    with pytest.raises(ValueError):
        div.passing_band({})


def test_chain_delay_known_answer():
    outputs = np.array([10.0, 20.0])
    chain = [np.array([8.0, 9.0, 19.0, 19.5]), np.array([8.5, 18.2, 19.2])]
    assert div.waveform.chain_delay(outputs, chain) == pytest.approx([1.5, 0.8])


def test_chain_delay_with_rising_input_is_off_by_half_a_period(tmp_path):
    path = write(tmp_path, 3.2e9)
    data = div.waveform.read_wrdata(path, div.NAMES)
    t = data["inp"][0]
    difference = data["inp"][1] - data["inn"][1]
    output = div.waveform.crossings(*data["divck"], VDD / 2, "rise")
    chain = [
        div.waveform.crossings(*data["c4"], VDD / 2, "rise"),
        div.waveform.crossings(*data["c3"], VDD / 2, "rise"),
        div.waveform.crossings(*data["c2"], VDD / 2, "rise"),
        div.waveform.crossings(*data["div2"], VDD / 2, "rise"),
        div.waveform.crossings(t, data["qp_div"][1] - data["qn_div"][1], 0.0, "fall"),
    ]
    falling = div.waveform.chain_delay(output, chain + [div.waveform.crossings(t, difference, 0.0, "fall")])
    rising = div.waveform.chain_delay(output, chain + [div.waveform.crossings(t, difference, 0.0, "rise")])
    assert np.mean(falling) * 1e12 == pytest.approx(expected_delay(), abs=2)
    assert np.mean(rising[-3:] - falling[-3:]) * 1e12 == pytest.approx(0.5e12 / 3.2e9, abs=2)


def test_chain_delay_without_cause_fails():
    with pytest.raises(ValueError):
        div.waveform.chain_delay([1.0], [np.array([2.0])])


def test_load_known_answer():
    frequency = 3.2e9
    t = np.arange(3200) / (100 * frequency)
    v = 1.8 + 0.7 * np.sin(2 * math.pi * frequency * t + 0.3)
    i = 25e-15 * np.gradient(v, t) + v / 5e3
    assert div.load_ff(t, v, i, frequency, 2e-9) == pytest.approx(25.0, abs=0.2)
    assert div.load_ff(t, v, -i, frequency, 2e-9) == pytest.approx(-25.0, abs=0.2)


def test_analyse_known_answer(tmp_path):
    path = write(tmp_path, 3.2e9)
    result = div.analyse(path, VDD)
    assert result["passed"]
    assert result["delay_ps"] == pytest.approx(expected_delay(), abs=2)
    assert result["i_div2"] == pytest.approx(0.55, rel=1e-3)
    assert result["load_inp"] == pytest.approx(17.0, abs=0.3)
    assert result["load_qp"] == pytest.approx(21.0, abs=0.3)


def test_analyse_divide_by_16_fails(tmp_path):
    result = div.analyse(write(tmp_path, 3.2e9, ratio=16), VDD)
    assert not result["passed"]
    assert result["ratios"] == pytest.approx([16] * len(result["ratios"]), abs=0.01)


def test_swing_runs_read_each_frequency(tmp_path):
    for frequency in (2.6e9, 3.2e9, 4.0e9):
        write(tmp_path, frequency)
    write(tmp_path, 4.6e9, ratio=16)
    results = div.swing_runs(str(tmp_path), VDD)
    assert sorted(results) == [2.6e9, 3.2e9, 4.0e9, 4.6e9]
    assert div.passing_band({f: r["passed"] for f, r in results.items()}) == (2.6e9, 4.0e9)
    assert abs(results[3.2e9]["load_inp"] - results[3.2e9]["load_qp"]) == pytest.approx(4.0, abs=0.1)


def test_swing_runs_refuse_too_few(tmp_path):
    write(tmp_path, 3.2e9)
    with pytest.raises(ValueError):
        div.swing_runs(str(tmp_path), VDD)


def test_worst_band_in_both_orders():
    # the threshold's band 2.0 to 4.6 GHz, the floor's 2.6 to 4.0: the rows take 2.6 and 4.0
    wide, narrow = (2.0e9, 4.6e9), (2.6e9, 4.0e9)
    assert div.worst_band([wide, narrow]) == (2.6e9, 4.0e9)
    assert div.worst_band([narrow, wide]) == (2.6e9, 4.0e9)
    # bands shifted against each other: the highest low and the lowest high
    assert div.worst_band([(2.0e9, 4.0e9), (2.6e9, 4.6e9)]) == (2.6e9, 4.0e9)


def test_worst_band_fails_at_a_failed_centre_or_none():
    assert div.worst_band([(2.0e9, 4.6e9), None]) is None
    with pytest.raises(ValueError):
        div.worst_band([])


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path, 3.2e9)
    lines = open(path).read().splitlines()
    lines[100] = "nan garbage"
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        div.analyse(path, VDD)


def test_short_run_fails(tmp_path):
    path = write(tmp_path, 3.2e9, cycles=100)
    with pytest.raises(ValueError, match="stopped early"):
        div.analyse(path, VDD)


def test_wrong_columns_fail(tmp_path):
    path = os.path.join(tmp_path, "div_3.2e9")
    np.savetxt(path, np.ones((100, 5)))
    with pytest.raises(ValueError):
        div.analyse(path, VDD)
    with pytest.raises(ValueError):
        div.analyse(os.path.join(tmp_path, "div_4.0e9"), VDD)
    with pytest.raises(ValueError):
        div.nominal_frequency("div_fast")


def test_sweep_commands_carry_each_swing():
    print("the deck's sweep at 0.35 V: both tank sources at that swing, nothing left of amp")
    commands = div.sweep_commands(0.35)
    assert commands[0].startswith("foreach f 2.0e9")
    assert "alter @vtp[sin] = [ $&vdd 0.35 $f 0 0 0 ]" in commands
    assert "alter @vtn[sin] = [ $&vdd 0.35 $f 0 0 180 ]" in commands
    assert not any("$&amp" in command for command in commands)
    assert commands[-1] == "end"


def test_sweep_commands_need_the_swing_in_the_deck(monkeypatch, tmp_path):
    print("a deck whose sweep does not read amp fails")
    deck = tmp_path / "div.sp"
    deck.write_text(div.DECK.read_text().replace("$&amp", "0.55"))
    monkeypatch.setattr(div, "DECK", deck)
    with pytest.raises(ValueError):
        div.sweep_commands(0.35)
