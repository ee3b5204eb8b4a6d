"""Linear loop analysis"""

import dataclasses
import math
import pathlib
import sys

import numpy as np
import pytest
from scipy import optimize

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402
from model.params import Params  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params_tt.json"


@pytest.fixture
def params():
    return Params.from_json(CASE)


def second_order(params, kvco):
    """Natural frequency (rad/s) and damping of the loop with C2 and the load left out."""
    kv = 2 * math.pi * kvco
    wn = math.sqrt(params.icp * kv / (2 * math.pi * params.ratio * params.c1))
    zeta = params.r / 2 * math.sqrt(params.icp * kv * params.c1 / (2 * math.pi * params.ratio))
    return wn, zeta


def second_order_params(params):
    """No C2, no load, static linear Kvco: the textbook second-order loop."""
    bands = {code: ((0.0, 1.8), (3.0e9, 3.0e9 + 1.8 * 200e6)) for code in range(8)}
    return dataclasses.replace(params, c2=0.0, cvctrl=0.0, bands=bands,
                               kvco_dynamic_ratio=1.0, varactor_pole=math.inf)


def test_second_order_from_linear_analysis(params):
    print("fitting the jitter transfer of a second-order loop")
    simple = second_order_params(params)
    kvco = loop.kvco_at(simple, 3, 0.9)
    assert kvco == pytest.approx(200e6)
    wn, zeta = second_order(simple, kvco)

    # fit the closed loop 2 zeta wn s + wn^2 over s^2 + 2 zeta wn s + wn^2
    f = np.logspace(4, 7.5, 200)
    measured = loop.jitter_transfer(simple, kvco, f, delays=False) / simple.ratio

    def residual(x):
        w, z = x[0] * 1e6, x[1]
        s = 2j * math.pi * f
        model = (2 * z * w * s + w * w) / (s * s + 2 * z * w * s + w * w)
        return np.abs(model - measured)

    fit = optimize.least_squares(residual, [0.5 * wn / 1e6, 2 * zeta])
    print(f"wn {wn / 2 / math.pi / 1e6:.3f} MHz fit {fit.x[0] / 2 / math.pi:.3f}; zeta {zeta:.3f} fit {fit.x[1]:.3f}")
    assert fit.x[0] * 1e6 == pytest.approx(wn, rel=0.05)
    assert fit.x[1] == pytest.approx(zeta, rel=0.05)

    # -3 dB point of the second-order loop in closed form
    b = 1 + 2 * zeta ** 2
    w3 = wn * math.sqrt(b + math.sqrt(b * b + 1))
    assert loop.bandwidth_hz(simple, kvco, delays=False) == pytest.approx(w3 / 2 / math.pi, rel=0.01)


def test_architecture_figures_at_both_kvco_ends(params):
    print("bandwidth, peaking and phase margin with the revised values, static Kvco")
    static = dataclasses.replace(params, kvco_dynamic_ratio=1.0, varactor_pole=math.inf)
    figures = {}
    for kvco in (156e6, 331e6):
        figures[kvco] = (loop.bandwidth_hz(static, kvco), loop.peaking_db(static, kvco),
                         loop.phase_margin_deg(static, kvco))
        bw, peak, margin = figures[kvco]
        print(f"Kvco {kvco / 1e6:.0f} MHz/V: bandwidth {bw / 1e6:.3f} MHz, peaking {peak:.3f} dB, "
              f"phase margin {margin:.1f} deg")
    # the design review's recomputation (L1 to L15): 1.47 to 3.19 MHz, 0.90 to 1.11 dB, 55.7 to 64.8 deg
    assert figures[156e6][0] == pytest.approx(1.47e6, rel=0.01)
    assert figures[331e6][0] == pytest.approx(3.19e6, rel=0.01)
    assert figures[156e6][1] == pytest.approx(1.11, abs=0.02)
    assert figures[331e6][1] == pytest.approx(0.90, abs=0.02)
    assert figures[156e6][2] == pytest.approx(64.8, abs=0.3)
    assert figures[331e6][2] == pytest.approx(55.7, abs=0.3)


