"""rq_amp's bench: temperatures, the longest decision and DET's settling in cycles"""

import pytest

import amp


def test_each_corner_runs_its_own_temperature_and_the_other_ends():
    print("tt runs 27, -40 and 125 C; ss 125 and -40 C; ff -40 and 125 C")
    assert amp.temperatures(27.0) == [27.0, -40.0, 125.0]
    assert amp.temperatures(125.0) == [125.0, -40.0]
    assert amp.temperatures(-40.0) == [-40.0, 125.0]


@pytest.mark.parametrize("delays", [{125.0: 1.88e-9, -40.0: 4.35e-9}, {-40.0: 4.35e-9, 125.0: 1.88e-9}])
def test_longest_decision_in_either_order(delays):
    print("the longer delay and its temperature, whichever comes first")
    assert amp.longest(delays) == (4.35e-9, -40.0)


def test_longest_needs_a_delay():
    with pytest.raises(ValueError):
        amp.longest({})


def test_settling_in_reference_cycles():
    print("37.8 ns at 102 MHz is 3.86 cycles, not its half or double")
    assert amp.settle_cycles(37.8e-9, 102e6) == pytest.approx(3.8556)
    with pytest.raises(ValueError):
        amp.settle_cycles(-1e-9, 102e6)
    with pytest.raises(ValueError):
        amp.settle_cycles(37.8e-9, 0.0)


def test_analysis_temperature_reads_the_last_run():
    printed = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
               "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n")
    assert amp.analysis_temperature(printed) == -40.0
    with pytest.raises(RuntimeError):
        amp.analysis_temperature("No. of Data Rows : 100\n")


def test_step_commands_step_up_and_down_on_time():
    commands = amp.step_commands("amp_steps_m40")
    values = [float(value) for value in commands[0].split("= [ ")[1].rstrip(" ]").split()]
    low, high, delay, rise, fall, width = values[:6]
    assert (low, high) == (amp.LOW_V, amp.HIGH_V)
    assert delay == pytest.approx(amp.STEP_UP_S)
    assert delay + rise + width == pytest.approx(amp.STEP_DOWN_S)
    assert commands[2] == "wrdata amp_steps_m40.txt v(XAMP.DET) v(XAMP.REF) v(CK) v(AMPHI)"


def test_bench_deck_drives_enable_from_a_source():
    class Corner:
        vdd, fref = 1.71, 102e6
    text = amp.deck_text(".include header.spice\n", Corner())
    assert "XREN ENS EN VSS sky130_fd_pr__res_high_po w=1 l=3" in text
    assert "VENS ENS 0 1.71" in text
    assert text.rstrip().endswith(".end")
