"""Edge-by-edge loop"""

import dataclasses
import math
import pathlib
import sys

import numpy as np
import pytest
from scipy import optimize

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import edges, loop  # noqa: E402
from model.params import Params  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params_tt.json"
PERIOD = 10e-9


@pytest.fixture
def params():
    return Params.from_json(CASE)


def locked(params, **extra):
    band, vctrl = loop.lock_point(params)
    return edges.Loop(params, band=band, **extra)


def errors_over(pll, t_end):
    references, divided = pll.advance(t_end)
    return edges.pair_edges(references, divided, 1 / pll.fref)


def test_second_order_step_response(params):
    print("fitting the edge-by-edge step response of a second-order loop")
    bands = {code: ((0.0, 1.8), (3.0e9, 3.0e9 + 1.8 * 200e6)) for code in range(8)}
    # natural frequency near 355 kHz, damping near 0.7, far below the reference; Icp R 0.5 V
    simple = dataclasses.replace(params, c2=0.0, cvctrl=0.0, bands=bands, kvco_dynamic_ratio=1.0,
                                 varactor_pole=math.inf, div_delay=0.0, reset_pulse=0.0,
                                 icp_up=100e-6, icp_down=100e-6, c1=125e-12, r=5e3)
    kv = 2 * math.pi * 200e6
    wn = math.sqrt(simple.icp * kv / (2 * math.pi * simple.ratio * simple.c1))
    zeta = simple.r / 2 * math.sqrt(simple.icp * kv * simple.c1 / (2 * math.pi * simple.ratio))
    print(f"closed form: fn {wn / 2 / math.pi / 1e3:.1f} kHz, zeta {zeta:.3f}")

    step = 0.5e-9
    times, errors = edges.phase_step_response(simple, step=step, cycles=1500, before=20,
                                              start={"band": 3})
    after = times > 0

    # the error of a type-II second-order loop after the reference moves later by step
    def response(x, t):
        w, z = x[0] * 1e6, x[1]
        wd = w * math.sqrt(1 - z * z)
        return -step * np.exp(-z * w * t) * (np.cos(wd * t) - z * w / wd * np.sin(wd * t))

    fit = optimize.least_squares(lambda x: (response(x, times[after]) - errors[after]) / step,
                                 [0.7 * wn / 1e6, 0.5], bounds=([0.1 * wn / 1e6, 0.05], [10 * wn / 1e6, 0.99]))
    print(f"fit: fn {fit.x[0] * 1e6 / 2 / math.pi / 1e3:.1f} kHz, zeta {fit.x[1]:.3f}")
    assert fit.x[0] * 1e6 == pytest.approx(wn, rel=0.05)
    assert fit.x[1] == pytest.approx(zeta, rel=0.05)
    assert np.max(np.abs(errors[times < 0])) < 1e-13


def linear_step_error(params, kvco, step, times):
    """Divided minus reference edge after a reference step, from the linear jitter transfer."""
    count, length = 2 ** 17, 40e-6
    dt = length / count
    f = np.fft.rfftfreq(count, dt)
    f[0] = 1e-3
    impulse = np.fft.irfft(loop.jitter_transfer(params, kvco, f) / params.ratio, count) / dt
    followed = np.cumsum(impulse) * dt
    return -step * (1 - np.interp(times, np.arange(count) * dt, followed))


@pytest.mark.parametrize("step", [0.5e-9, -0.05e-9])
def test_step_response_against_linear_loop(params, step):
    print(f"edge-by-edge against the linear loop, reference step {step * 1e9:+.2f} ns")
    band, vctrl = loop.lock_point(params)
    times, errors = edges.phase_step_response(params, step=step, cycles=1000)
    after = times > 0
    expected = linear_step_error(params, loop.kvco_at(params, band, vctrl), step, times[after])
    difference = np.max(np.abs(errors[after] - expected)) / abs(step)
    print(f"largest difference {100 * difference:.2f} % of the step")
    # the rest is the PFD's sampling, which the linear loop takes as half a period's delay
    assert difference < 0.03
    tail = times[after] > 2e-6
    assert np.max(np.abs(errors[after][tail] - expected[tail])) < 0.001 * abs(step)


@pytest.mark.parametrize("step", [0.5e-9, -0.5e-9])
def test_reference_step_settles_with_its_sign(params, step):
    print(f"reference phase step of {step * 1e9:+.1f} ns")
    times, errors = edges.phase_step_response(params, step=step, cycles=800)
    first = errors[times > 0][0]
    assert first == pytest.approx(-step, rel=0.02)
    assert np.max(np.abs(errors[times < 0])) < 1e-12
    tail = errors[times > 7.5e-6]
    assert np.max(np.abs(tail)) < 0.01 * abs(step)


