"""Logic bench tests"""

import dataclasses
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import logic  # noqa: E402
from model import cosim  # noqa: E402
from model.params import Params  # noqa: E402

PARAMS = cosim.PARAMS

RESULTS = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="cases" tests="4">
<testcase classname="cases" name="first" time="1.0"><properties /></testcase>
<testcase classname="cases" name="second" time="1.0"><failure message="AssertionError" /></testcase>
<testcase classname="cases" name="third" time="1.0"><error message="crash" /></testcase>
<testcase classname="cases" name="fourth" time="1.0"><skipped /></testcase>
</testsuite></testsuites>
"""


def test_results_known_answer(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert cosim.read_results(path) == {"first": True, "second": False, "third": False, "fourth": False}


@pytest.mark.parametrize("text", [
    None,
    "<testsuites><testsuite><testcase name=",
    "<testsuites><testsuite /></testsuites>",
    '<testsuites><testcase name="a" /><testcase name="a" /></testsuites>',
    '<testsuites><testcase /></testsuites>',
])
def test_results_missing_or_garbled(tmp_path, text):
    path = tmp_path / "results.xml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RuntimeError):
        cosim.read_results(path)


def test_unknown_outputs_known_answer():
    assert logic.unknown_outputs("reset asserted\nunknown output lol\nunknown_outputs = 3\n") == 3
    assert logic.unknown_outputs("unknown_outputs = 0") == 0


@pytest.mark.parametrize("text", ["", "unknown_outputs = 1\nunknown_outputs = 1\n", "unknown_outputs = x",
                                  "unknown_outputs = 1.5", "unknown_outputs = -1"])
def test_unknown_outputs_missing_or_garbled(text):
    with pytest.raises(RuntimeError):
        logic.unknown_outputs(text)


MODULE = """
import cocotb

@cocotb.test()
async def second(dut):
    pass

async def helper(dut):
    pass

@cocotb.test
async def first(dut):
    pass

def plain():
    pass