def test_provisional_figures_printed(params):
    print("the provisional set with its varactor pole, Kvco as static slopes")
    for static in (156e6, 220e6, 331e6):
        kvco = static * params.kvco_dynamic_ratio
        bw, peak = loop.bandwidth_hz(params, kvco), loop.peaking_db(params, kvco)
        margin = loop.phase_margin_deg(params, kvco)
        print(f"Kvco {static / 1e6:.0f} MHz/V static: bandwidth {bw / 1e6:.3f} MHz, peaking {peak:.3f} dB, "
              f"phase margin {margin:.1f} deg")
        assert 0.5e6 < bw < 5e6 and 0 <= peak < 5 and 20 < margin < 90
    # a varactor pole inside the loop costs phase: less margin than the static curve gives
    static = dataclasses.replace(params, kvco_dynamic_ratio=1.0, varactor_pole=math.inf)
    assert loop.phase_margin_deg(params, 331e6 * params.kvco_dynamic_ratio) < loop.phase_margin_deg(static, 331e6)


def test_delays_cost_phase(params):
    kvco = 220e6 * params.kvco_dynamic_ratio
    assert loop.phase_margin_deg(params, kvco) < loop.phase_margin_deg(params, kvco, delays=False)
    longer = dataclasses.replace(params, div_delay=3e-9)
    assert loop.phase_margin_deg(longer, kvco) < loop.phase_margin_deg(params, kvco)


def test_oscillator_gain_limits(params):
    print("Kvco(s): the step ratio at high offset, the static slope at low")
    kvco = 200e6
    high = loop.oscillator_gain(params, kvco, 2j * math.pi * 1e10)
    low = loop.oscillator_gain(params, kvco, 2j * math.pi * 1.0)
    assert abs(high) == pytest.approx(kvco, rel=1e-3)
    assert abs(low) == pytest.approx(kvco / params.kvco_dynamic_ratio, rel=1e-3)
    static = dataclasses.replace(params, kvco_dynamic_ratio=1.0)
    assert abs(loop.oscillator_gain(static, kvco, 2j * math.pi * 3e6)) == pytest.approx(kvco)
    no_pole = dataclasses.replace(params, varactor_pole=math.inf)
    assert abs(loop.oscillator_gain(no_pole, kvco, 2j * math.pi * 3e6)) == pytest.approx(kvco / params.kvco_dynamic_ratio)


def test_kvco_at_follows_the_curve(params):
    band = 7
    static = loop.TuningCurve(*params.bands[band]).slope(0.7)
    assert static == pytest.approx(156e6, rel=0.01)
    assert loop.kvco_at(params, band, 0.7) == pytest.approx(static * params.kvco_dynamic_ratio)
    with pytest.raises(ValueError, match="band"):
        loop.kvco_at(params, 9, 0.7)


def test_tuning_curve_through_its_points(params):
    for code, (vctrl, frequency) in params.bands.items():
        curve = loop.TuningCurve(vctrl, frequency)
        for v, f in zip(vctrl, frequency):
            assert curve(v) == pytest.approx(f, rel=1e-12)
        grid = np.linspace(0.0, params.vdd, 181)
        values = [curve(v) for v in grid]
        assert all(b > a for a, b in zip(values, values[1:])), f"band {code} not monotonic"


def test_lock_point(params):
    print("lock point at 100 MHz and beyond reach")
    band, vctrl = loop.lock_point(params)
    assert band == 2
    curve = loop.TuningCurve(*params.bands[band])
    assert curve(vctrl) == pytest.approx(32 * 100e6, rel=1e-9)
    assert params.window_low < vctrl < params.window_high
    # the search's pick moves with the reference
    assert loop.lock_point(params, fref=98e6)[0] == 3
    with pytest.raises(ValueError, match="reach"):
        loop.lock_point(params, fref=125e6)


@pytest.mark.parametrize("flat, expected", [(2, 1), (1, 2)])
def test_lock_point_steps_one_band(params, flat, expected):
    print(f"band {flat} nearest but flat: one step to band {expected}")
    window = (0.5, 0.95, 1.35)
    bands = {1: (window, (3.15e9, 3.25e9, 3.35e9)), 2: (window, (3.12e9, 3.17e9, 3.22e9))}
    # the nearest band tunes too little to reach the target within the window
    if flat == 2:
        bands[2] = (window, (3.190e9, 3.1950e9, 3.1951e9))
    else:
        bands[1] = (window, (3.2049e9, 3.2050e9, 3.2100e9))
    uneven = dataclasses.replace(params, bands=bands)
    band, vctrl = loop.lock_point(uneven)
    assert band == expected
    assert params.window_low <= vctrl <= params.window_high
