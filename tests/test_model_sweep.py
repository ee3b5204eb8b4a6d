"""Reference sweep tests"""

import dataclasses
import json
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import pll  # noqa: E402
import sweep  # noqa: E402
from model import cosim, loop  # noqa: E402
from model.params import Params  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params_tt.json"
STATIC_RATIO = 0.6


@pytest.fixture
def params():
    return Params.from_json(CASE)


def straight(params):
    """Straight curves, 200 MHz/V in the even bands and 100 in the odd, no C2, no load on VCTRL and
    no varactor pole; the delays stay as in the model."""
    bands = {}
    for code in range(8):
        start = 3.0e9 + 0.1e9 * (7 - code)
        bands[code] = ((0.0, 1.8), (start, start + 1.8 * (200e6 if code % 2 == 0 else 100e6)))
    return dataclasses.replace(params, c2=0.0, cvctrl=0.0, bands=bands, kvco_dynamic_ratio=STATIC_RATIO,
                               varactor_pole=math.inf)


def closed_form_bandwidth(params, kvco_static):
    """-3 dB offset (Hz) of the second-order loop: wn sqrt(b + sqrt(b^2 + 1)), b = 1 + 2 zeta^2."""
    kv = 2 * math.pi * kvco_static
    wn = math.sqrt(params.icp * kv / (2 * math.pi * params.ratio * params.c1))
    zeta = params.r / 2 * math.sqrt(params.icp * kv * params.c1 / (2 * math.pi * params.ratio))
    b = 1 + 2 * zeta ** 2
    return wn * math.sqrt(b + math.sqrt(b * b + 1)) / (2 * math.pi)


# references

def test_references_cover_the_range_in_quarter_megahertz():
    frefs = sweep.references()
    assert len(frefs) == 17
    assert frefs[0] == 98e6 and frefs[-1] == 102e6
    assert all(b - a == pytest.approx(0.25e6) for a, b in zip(frefs, frefs[1:]))


def test_references_never_wider_than_the_step():
    frefs = sweep.references(98e6, 102e6, 0.3e6)
    assert len(frefs) == 15 and frefs[-1] == 102e6
    assert max(b - a for a, b in zip(frefs, frefs[1:])) <= 0.3e6


@pytest.mark.parametrize("low, high, step", [(102e6, 98e6, 0.25e6), (98e6, 102e6, 0.0), (0.0, 102e6, 1e6)])
def test_references_garbled_range_fails(low, high, step):
    with pytest.raises(ValueError):
        sweep.references(low, high, step)


# figures at a given lock point

def test_bandwidth_at_two_references_known_answer(params):
    simple = straight(params)
    # 98 MHz locked in band 3 (100 MHz/V), 102 MHz in band 2 (200 MHz/V)
    for fref, band, vctrl, static in ((98e6, 3, 0.8, 100e6), (102e6, 2, 1.1, 200e6)):
        row = sweep.at_lock(simple, fref, band, vctrl)
        expected = closed_form_bandwidth(simple, static)
        print(f"{fref / 1e6:g} MHz, band {band}: bandwidth {row['bw'] / 1e6:.4f} MHz, closed form without the "
              f"delays {expected / 1e6:.4f} MHz")
        assert row["fref"] == fref and row["band"] == band and row["vctrl"] == vctrl
        assert row["offset"] == pytest.approx(vctrl - params.vmid)
        assert row["kvco_static"] == pytest.approx(static, rel=1e-9)
        assert row["kvco"] == pytest.approx(STATIC_RATIO * static, rel=1e-9)
        # without the delays the model is the closed form; the PFD's sampling and the divider's
        # delay lift the -3 dB point by 2 to 5 % here
        moved = dataclasses.replace(simple, fref=fref)
        assert loop.bandwidth_hz(moved, row["kvco"], delays=False) == pytest.approx(expected, rel=1e-3)
        assert expected <= row["bw"] <= 1.06 * expected
    low = sweep.at_lock(simple, 98e6, 3, 0.8)["bw"]
    high = sweep.at_lock(simple, 102e6, 2, 1.1)["bw"]
    assert 0.81e6 <= low <= 0.83e6 and 1.51e6 <= high <= 1.53e6