"""


def test_case_names_in_file_order():
    assert logic.case_names(MODULE) == ["second", "first"]


def test_case_names_none_fails():
    with pytest.raises(RuntimeError):
        logic.case_names("async def helper(dut):\n    pass\n")


def test_cases_hold_the_specification_cases():
    names = logic.case_names((ROOT / "tests" / "logic" / "cases.py").read_text())
    print(f"{len(names)} cases: {', '.join(names)}")
    required = {"lock_100mhz", "lock_98mhz", "lock_102mhz", "between_bands_1v71", "out_of_range_80mhz",
                "out_of_range_125mhz", "reference_loss", "slip_relock", "reset_mid_search",
                "vctrl_at_threshold", "start_phase_early", "start_phase_late", "temperature_cold_to_hot",
                "temperature_hot_to_cold", "locked_1ms", "beyond_reach_high", "just_beyond_reach_high",
                "beyond_reach_low", "amp_search_start_up", "amp_search_chosen_band", "amp_frozen_track_locked",
                "amp_relock", "amp_register", "amphi_stuck_high", "amphi_stuck_low", "aligned_edges_200us",
                "offset_through_zero", "dead_pump_near_band", "dead_pump_100mhz", "dead_divider",
                "divider_dies_locked", "reference_loss_without_auto_relock", "phok_fails_once_and_twice",
                "watchdog_aligned_and_offset", "amp_search_chosen_band_98mhz"}
    assert required <= set(names)
    assert set(logic.LISTED_MISSES) <= set(names)


def test_parameter_file_reads():
    params = logic.read_params()
    print(f"the logic bench's parameters: {params.source}")
    assert params.corner == "tt" and params.source.startswith("benches/pll.py model")


@pytest.mark.parametrize("text", [None, "", "{", "[]", '{"corner": "tt"}'])
def test_parameter_file_missing_or_garbled(tmp_path, text):
    path = tmp_path / "params_tt.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RuntimeError, match="params_tt.json"):
        logic.read_params(path)


def test_reset_test_known_answers(tmp_path):
    print("reset test on rq_ctrl as it is")
    assert logic.reset_test(tmp_path) == 0

    # drop the reset of cal_fail's flag: cal_fail and its status bit stay unknown
    text = (ROOT / "rtl" / "rq_ctrl.sv").read_text()
    line = "            cal_fail_flag <= 1'b0;\n"
    assert line in text
    broken = tmp_path / "rq_ctrl.sv"
    broken.write_text(text.replace(line, "", 1))
    print("reset test with one reset left out")
    assert logic.reset_test(tmp_path, [broken, logic.RESET_SOURCES[1]]) == 2


def test_cold_start_known_answer(tmp_path):
    # bias 104, precharge 64, search 3 x 72 + 2 x 264, the amplitude code's 40 and four 128-cycle
    # windows: 14.64 us at 100 MHz, under the lock-time budget's 18.2 us
    params = dataclasses.replace(Params.from_json(PARAMS), fref=100e6)
    lock_us = cosim.cold_start_lock_us(params, tmp_path)
    print(f"cold start at typical: {lock_us:.2f} us")
    assert 14.64 <= lock_us <= 17.0


def test_cold_start_out_of_reach_raises(tmp_path):
    params = dataclasses.replace(Params.from_json(PARAMS), fref=80e6)
    print("cold start at 80 MHz, beyond the oscillator's reach")
    with pytest.raises(RuntimeError):
        cosim.cold_start_lock_us(params, tmp_path)


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_time_known_answer(sign):
    # 0.5 ns decaying with 100 ns: within 20 ps after 100 ns x ln(25) = 322 ns, the edge at 330 ns
    times = np.arange(400) * 10e-9
    errors = sign * 0.5e-9 * np.exp(-times / 100e-9) + 3e-12
    assert cosim.settled_time(times, errors) == pytest.approx(330e-9)


def test_settled_time_already_settled():
    times = np.arange(200) * 10e-9
    assert cosim.settled_time(times, np.full(200, 7e-12)) == 0.0


@pytest.mark.parametrize("case", ["ramp", "short", "unequal", "nan", "falling"])
def test_settled_time_unsettled_or_garbled(case):
    times = np.arange(400) * 10e-9
    errors = np.zeros(400)
    if case == "ramp":
        errors = times * 1e-3
    elif case == "short":
        times, errors = times[:100], errors[:100]
    elif case == "unequal":
        errors = errors[:-1]
    elif case == "nan":
        errors[50] = np.nan
    else:
        times = times[::-1]
    with pytest.raises(ValueError):
        cosim.settled_time(times, errors)


def test_controls_unpack_known_answer():
    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    from harness import Controls

    # amp 0110, bias on, oscillator off, band 101, HOLD on, pump off, trim 10, lol
    word = 0b0110_1_0_101_1_0_10_0_0_1
    assert Controls.unpack(word) == Controls(bias_en=True, vco_en=False, band=5, hold=True, cp_en=False, cp_trim=2,
                                             locked=False, cal_fail=False, lol=True, amp=6)
    assert Controls.unpack(0b1001 << 12).amp == 9 and Controls.unpack(0b1001 << 12).band == 0


def falling_tuning(tmp_path):
    """The typical set with every band's curve mirrored: frequency falls as VCTRL rises."""
    params = Params.from_json(PARAMS)
    bands = {code: (volts, tuple(reversed(hertz))) for code, (volts, hertz) in params.bands.items()}
    params = dataclasses.replace(params, bands=bands)
    assert not params.rising
    path = tmp_path / "falling.json"
    params.to_json(path)
    return path


@pytest.mark.parametrize("kvco_positive", [False, True])
def test_band_step_follows_the_tuning_sign(tmp_path, kvco_positive):
    # With falling tuning a reference beyond the band's reach drives VCTRL low: the step must go
    # to the band above, which only the build for falling tuning does.
    path = falling_tuning(tmp_path)
    runner = cosim.build(tmp_path, rising=kvco_positive)
    print(f"band correction with falling tuning, rq_ctrl built with KVCO_POSITIVE = {int(kvco_positive)}")
    outcome = cosim.run_cases("cases", runner, tmp_path, ["band_correction"], {"RQ_PARAMS": str(path)})
    assert outcome == {"band_correction": not kvco_positive}
