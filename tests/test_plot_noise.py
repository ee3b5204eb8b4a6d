"""Phase noise plot by source"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import plot_noise  # noqa: E402
from model import noise  # noqa: E402
from model.params import Params  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params_tt.json"


def test_every_source_in_one_group():
    params = Params.from_json(CASE)
    sources = noise.output_phase_noise(params, 160e6, np.array([1e5, 1e6]))
    groups = plot_noise.grouped(sources)
    assert sum(groups.values()) == pytest.approx(sum(sources.values()))
    assert groups["dividers"] == pytest.approx(sum(sources[name] for name in
                                                   ("div2", "tspc1", "tspc2", "tspc3", "tspc4")))


def test_unknown_source_fails():
    with pytest.raises(ValueError, match="somewhere"):
        plot_noise.grouped({"pump": np.ones(2), "somewhere": np.ones(2)})


def test_plot_written(tmp_path):
    assert plot_noise.main([str(CASE), str(tmp_path / "pn.png")]) == 0
    assert (tmp_path / "pn.png").stat().st_size > 1000
    assert plot_noise.main([str(CASE)]) == 2
