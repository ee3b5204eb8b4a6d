"""Model bench figures tests"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import pll  # noqa: E402
from model.params import Params  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params_tt.json"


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
    params = pll.parameters(data, "model", tmp_path, "rq_qvco extracted, every other cell schematic")
    assert "benches/pll.py model" in params.source
    assert params.source.endswith("at corner tt, rq_qvco extracted, every other cell schematic")
    written = Params.from_json(tmp_path / "params_tt.json")
    assert written.source == params.source


def test_parameters_garbled_fails(tmp_path):
    data = Params.from_json(CASE).to_dict()
    data.pop("source")
    data["cvctrl"] = -1e-12
    with pytest.raises(ValueError):
        pll.parameters(data, "model", tmp_path, "every cell schematic")
    data = Params.from_json(CASE).to_dict()
    data.pop("source")
    data.pop("icp_up")
    with pytest.raises(ValueError):
        pll.parameters(data, "model", tmp_path, "every cell schematic")