def test_bandwidth_follows_the_pump_current(params):
    simple = straight(params)
    halved = dataclasses.replace(simple, icp_up=simple.icp_up / 2, icp_down=simple.icp_down / 2)
    full = sweep.at_lock(simple, 100e6, 2, 0.9)
    half = sweep.at_lock(halved, 100e6, 2, 0.9)
    assert half["kvco"] == full["kvco"]
    assert half["bw"] == pytest.approx(closed_form_bandwidth(halved, 200e6), rel=0.06)
    assert half["bw"] < 0.7 * full["bw"]


# worst of the sweep

def row(fref_mhz, bw_mhz, peaking, band=3, vctrl=0.9):
    return {"fref": fref_mhz * 1e6, "band": band, "vctrl": vctrl, "bw": bw_mhz * 1e6, "peaking": peaking}


def test_extremes_from_the_ends_in_both_orders():
    table = [row(98.0, 1.2, 0.9, band=4, vctrl=0.71), row(100.0, 2.0, 1.0), row(102.0, 2.6, 1.4, band=2, vctrl=1.2)]
    worst = sweep.extremes(table)
    assert worst["bw_min"]["fref"] == 98e6 and worst["bw_min"]["band"] == 4 and worst["bw_min"]["vctrl"] == 0.71
    assert worst["bw_max"]["fref"] == 102e6 and worst["bw_max"]["band"] == 2
    assert worst["peaking_max"]["fref"] == 102e6 and worst["peaking_max"]["peaking"] == 1.4
    worst = sweep.extremes(table[::-1])
    assert worst["bw_min"]["fref"] == 98e6 and worst["bw_max"]["fref"] == 102e6
    assert worst["peaking_max"]["fref"] == 102e6

    # least bandwidth and greatest peaking at the last reference, greatest bandwidth at the first
    table = [row(98.0, 2.9, 0.5), row(99.0, 2.0, 1.0), row(102.0, 1.6, 1.9)]
    for order in (table, table[::-1]):
        worst = sweep.extremes(order)
        assert worst["bw_min"]["fref"] == 102e6 and worst["bw_min"]["bw"] == 1.6e6
        assert worst["bw_max"]["fref"] == 98e6 and worst["bw_max"]["bw"] == 2.9e6
        assert worst["peaking_max"]["fref"] == 102e6 and worst["peaking_max"]["peaking"] == 1.9


def test_extremes_of_nothing_or_nan_fail():
    with pytest.raises(ValueError):
        sweep.extremes([])
    with pytest.raises(ValueError):
        sweep.extremes([row(98.0, 2.0, 1.0), row(99.0, float("nan"), 1.0)])


# co-simulation results

def test_rows_take_each_co_simulation_lock(params):
    simple = straight(params)
    table = sweep.rows(simple, [98e6, 102e6], [{"band": 3, "vctrl": 0.8, "lock_us": 14.0},
                                              {"band": 2, "vctrl": 1.1, "lock_us": 15.0}])
    assert [(r["fref"], r["band"], r["vctrl"]) for r in table] == [(98e6, 3, 0.8), (102e6, 2, 1.1)]
    assert table[0]["kvco_static"] == pytest.approx(100e6) and table[1]["kvco_static"] == pytest.approx(200e6)


@pytest.mark.parametrize("results", [
    [{"band": 3, "vctrl": 0.8}, RuntimeError("cold start failed")],
    [{"band": 3, "vctrl": 0.8}, None],
    [{"band": 3, "vctrl": 0.8}],
    [{"band": 3, "vctrl": 0.8}, {"band": 2}],
    [{"band": 3, "vctrl": 0.8}, {"band": 9, "vctrl": 0.8}],
    [{"band": 3, "vctrl": 0.8}, {"band": True, "vctrl": 0.8}],
    [{"band": 3, "vctrl": 0.8}, {"band": 2, "vctrl": float("nan")}],
    [{"band": 3, "vctrl": 0.8}, "locked"],
])
def test_rows_failed_missing_or_garbled_result_fails(params, results):
    with pytest.raises(RuntimeError, match="102.00 MHz|2 references"):
        sweep.rows(straight(params), [98e6, 102e6], results)


