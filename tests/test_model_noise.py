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


def slow(params):
    """The loop far below the band: every source left as it is free-running."""
    return dataclasses.replace(params, icp_up=1e-9, icp_down=1e-9)


def with_noise(params, **entries):
    data = params.to_dict()
    data["noise"].update(entries)
    return Params.from_dict(data)


OFFSETS = [float(f"{10 ** (4 + half / 2):.6g}") for half in range(9)]


@pytest.mark.parametrize("flicker, white", [(1e-6, 1e-12), (4e-6, 1e-12), (1e-6, 4e-12)])
def test_oscillator_flicker_and_white_integrate_to_closed_form(params, flicker, white):
    print("a QVCO group of a / f^3 + b / f^2, free-running: sqrt(2 integral) / (2 pi f0) in closed form")
    spectrum = [10 * math.log10(flicker / f ** 3 + white / f ** 2) for f in OFFSETS]
    changed = with_noise(slow(params), qvco={"core": {"offsets_hz": OFFSETS, "dbc_hz": spectrum}})
    budget = noise.jitter_budget(changed, 200e6 * params.kvco_dynamic_ratio)
    low, high = noise.JITTER_BAND
    area = flicker / 2 * (1 / low ** 2 - 1 / high ** 2) + white * (1 / low - 1 / high)
    expected = math.sqrt(2 * area) / (2 * math.pi * params.ratio * params.fref)
    print(f"{budget['qvco_core'] * 1e15:.2f} fs, expected {expected * 1e15:.2f} fs")
    assert budget["qvco_core"] == pytest.approx(expected, rel=0.02)


def test_oscillator_whole_spectrum_is_kept(params):
    print("the flicker part shows below the corner: 1 MHz over 1/f^2 would read 3x low at 10 kHz")
    spectrum = [10 * math.log10(1e-6 / f ** 3 + 1e-12 / f ** 2) for f in OFFSETS]
    changed = with_noise(params, qvco={"core": {"offsets_hz": OFFSETS, "dbc_hz": spectrum}})
    free = noise.oscillator_free(changed, np.array([1e4, 1e6]), "core")
    assert free[0] == pytest.approx(1e-6 / 1e12 + 1e-12 / 1e8, rel=0.02)
    assert free[1] == pytest.approx(1e-6 / 1e18 + 1e-12 / 1e12, rel=0.02)


def pump(white, flicker, off_white=0.0):
    offsets = [1e4, 1e5, 1e6, 1e7, 1e8]
    return {"offsets_hz": offsets, "on": {"white_a2_hz": white, "flicker_a2_hz": [flicker * 1e4 / f for f in offsets]},
            "off": {"white_a2_hz": off_white, "flicker_a2_hz": [0.0] * len(offsets)}}


@pytest.mark.parametrize("white, flicker", [(1e-22, 0.0), (4e-22, 0.0), (0.0, 1e-20), (0.0, 4e-20)])
def test_pump_in_band_known_answer(params, white, flicker):
    print("in band: (2 pi N / Icp)^2 x (d S_white + d^2 S_flicker) / 2, d the reset pulse's share")
    changed = with_noise(params, pump=pump(white, flicker))
    kvco = 220e6 * params.kvco_dynamic_ratio
    f = np.array([1e4])
    duty = params.reset_pulse * params.fref
    expected = 0.5 * (duty * white + duty ** 2 * flicker) * (2 * math.pi * params.ratio / params.icp) ** 2
    assert noise.output_phase_noise(changed, kvco, f)["pump"][0] == pytest.approx(expected, rel=0.01)


def test_pump_off_state_weighted_by_the_rest_of_the_cycle(params):
    changed = with_noise(params, pump=pump(0.0, 0.0, off_white=1e-24))
    duty = params.reset_pulse * params.fref
    assert noise.pump_density(changed, [1e6])[0] == pytest.approx((1 - duty) * 1e-24)


def edges(side, white, rate, flicker=0.0):
    offsets = [1e4, 1e6, 1e8]
    return {"stage": {"side": side, "rate_hz": rate, "white_s2": white, "offsets_hz": offsets,
                      "flicker_s2_hz": [flicker * 1e4 / f for f in offsets]}}