def test_falling_tuning_locks_with_the_pump_swapped(params):
    print("varactors the other way round: frequency falls with VCTRL, the pump swapped")
    mirrored = {code: (tuple(params.vdd - v for v in reversed(volts)), tuple(reversed(hertz)))
                for code, (volts, hertz) in params.bands.items()}
    falling = dataclasses.replace(params, bands=mirrored)
    band, vctrl = loop.lock_point(falling)
    assert band == 2 and vctrl == pytest.approx(params.vdd - loop.lock_point(params)[1])
    pll = edges.Loop(falling, band=band, phase_error=50e-12)
    assert pll.pump_polarity == -1
    _, errors = errors_over(pll, 6e-6)
    assert abs(errors[-1]) < 0.5e-12
    assert pll.vctrl == pytest.approx(vctrl, abs=1e-3)


def test_swapped_pump_polarity_diverges(params):
    print("pump polarity reversed: the loop runs away")
    pll = locked(params, phase_error=20e-12)
    pll.pump_polarity = -pll.pump_polarity
    references, divided = pll.advance(3e-6)
    assert abs(len(divided) - len(references)) >= 2
    assert pll.vctrl < params.window_low or pll.vctrl > params.window_high
    good = locked(params, phase_error=20e-12)
    references, divided = good.advance(3e-6)
    assert abs(len(divided) - len(references)) <= 1
    assert params.window_low < good.vctrl < params.window_high


def test_initial_phase_error_and_frequency(params):
    pll = locked(params, phase_error=100e-12)
    target = params.ratio * params.fref
    assert pll.frequency == pytest.approx(target, rel=1e-12)
    _, errors = errors_over(pll, 1.2 * PERIOD)
    assert errors[0] == pytest.approx(100e-12, abs=1e-15)
    offset = edges.Loop(params, band=2, freq_offset=2e6)
    assert offset.frequency == pytest.approx(target + 2e6, rel=1e-9)
    with pytest.raises(ValueError):
        edges.Loop(params, band=2, vctrl=0.8, freq_offset=1e6)
    with pytest.raises(ValueError):
        edges.Loop(params, band=2, phase_error=6e-9)


def test_filter_integrated_exactly(params):
    print("UP held on by a silent divider: VCTRL against its closed form")
    pll = edges.Loop(params, band=2, vctrl=0.8)
    pll.set_controls(vco_on=False)
    first = 0.5 * PERIOD
    pll.advance(first + 40e-9)
    c2 = params.c_vctrl_node
    total = params.c1 + c2
    tau = params.r * params.c1 * c2 / total
    current = params.icp_up
    # charge ramps on both capacitors; their difference settles to I R C1 / (C1 + C2) with tau
    share = params.c1 / total
    expected = 0.8 + current * 40e-9 / total + current * params.r * share ** 2 * (1 - math.exp(-40e-9 / tau))
    assert pll.vctrl == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("up, down", [(143e-6, 130e-6), (130e-6, 143e-6)])
def test_mismatch_sets_the_locked_offset(params, up, down):
    print(f"up {up * 1e6:.0f} uA, down {down * 1e6:.0f} uA")
    uneven = dataclasses.replace(params, icp_up=up, icp_down=down)
    pll = locked(uneven)
    _, errors = errors_over(pll, 8e-6)
    # net charge zero: the weaker current flows for the offset longer than the reset pulse
    expected = -(up / down - 1) * params.reset_pulse if up > down else (down / up - 1) * params.reset_pulse
    print(f"locked offset {errors[-1] * 1e12:.2f} ps, expected {expected * 1e12:.2f} ps")
    assert errors[-1] == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("leak", [50e-9, -50e-9])
def test_leakage_sets_the_locked_offset(params, leak):
    leaky = dataclasses.replace(params, leak=leak)
    pll = locked(leaky)
    _, errors = errors_over(pll, 8e-6)
    expected = -leak * PERIOD / params.icp_down if leak > 0 else -leak * PERIOD / params.icp_up
    print(f"leak {leak * 1e9:+.0f} nA: offset {errors[-1] * 1e12:.2f} ps, expected {expected * 1e12:.2f} ps")
    assert errors[-1] == pytest.approx(expected, rel=0.03)


def test_hold_returns_vctrl_to_vmid(params):
    pll = edges.Loop(params, band=2, vctrl=0.6)
    pll.set_controls(hold=True)
    pll.advance(0.3e-6)
    assert pll.vctrl == pytest.approx(params.vmid, abs=0.01)
    pll.advance(1e-6)
    assert pll.vctrl == pytest.approx(params.vmid, abs=1e-4)


def test_pump_off_holds_the_charge(params):
    pll = edges.Loop(params, band=2, vctrl=0.6)
    pll.set_controls(cp_on=False)
    pll.advance(1e-6)
    assert pll.vctrl == pytest.approx(0.6, abs=1e-12)


def test_band_change_from_now(params):
    pll = edges.Loop(params, band=2, vctrl=0.9)
    pll.advance(50e-9)
    pll.set_controls(band=3)
    veff = pll._effective(pll.v, pll.vpole)
    assert pll.frequency == pytest.approx(loop.TuningCurve(*params.bands[3])(veff))
    assert pll.band == 3


