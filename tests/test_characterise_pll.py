"""Model bench figures tests"""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import pll  # noqa: E402
from model.params import Params  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params_tt.json"


def response(times, step, rate):
    return np.where(times >= 0, step * (1 - np.exp(-times * rate)), 0.0)


def test_agreement_known():
    times = np.arange(-50, 400) * 10e-9
    model = response(times, 0.5e-9, 1e6) + 3e-12
    run = response(times, 0.5e-9, 1e6) - 7e-12
    run[times >= 0] += 0.05e-9 * np.exp(-times[times >= 0] / 1e-6)
    # offsets before the step drop out; the difference peaks at 0.05 ns, 10 % of the step
    assert pll.agreement_pct(times, model, times, run) == pytest.approx(10.0, abs=0.05)
    assert pll.agreement_pct(times, run, times, model) == pytest.approx(10.0, abs=0.05)
    assert pll.agreement_pct(times, model, times, run, step=1e-9) == pytest.approx(5.0, abs=0.03)


def test_agreement_sign_matters():
    times = np.arange(-50, 400) * 10e-9
    model = response(times, 0.5e-9, 1e6)
    # a response of the wrong sign differs by twice the response at the run's end
    expected = 200 * (1 - math.exp(-times[-1] * 1e6))
    assert pll.agreement_pct(times, model, times, -model) == pytest.approx(expected, rel=1e-6)


def test_agreement_short_or_uncovered_fails():
    times = np.arange(-50, 400) * 10e-9
    model = response(times, 0.5e-9, 1e6)
    with pytest.raises(ValueError):
        pll.agreement_pct(times[times >= 0], model[times >= 0], times, model)
    with pytest.raises(ValueError):
        pll.agreement_pct(times[:100], model[:100], times, model)


def test_relative_to_mean_uses_the_last_cycles():
    times = np.arange(-50, 10) * 10e-9
    errors = np.where(times < -200e-9, 1e-9, 2e-12)
    found = pll.relative_to_mean(times, errors)
    assert found[-1] == pytest.approx(0.0, abs=1e-18)


def test_loop_figures_on_the_provisional_set():
    params = Params.from_json(CASE)
    figures, kvco = pll.loop_figures(params)
    assert figures["lock_band"] in params.bands
    assert params.window_low <= figures["lock_vctrl_v"] <= params.window_high
    assert kvco > 0
    assert 0.5 < figures["bw_mhz"] < 10
    assert figures["phase_margin_deg"] > 0
    # the loop's bandwidth follows Kvco along the band
    low, high = figures["kvco_low_mhz_v"], figures["kvco_high_mhz_v"]
    assert (figures["bw_low_mhz"] < figures["bw_high_mhz"]) == (low < high)


def test_parameters_name_the_generator(tmp_path):
    data = Params.from_json(CASE).to_dict()
    data.pop("source")
    params = pll.parameters(data, "model", tmp_path)
    assert "benches/pll.py model" in params.source
    written = Params.from_json(tmp_path / "params_tt.json")
    assert written.source == params.source


def test_parameters_garbled_fails(tmp_path):
    data = Params.from_json(CASE).to_dict()
    data.pop("source")
    data["cvctrl"] = -1e-12
    with pytest.raises(ValueError):
        pll.parameters(data, "model", tmp_path)
    data = Params.from_json(CASE).to_dict()
    data.pop("source")
    data.pop("icp_up")
    with pytest.raises(ValueError):
        pll.parameters(data, "model", tmp_path)