@pytest.mark.parametrize("sigma", [100e-15, 200e-15])
def test_reference_side_edge_in_band(params, sigma):
    print("white edge jitter once a reference period: in band L = (2 pi f_out)^2 sigma^2 / fref")
    changed = with_noise(params, edges=edges("reference", sigma ** 2, params.fref))
    kvco = 220e6 * params.kvco_dynamic_ratio
    level = noise.output_phase_noise(changed, kvco, np.array([1e3]))["stage"][0]
    f_out = params.ratio * params.fref
    assert level == pytest.approx((2 * math.pi * f_out) ** 2 * sigma ** 2 / params.fref, rel=0.01)
    # far outside the loop the divider's jitter is filtered away
    assert noise.output_phase_noise(changed, kvco, np.array([40e6]))["stage"][0] < level / 100


@pytest.mark.parametrize("sigma, rate", [(150e-15, 3.2e9), (150e-15, 1.6e9), (300e-15, 3.2e9)])
def test_output_side_edge_known_answer(params, sigma, rate):
    print("an output buffer's white jitter over the band: sigma sqrt(2 (f2 - f1) / rate), unfiltered")
    changed = with_noise(params, edges=edges("output", sigma ** 2, rate))
    budget = noise.jitter_budget(changed, 220e6 * params.kvco_dynamic_ratio)
    low, high = noise.JITTER_BAND
    assert budget["stage"] == pytest.approx(sigma * math.sqrt(2 * (high - low) / rate), rel=1e-3)


def test_edge_flicker_adds_at_low_offsets(params):
    changed = with_noise(params, edges=edges("output", 1e-28, 3.2e9, flicker=1e-30))
    timing = noise.edge_timing(changed, "stage", np.array([1e4, 1e6]))
    assert timing == pytest.approx([2e-28 / 3.2e9 + 1e-30, 2e-28 / 3.2e9 + 1e-32], rel=1e-6)


def test_reference_in_band_times_n(params):
    print("the crystal rises by N squared inside the loop")
    kvco = 220e6 * params.kvco_dynamic_ratio
    out = noise.output_phase_noise(params, kvco, np.array([1e3]))
    assert out["reference"][0] == pytest.approx(10 ** (-13.0) * params.ratio ** 2, rel=0.01)


def test_filter_noise_grows_with_r(params):
    kvco = 220e6 * params.kvco_dynamic_ratio
    low = noise.jitter_budget(params, kvco)["filter_r"]
    high = noise.jitter_budget(dataclasses.replace(params, r=20e3), kvco)["filter_r"]
    assert high > low


def test_budget_by_source(params):
    print("jitter budget of the measured set, 10 kHz to 50 MHz")
    for static in (156e6, 220e6, 331e6):
        kvco = static * params.kvco_dynamic_ratio
        budget = noise.jitter_budget(params, kvco)
        listed = ", ".join(f"{name} {value * 1e12:.3f}" for name, value in budget.items())
        print(f"Kvco {static / 1e6:.0f} MHz/V static: {listed} ps")
        sources = [value for name, value in budget.items() if name not in ("total", "linear_sum")]
        assert budget["total"] == pytest.approx(math.sqrt(sum(v * v for v in sources)))
        assert budget["linear_sum"] == pytest.approx(sum(sources))
        assert budget["total"] < budget["linear_sum"]
        assert set(budget) >= {"pump", "filter_r", "reference", "refbuf", "pfd", "div2", "tspc1", "tspc2", "tspc3",
                               "tspc4", "buffer", "qvco_varactor", "qvco_tail", "qvco_core", "qvco_coil", "vb_var",
                               "nb_tail", "vptat"}


def test_budget_converged(params):
    print("doubling the integration points")
    kvco = 220e6 * params.kvco_dynamic_ratio
    coarse = noise.jitter_budget(params, kvco)
    fine = noise.jitter_budget(params, kvco, points=8000)
    for name, value in coarse.items():
        assert fine[name] == pytest.approx(value, rel=1e-4), name