def test_reference_loss_and_frequency_change(params):
    pll = locked(params)
    pll.advance(100e-9)
    pll.set_reference(present=False)
    references, divided = pll.advance(200e-9)
    assert references == [] and len(divided) >= 9
    pll.set_reference(present=True)
    pll.set_reference(freq_hz=101e6)
    references, _ = pll.advance(300e-9)
    assert np.diff(references) == pytest.approx(1 / 101e6, rel=1e-9)


def test_slip_adds_a_divided_edge(params):
    pll = locked(params)
    pll.advance(100.0e-9)
    pll.inject_slip(1)
    references, divided = pll.advance(150.0e-9)
    assert len(divided) == len(references) + 1
    pll.inject_slip(-1)
    references, divided = pll.advance(200.0e-9)
    assert len(divided) == len(references) - 1


def test_temperature_moves_the_frequency(params):
    pll = edges.Loop(params, band=2, vctrl=0.9)
    before = pll.frequency
    pll.set_temperature(params.temp + 98)
    assert pll.frequency / before - 1 == pytest.approx(params.freq_tc * 98)
    assert pll.frequency < before


def test_halved_substep_moves_little(params, monkeypatch):
    print("halving the phase integral's sub-step")
    _, errors = edges.phase_step_response(params, cycles=300)
    monkeypatch.setattr(edges, "SUBSTEP_VOLTS", 0.5 * edges.SUBSTEP_VOLTS)
    _, finer = edges.phase_step_response(params, cycles=300)
    change = np.max(np.abs(finer - errors))
    print(f"largest change {change * 1e15:.3g} fs")
    assert change < 1e-15


def test_varactor_pole_in_the_time_domain(params):
    print("VCTRL stepped: the step ratio at once, the static slope later")
    pll = edges.Loop(params, band=2, vctrl=0.9)
    pll.set_controls(vco_on=False)
    before = pll.frequency
    pll.force_vctrl(0.91)
    pll.advance(1e-12)
    curve = loop.TuningCurve(*params.bands[2])
    static = curve(0.91) - curve(0.9)
    assert pll.frequency - before == pytest.approx(params.kvco_dynamic_ratio * static, rel=0.01)
    pll.advance(20 / (2 * math.pi * params.varactor_pole))
    assert pll.frequency - before == pytest.approx(static, rel=1e-6)


def test_monitor_hysteresis_both_ways(params):
    print("VLO and VHI with their hysteresis, falling and rising")
    half = 0.5 * params.hysteresis
    pll = edges.Loop(params, band=2, vctrl=0.9)
    pll.set_controls(cp_on=False)
    t = 0.0

    def at(volts):
        nonlocal t
        pll.force_vctrl(volts)
        t += 20e-9
        pll.advance(t)
        return pll.vlo, pll.vhi

    low, high = params.window_low, params.window_high
    assert at(0.9) == (False, False)
    assert at(low - half + 1e-3) == (False, False)
    assert at(low - half - 1e-3) == (True, False)
    assert at(low + half - 1e-3) == (True, False)
    assert at(low + half + 1e-3) == (False, False)
    assert at(high + half - 1e-3) == (False, False)
    assert at(high + half + 1e-3) == (False, True)
    assert at(high - half + 1e-3) == (False, True)
    assert at(high - half - 1e-3) == (False, False)
    at(high + 0.1)
    pll.set_controls(bias_on=False)
    assert (pll.vlo, pll.vhi) == (False, False)


def test_pair_edges_known_offsets():
    print("pairing edges with known offsets, early and late")
    references = [0.0, 10e-9, 20e-9, 30e-9]
    divided = [0.1e-9, 9.8e-9, 20.3e-9, 44e-9]
    times, errors = edges.pair_edges(references, divided, PERIOD)
    assert times == pytest.approx([0.0, 10e-9, 20e-9])
    assert errors == pytest.approx([0.1e-9, -0.2e-9, 0.3e-9])
    times, errors = edges.pair_edges(divided[:3], references[:3], PERIOD)
    assert errors == pytest.approx([-0.1e-9, 0.2e-9, -0.3e-9])
    with pytest.raises(ValueError, match="divided"):
        edges.pair_edges(references, [0.1e-9, math.nan], PERIOD)
    with pytest.raises(ValueError, match="reference"):
        edges.pair_edges([10e-9, 0.0], divided, PERIOD)


def test_advance_returns_edges_in_order(params):
    pll = locked(params)
    references, divided = pll.advance(55e-9)
    assert references == pytest.approx([5e-9 + k * PERIOD for k in range(6)])
    assert all(5e-9 - 1e-12 < t <= 55e-9 for t in divided)
    more, _ = pll.advance(65e-9)
    assert more == pytest.approx([65e-9])
    with pytest.raises(ValueError):
        pll.advance(10e-9)