def test_read_cold_start_known_answer(tmp_path, params):
    path = tmp_path / "cold_start.json"
    path.write_text(json.dumps({"lock_s": 14.5e-6, "band": 2, "vctrl_v": 0.7678}))
    assert cosim.read_cold_start(path, params) == {"lock_us": pytest.approx(14.5), "band": 2, "vctrl": 0.7678}


@pytest.mark.parametrize("text", [
    None, "{", '{"lock_s": 1.4e-5, "band": 2}', '{"lock_s": 1.4e-5, "band": 9, "vctrl_v": 0.8}',
    '{"lock_s": 1.4e-5, "band": 2.0, "vctrl_v": 0.8}', '{"lock_s": 1.4e-5, "band": 2, "vctrl_v": NaN}',
    '{"lock_s": 1.4e-5, "band": 2, "vctrl_v": 2.5}', '{"lock_s": -1e-6, "band": 2, "vctrl_v": 0.8}',
    '{"lock_s": "soon", "band": 2, "vctrl_v": 0.8}',
])
def test_read_cold_start_missing_or_garbled_fails(tmp_path, params, text):
    path = tmp_path / "cold_start.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RuntimeError):
        cosim.read_cold_start(path, params)


def test_co_simulations_side_by_side_and_a_failed_one(tmp_path, params):
    # 80 MHz lies below every band: its cold start ends in cal_fail, which fails the sweep
    runs = [(dataclasses.replace(params, fref=fref), tmp_path / f"{fref / 1e6:g}") for fref in (80e6, 100e6)]
    results = cosim.cold_starts(runs, 2)
    assert isinstance(results[0], RuntimeError)
    locked = results[1]
    # locked in band 2, whose curve runs at 3.2 GHz at the settled VCTRL (the set has no leakage)
    target = loop.TuningCurve(*params.bands[2]).inverse(3.2e9, params.window_low, params.window_high)
    print(f"100 MHz: band {locked['band']}, VCTRL {locked['vctrl']:.5f} V against the curve's {target:.5f} V, "
          f"lock {locked['lock_us']:.2f} us")
    assert locked["band"] == 2
    assert locked["vctrl"] == pytest.approx(target, abs=1e-3)
    assert 14.24 <= locked["lock_us"] <= 17.0
    with pytest.raises(RuntimeError, match="80.00 MHz"):
        sweep.rows(params, [80e6, 100e6], results)


# the bench's lines

def test_print_sweep_figures_and_lines(params, capsys):
    table = [sweep.at_lock(params, 98e6, 4, 1.33), sweep.at_lock(params, 102e6, 2, 1.02)]
    pll.print_sweep(params, table)
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    least = min(table, key=lambda r: r["bw"])
    assert float(figures["bw_min_mhz"]) == pytest.approx(least["bw"] / 1e6, abs=1e-4)
    assert float(figures["bw_max_mhz"]) == pytest.approx(max(r["bw"] for r in table) / 1e6, abs=1e-4)
    assert float(figures["bw_min_fref_mhz"]) == least["fref"] / 1e6
    assert int(figures["bw_min_band"]) == least["band"]
    assert float(figures["bw_min_vctrl_v"]) == pytest.approx(least["vctrl"], abs=1e-4)
    for name in ("peaking_max_db", "peaking_max_fref_mhz", "peaking_max_band", "peaking_max_vctrl_v"):
        assert name in figures
    assert sum(line.startswith("pll: sweep ") and " MHz: band " in line for line in out.splitlines()) == 2
    # the typed-in set's own lock point picks band 3 at 98 MHz, not the 4 given here, and band 2 at 102 MHz
    assert "98.00 MHz: the model's lock point (nearest f(VMID)) picks band 3, the co-simulation band 4" in out
    assert "102.00 MHz: the model's lock point" not in out


