"""Loop phase noise and jitter"""

import dataclasses
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402
from model.params import Params  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params_tt.json"


@pytest.fixture
def params():
    return Params.from_json(CASE)


def test_flat_spectrum_known_answer():
    print("integrating -120 dBc/Hz from 10 kHz to 50 MHz at 3.2 GHz")
    offsets = np.logspace(4, math.log10(50e6), 3000)
    ssb = np.full_like(offsets, 1e-12)
    # sqrt(2 x 1e-12 x (50e6 - 1e4)) rad over 2 pi 3.2 GHz
    expected = math.sqrt(2 * 1e-12 * (50e6 - 1e4)) / (2 * math.pi * 3.2e9)
    jitter = noise.rms_jitter(offsets, ssb, 3.2e9)
    print(f"jitter {jitter * 1e15:.2f} fs, expected {expected * 1e15:.2f} fs")
    assert jitter == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(0.4973e-12, rel=1e-3)


def test_one_over_f_squared_known_answer():
    print("integrating -100 dBc/Hz at 1 MHz falling 20 dB a decade")
    offsets = np.logspace(4, math.log10(50e6), 3000)
    ssb = 1e-10 * (1e6 / offsets) ** 2
    expected = math.sqrt(2 * 1e-10 * 1e12 * (1 / 1e4 - 1 / 50e6)) / (2 * math.pi * 3.2e9)
    assert noise.rms_jitter(offsets, ssb, 3.2e9) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("offsets, ssb", [
    ([1e4, 1e5], [1e-12]),
    ([1e5, 1e4], [1e-12, 1e-12]),
    ([1e4, 1e5], [1e-12, math.nan]),
    ([1e4, 1e5], [1e-12, -1e-12]),
    ([1e4], [1e-12]),
    ([0.0, 1e5], [1e-12, 1e-12]),
])
def test_garbled_spectrum_fails(offsets, ssb):
    with pytest.raises(ValueError):
        noise.rms_jitter(offsets, ssb, 3.2e9)


def test_oscillator_source_open_loop(params):
    print("a loop far below the band leaves the QVCO free-running")
    slow = dataclasses.replace(params, icp_up=1e-9, icp_down=1e-9)
    budget = noise.jitter_budget(slow, 200e6 * params.kvco_dynamic_ratio)
    level = 10 ** (params.noise["varactor_bias"] / 10)
    expected = math.sqrt(2 * level * 1e12 * (1 / 1e4 - 1 / 50e6)) / (2 * math.pi * 3.2e9)
    assert budget["qvco_varactor_bias"] == pytest.approx(expected, rel=0.02)


def test_reference_in_band_times_n(params):
    print("the reference rises by N squared inside the loop")
    kvco = 220e6 * params.kvco_dynamic_ratio
    f = np.array([1e3])
    out = noise.output_phase_noise(params, kvco, f)
    expected = (10 ** (-13.0) + 10 ** (-16.0)) * params.ratio ** 2
    assert out["reference"][0] == pytest.approx(expected, rel=0.01)
    assert out["divider_pfd"][0] == pytest.approx(10 ** (-15.0) * params.ratio ** 2, rel=0.01)


def test_pump_in_band_known_answer(params):
    print("pump noise in band: (2 pi N / Icp)^2 x density x duty, halved for one sideband")
    kvco = 220e6 * params.kvco_dynamic_ratio
    f = np.array([1e3])
    out = noise.output_phase_noise(params, kvco, f)
    duty = params.reset_pulse * params.fref
    expected = 0.5 * params.noise["pump_a2_hz"] * duty * (2 * math.pi * params.ratio / params.icp) ** 2
    assert out["pump"][0] == pytest.approx(expected, rel=0.01)


def test_filter_noise_grows_with_r(params):
    kvco = 220e6 * params.kvco_dynamic_ratio
    low = noise.jitter_budget(params, kvco)["filter_r"]
    high = noise.jitter_budget(dataclasses.replace(params, r=20e3), kvco)["filter_r"]
    assert high > low


def test_budget_by_source(params):
    print("jitter budget of the provisional set, 10 kHz to 50 MHz")
    for static in (156e6, 220e6, 331e6):
        kvco = static * params.kvco_dynamic_ratio
        budget = noise.jitter_budget(params, kvco)
        listed = ", ".join(f"{name} {value * 1e12:.3f}" for name, value in budget.items())
        print(f"Kvco {static / 1e6:.0f} MHz/V static: {listed} ps")
        sources = [value for name, value in budget.items() if name not in ("total", "linear_sum")]
        assert budget["total"] == pytest.approx(math.sqrt(sum(v * v for v in sources)))
        assert budget["linear_sum"] == pytest.approx(sum(sources))
        assert budget["total"] < budget["linear_sum"]
        assert set(budget) >= {"pump", "filter_r", "reference", "divider_pfd", "qvco_varactor_bias",
                               "qvco_tail", "qvco_core", "qvco_coil"}


def test_budget_converged(params):
    print("doubling the integration points")
    kvco = 220e6 * params.kvco_dynamic_ratio
    coarse = noise.jitter_budget(params, kvco)
    fine = noise.jitter_budget(params, kvco, points=8000)
    for name, value in coarse.items():
        assert fine[name] == pytest.approx(value, rel=1e-4), name