def test_reference_sweep_fails_on_a_failed_co_simulation(params, tmp_path, monkeypatch, capsys):
    def cold_starts(runs, processes):
        assert processes <= 4
        return [RuntimeError("not locked") if run[0].fref == 99e6 else {"band": 2, "vctrl": 0.9, "wall_s": 0.3}
                for run in runs]

    monkeypatch.setattr(pll.cosim, "cold_starts", cold_starts)
    with pytest.raises(RuntimeError, match="99.00 MHz"):
        pll.reference_sweep(params, tmp_path)
    assert "bw_min_mhz" not in capsys.readouterr().out


def test_plot_reads_the_run_folder(params, tmp_path):
    import plot_sweep

    params.to_json(tmp_path / "params_tt.json")
    for fref in sweep.references():
        folder = tmp_path / "sweep" / f"fref_{fref / 1e6:06.2f}"
        folder.mkdir(parents=True)
        band = 3 if fref < 100e6 else 2
        (folder / "cold_start.json").write_text(json.dumps({"lock_s": 14e-6, "band": band, "vctrl_v": 0.9}))
    found, table = plot_sweep.read_sweep(str(tmp_path))
    assert found == params and len(table) == 17
    assert table[0]["band"] == 3 and table[-1]["band"] == 2
    (tmp_path / "sweep" / "fref_101.25" / "cold_start.json").unlink()
    with pytest.raises(RuntimeError, match="101.25 MHz"):
        plot_sweep.read_sweep(str(tmp_path))


# Kvco over the span and the slices' Q

def test_kvco_span_known_answer(params):
    simple = straight(params)
    low, high = sweep.kvco_span(simple, [3, 2])
    assert low[0] == pytest.approx(100e6) and low[1] == 3
    assert high[0] == pytest.approx(200e6) and high[1] == 2


def test_kvco_span_picks_the_knee_in_either_order(params):
    # one band steep above VMID, the other steep below
    v = params.vmid
    rising = ((v - 0.6, v - 0.3, v, v + 0.3, v + 0.6), (3.00e9, 3.01e9, 3.03e9, 3.12e9, 3.13e9))
    falling = ((v - 0.6, v - 0.3, v, v + 0.3, v + 0.6), (3.00e9, 3.09e9, 3.11e9, 3.12e9, 3.13e9))
    for first, second in ((rising, falling), (falling, rising)):
        moved = dataclasses.replace(params, bands={0: first, 1: second})
        low, high = sweep.kvco_span(moved, [0, 1])
        assert high[0] > 250e6 and low[0] < 80e6
        assert high[1] != low[1]


def test_kvco_span_garbled_fails(params):
    with pytest.raises(ValueError):
        sweep.kvco_span(params, [])
    with pytest.raises(ValueError):
        sweep.kvco_span(params, [9])


def test_slice_q_known_answer():
    # Cc 0.32 pF, Cv 0.15 pF, Rb 11.7 kOhm at 3.2 GHz
    cc, cv, rb, f = 0.32e-12, 0.15e-12, 11.7e3, 3.2e9
    q = 2 * math.pi * f * rb * cv * (1 + cv / cc)
    pole = 1 / (2 * math.pi * rb * (cc + cv))
    assert sweep.slice_q(f, pole, cc / (cc + cv)) == pytest.approx(q, rel=1e-9)
    # a share of a half doubles what a share of two thirds gives
    assert sweep.slice_q(f, 20e6, 0.5) == pytest.approx(2 * sweep.slice_q(f, 20e6, 2 / 3))


@pytest.mark.parametrize("pole, share", [(math.inf, 0.7), (20e6, 1.0), (20e6, 0.0), (-1.0, 0.7)])
def test_slice_q_garbled_fails(pole, share):
    with pytest.raises(ValueError):
        sweep.slice_q(3.2e9, pole, share)
