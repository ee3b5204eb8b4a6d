"""Twin transistor runs and their figures"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop as bench  # noqa: E402
import twins  # noqa: E402
from measure import lock, loopdeck  # noqa: E402
from measure.corner import Corner  # noqa: E402
from model.params import Params  # noqa: E402

PS = 1e-12
PERIOD = 10e-9
CYCLES = 30
STEP = 100 * PS
CASE = ROOT / "tests" / "cases" / "model_params_tt.json"


def step_response(times, natural=2 * math.pi * 1.1e6, damping=0.7, delay=0.0):
    return lock.error_response(times, natural, damping, STEP, delay)


def twin_pair(step=STEP, start=1.5e-9, offset=12 * PS):
    """A start transient common to both runs, and a known step response on the late one."""
    cycles = np.arange(CYCLES + 8)
    times = cycles * PERIOD
    common = offset + 60 * PS * (1 - np.exp(-times / 60e-9)) - 0.4 * PS * cycles
    on_ref = start + times
    late_ref = on_ref - STEP
    on_div = on_ref + common
    late_div = late_ref + common + step_response(times) * step / STEP
    return (on_ref, on_div), (late_ref, late_div), times, common


# the twin difference
def test_difference_recovers_the_step_response():
    print("checking the twin difference against a known step under a common start")
    on_time, late, times, common = twin_pair()
    span, on_errors, late_errors, difference = lock.twin_difference(on_time, late, CYCLES, STEP)
    assert span == pytest.approx(times[:CYCLES + 1], abs=1e-18)
    assert on_errors == pytest.approx(common[:CYCLES + 1], abs=1e-16)
    assert difference == pytest.approx(step_response(times[:CYCLES + 1]), abs=1e-16)
    assert difference[0] == pytest.approx(STEP, abs=1e-16)


def test_a_swapped_pair_gives_the_opposite_sign():
    print("checking that swapping the runs turns the difference over")
    on_time, late, times, _ = twin_pair()
    _, _, _, difference = lock.twin_difference(on_time, late, CYCLES, STEP)
    _, _, _, swapped = lock.twin_difference(late, on_time, CYCLES, STEP)
    assert swapped == pytest.approx(-difference, abs=1e-16)
    assert swapped[0] == pytest.approx(-STEP, abs=1e-16)


def test_twice_the_step_gives_twice_the_response():
    on_time, late, times, _ = twin_pair(step=2 * STEP)
    _, _, _, difference = lock.twin_difference(on_time, late, CYCLES, STEP)
    assert difference == pytest.approx(2 * step_response(times[:CYCLES + 1]), abs=1e-16)


def test_difference_refuses_runs_that_do_not_match():
    on_time, late, _, _ = twin_pair()
    with pytest.raises(ValueError, match="apart"):
        lock.twin_difference(on_time, (late[0] - 50 * PS, late[1]), CYCLES, STEP)
    with pytest.raises(ValueError, match="reference edges, need"):
        lock.twin_difference(on_time, (late[0][:10], late[1]), CYCLES, STEP)
    with pytest.raises(ValueError, match="no divided edge"):
        lock.twin_difference(on_time, (late[0], np.delete(late[1], 5)), CYCLES, STEP)
    with pytest.raises(ValueError):
        lock.twin_difference(on_time, late, CYCLES, 0.0)


def test_count_error_known_answers():
    print("checking the divided-edge count over N cycles")
    ref = 1e-9 + np.arange(40) * PERIOD
    div = ref + 150 * PS
    assert lock.count_error(ref, div, CYCLES) == 0
    assert lock.count_error(ref, np.sort(np.append(div, 55e-9)), CYCLES) == 1
    assert lock.count_error(ref, np.delete(div, 6), CYCLES) == 1
    assert lock.count_error(ref, np.delete(div, [6, 7]), CYCLES) == 2
    # an edge just past the last counted cycle is not counted
    assert lock.count_error(ref, div[:CYCLES], CYCLES) == 0
    assert lock.count_error(ref, div[:CYCLES - 1], CYCLES) == 1
    with pytest.raises(ValueError):
        lock.count_error(ref, div, 40)


# charge
def pulses(amplitude, width, edges, end, leak=0.0):
    t = np.arange(0.0, end, 5 * PS)
    current = np.full_like(t, leak)
    for edge in edges:
        current[(t >= edge) & (t < edge + width)] += amplitude
    return t, current


def test_window_charge_of_a_known_current():
    print("checking the charge of known pump pulses")
    edges = 2e-9 + np.arange(15) * PERIOD
    t, current = pulses(130e-6, 200 * PS, edges, 150e-9)
    assert lock.window_charge(t, current, edges, 10) == pytest.approx(10 * 130e-6 * 200 * PS, rel=1e-3)
    assert lock.window_charge(t, -current, edges, 10) == pytest.approx(-10 * 130e-6 * 200 * PS, rel=1e-3)
    # the eleventh pulse lies outside the ten cycles
    assert lock.window_charge(t, current, edges, 5) == pytest.approx(5 * 130e-6 * 200 * PS, rel=1e-3)
    charges = lock.cycle_charges(t, current, edges, 10)
    assert charges == pytest.approx(np.full(10, 130e-6 * 200 * PS), rel=1e-3)


def test_window_charge_counts_a_leak_from_the_record_start():
    edges = 2e-9 + np.arange(15) * PERIOD
    t, current = pulses(0.0, 0.0, edges, 150e-9, leak=20e-9)
    # the first cycle starts at the record's start, 3 ns before its edge's half period
    assert lock.window_charge(t, current, edges, 10) == pytest.approx(20e-9 * (edges[10] - PERIOD / 2), rel=1e-3)


def test_window_charge_refuses_short_records():
    edges = 2e-9 + np.arange(15) * PERIOD
    t, current = pulses(130e-6, 200 * PS, edges, 60e-9)
    with pytest.raises(ValueError):
        lock.window_charge(t, current, edges, 10)
    with pytest.raises(ValueError):
        lock.window_charge(t, current, edges[:5], 10)


def test_share_against_a_known_icp():
    print("checking the correction share against 10 Icp x 100 ps")
    full = 10 * 130e-6 * STEP
    assert lock.correction_share(0.8 * full, 130e-6, STEP, 10) == pytest.approx(0.8, rel=1e-12)
    assert lock.correction_share(0.8 * full, 260e-6, STEP, 10) == pytest.approx(0.4, rel=1e-12)
    assert lock.correction_share(-0.8 * full, 130e-6, STEP, 10) == pytest.approx(-0.8, rel=1e-12)
    for icp, step in ((0.0, STEP), (-130e-6, STEP), (math.nan, STEP), (130e-6, 0.0)):
        with pytest.raises(ValueError):
            lock.correction_share(full, icp, step, 10)
    with pytest.raises(ValueError):
        lock.correction_share(math.inf, 130e-6, STEP, 10)


def test_correction_sign_both_ways():
    print("checking the correction sign")
    assert lock.correction_sign(100e-15, True) == 1
    assert lock.correction_sign(-100e-15, True) == -1
    assert lock.correction_sign(100e-15, False) == -1
    assert lock.correction_sign(-100e-15, False) == 1
    for charge in (0.0, math.nan):
        with pytest.raises(ValueError):
            lock.correction_sign(charge, True)


def test_locked_offset_from_the_aligned_charge():
    print("checking the locked offset from an aligned cycle's charge")
    # more down than up: an aligned cycle takes charge, so the divided clock settles late
    q0 = (127e-6 - 133e-6) * 237 * PS
    assert lock.locked_offset(q0, 127e-6, 133e-6) == pytest.approx(237 * PS * 6 / 127, rel=1e-12)
    assert lock.locked_offset(-q0, 133e-6, 127e-6) == pytest.approx(-237 * PS * 6 / 127, rel=1e-12)
    assert lock.locked_offset(0.0, 130e-6, 130e-6) == 0.0
    with pytest.raises(ValueError):
        lock.locked_offset(q0, 0.0, 133e-6)
    with pytest.raises(ValueError):
        lock.locked_offset(math.nan, 127e-6, 133e-6)


def test_aligned_offset_of_the_parameters():
    params = Params.from_json(CASE)
    up = Params.from_dict(dict(params.to_dict(), icp_up=127e-6, icp_down=133e-6, reset_pulse=237e-12, leak=0.0))
    q0, offset = bench.aligned_offset(up)
    assert q0 == pytest.approx(-6e-6 * 237e-12, rel=1e-9)
    assert offset == pytest.approx(237e-12 * 6 / 127, rel=1e-9)
    leaking = Params.from_dict(dict(up.to_dict(), icp_down=127e-6, leak=20e-9))
    assert bench.aligned_offset(leaking)[1] == pytest.approx(-20e-9 * 10e-9 / 127e-6, rel=1e-9)


def test_charge_offset_known_answer():
    print("checking the pump's zero-charge offset from cycle charges")
    errors = np.array([110, 90, 70, 50, 30, 10]) * PS
    charges = 130e-6 * (errors - 14 * PS)
    gain, zero = lock.charge_offset(errors, charges)
    assert gain == pytest.approx(130e-6, rel=1e-9)
    assert zero == pytest.approx(14 * PS, rel=1e-9)
    gain, zero = lock.charge_offset(errors[::-1], -charges[::-1])
    assert gain == pytest.approx(-130e-6, rel=1e-9)
    assert zero == pytest.approx(14 * PS, rel=1e-9)
    with pytest.raises(ValueError):
        lock.charge_offset(errors[:2], charges[:2])
    with pytest.raises(ValueError):
        lock.charge_offset(np.full(4, 1e-11), np.arange(4) * 1e-15)


# the step response and its fit
def test_error_response_starts_at_the_step_and_decays():
    times = np.linspace(0, 5e-6, 501)
    for damping in (0.4, 1.0, 2.0):
        response = step_response(times, damping=damping)
        assert response[0] == pytest.approx(STEP, rel=1e-9)
        assert abs(response[-1]) < 0.01 * STEP
    # near critical damping, both forms agree
    assert step_response(times, damping=1.0) == pytest.approx(step_response(times, damping=1.0 + 1e-5),
                                                                abs=1e-3 * PS)
    delayed = step_response(times, delay=50e-9)
    assert np.all(delayed[times <= 50e-9] == STEP)


def test_bandwidth_of_known_loops():
    print("checking the closed-loop bandwidth of known second-order loops")
    assert lock.closed_loop_bandwidth(1.0, math.sqrt(0.5)) == pytest.approx(2.0582, rel=1e-4)
    assert lock.closed_loop_bandwidth(1.0, 1.0) == pytest.approx(2.4823, rel=1e-4)
    assert lock.closed_loop_bandwidth(2.0, 1.0) == pytest.approx(2 * 2.4823, rel=1e-4)
    with pytest.raises(ValueError):
        lock.closed_loop_bandwidth(0.0, 0.7)


@pytest.mark.parametrize("natural_hz, damping, delay", [(1.1e6, 0.7, 0.0), (0.8e6, 0.45, 20e-9),
                                                        (1.5e6, 1.3, 10e-9)])
def test_fit_recovers_a_known_response(natural_hz, damping, delay):
    print(f"checking the step fit on wn = {natural_hz:g} Hz, zeta = {damping}, delay {delay:g} s")
    times = np.arange(CYCLES + 1) * PERIOD
    response = step_response(times, 2 * math.pi * natural_hz, damping, delay)
    natural, found, lag, rms = lock.fit_error_response(times, response, STEP)
    assert natural / (2 * math.pi) == pytest.approx(natural_hz, rel=1e-3)
    assert found == pytest.approx(damping, rel=1e-3)
    assert lag == pytest.approx(delay, abs=0.1e-9)
    assert rms < 0.01 * PS


def test_fit_tells_two_loops_apart():
    times = np.arange(CYCLES + 1) * PERIOD
    slow = lock.fit_error_response(times, step_response(times, 2 * math.pi * 0.7e6), STEP)
    fast = lock.fit_error_response(times, step_response(times, 2 * math.pi * 1.4e6), STEP)
    assert fast[0] == pytest.approx(2 * slow[0], rel=1e-3)


def test_fit_refuses_garbled_input():
    times = np.arange(CYCLES + 1) * PERIOD
    response = step_response(times)
    with pytest.raises(ValueError):
        lock.fit_error_response(times[:4], response[:4], STEP)
    with pytest.raises(ValueError):
        lock.fit_error_response(times, np.where(times > 50e-9, math.nan, response), STEP)
    with pytest.raises(ValueError):
        lock.fit_error_response(times[::-1], response, STEP)
    with pytest.raises(ValueError):
        lock.fit_error_response(times, response, 0.0)


def test_agreement_takes_the_largest_difference_in_either_order():
    print("checking agree_pct as the largest difference of the step")
    times = np.arange(CYCLES + 1) * PERIOD
    model = step_response(times)
    for at in (3, 17, CYCLES):
        run = model.copy()
        run[at] += 12 * PS
        run[at // 2] -= 5 * PS
        assert lock.agreement_pct(model, run, STEP) == pytest.approx(12.0, rel=1e-9)
        assert lock.agreement_pct(run, model, STEP) == pytest.approx(12.0, rel=1e-9)
        assert lock.agreement_pct(model, run, 2 * STEP) == pytest.approx(6.0, rel=1e-9)
    # a response of the wrong sign differs by twice its start
    assert lock.agreement_pct(model, -model, STEP) == pytest.approx(200.0, rel=1e-9)
    with pytest.raises(ValueError):
        lock.agreement_pct(model, model[:-1], STEP)
    with pytest.raises(ValueError):
        lock.agreement_pct(model, np.where(times > 0, math.inf, model), STEP)


# the model from the twins' preset
def test_model_twins_answer_the_step():
    print("checking the model's twin difference from one preset")
    params = Params.from_json(CASE)
    band, vctrl = bench.loop.lock_point(params)
    on_time, late, difference = bench.model_twins(params, band, vctrl, 10 * PS, 110 * PS, CYCLES)
    assert len(difference) == CYCLES + 1
    assert difference[0] == pytest.approx(STEP, abs=1e-15)
    assert 0.3 * STEP < difference[10] < 0.7 * STEP
    assert np.max(np.abs(difference[20:])) < 0.3 * STEP
    _, _, swapped = bench.model_twins(params, band, vctrl, 110 * PS, 10 * PS, CYCLES)
    assert swapped == pytest.approx(-difference, abs=1e-15)


# the runs' records and decks
def test_read_run_fails_on_missing_or_garbled_records(tmp_path):
    print("checking that a missing or garbled twin record fails")
    with pytest.raises(ValueError, match="no such file"):
        twins.read_run(tmp_path / "on_time.dat", 1.8)
    garbled = tmp_path / "late.dat"
    garbled.write_text("time v(xpll.refi) v(divck) v(xpll.vctrl) i(v.xpll.vicp) i(vdd)\n"
                       "0 0 0 0.8 0 -0.01\n1e-9 0 x 0.8 0 -0.01\n2e-9 1.8 1.8 0.8 0 -0.01\n")
    with pytest.raises(ValueError):
        twins.read_run(garbled, 1.8)
    short = tmp_path / "short.dat"
    short.write_text("time v(xpll.refi) v(divck)\n0 0 0\n1e-9 1.8 1.8\n2e-9 0 0\n")
    with pytest.raises(ValueError):
        twins.read_run(short, 1.8)


def clock(t, first, edge=50 * PS):
    """A 1.8 V clock of PERIOD rising at first + n PERIOD, its edges edge long."""
    phase = (t - first + PERIOD / 4) % PERIOD - PERIOD / 4
    return 1.8 * np.clip(np.minimum(phase / edge + 0.5, (PERIOD / 2 - phase) / edge + 0.5), 0.0, 1.0)


def test_read_run_known_edges(tmp_path):
    t = np.arange(0, 40e-9, 10 * PS)
    refi = clock(t, 2e-9)
    divck = clock(t, 2e-9 + 30 * PS)
    rows = np.column_stack([t, refi, divck, np.full_like(t, 0.8), np.zeros_like(t), np.full_like(t, -0.014)])
    np.savetxt(tmp_path / "run.dat", rows, header="time v(xpll.refi) v(divck) v(xpll.vctrl) i(v.xpll.vicp) i(vdd)",
               comments="")
    found = twins.read_run(tmp_path / "run.dat", 1.8)
    assert found["ref_edges"] == pytest.approx(2e-9 + np.arange(4) * PERIOD, abs=1e-13)
    assert found["div_edges"] - found["ref_edges"] == pytest.approx(np.full(4, 30 * PS), abs=1e-13)


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_FREF_MHZ", "100")
    return Corner()


def test_reference_start_leaves_room_for_the_late_run(corner):
    print("checking the twins' reference start")
    start = twins.reference_start(corner, 21.48e-9, 0.1e-9, 12 * PS)
    assert start == pytest.approx(1.343e-9, abs=1e-15)
    # the buffered edge, from the edge's middle, lands the offset before the divided edge
    assert start + twins.EDGE / 2 + 0.1e-9 + 12 * PS == pytest.approx(21.48e-9 - 2 * PERIOD, abs=1e-15)
    # too close to zero for the late run: a period later
    start = twins.reference_start(corner, 20.25e-9, 0.1e-9, 12 * PS)
    assert start == pytest.approx(10.113e-9, abs=1e-15)
    assert start - twins.LATE >= 2 * twins.EDGE


def test_ammeter_sits_between_the_pump_and_the_filter():
    print("checking the pump's ammeter in rq_pll")
    cells = "\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("rq_*.spice")))
    top, net = loopdeck.with_ammeter(loopdeck.TOP.read_text(), cells)
    assert net == "VCTRL"
    pll = loopdeck.logical_lines(loopdeck.subcircuits(top)["rq_pll"])
    pump = [line.split() for line in pll if line.split() and line.split()[-1] == "rq_cp"]
    assert len(pump) == 1 and pump[0][7] == loopdeck.PUMP_NET
    assert f"{loopdeck.AMMETER} {loopdeck.PUMP_NET} VCTRL 0" in pll
    # the filter and the rest keep VCTRL
    assert any(line.split()[:2] == ["XLPF", "VCTRL"] for line in pll if line.split())


def test_ammeter_follows_a_pump_with_another_port():
    cells = "\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("rq_*.spice")))
    cells = cells.replace(".subckt rq_cp VDD VSS UP", ".subckt rq_cp PHOK VDD VSS UP")
    top = loopdeck.TOP.read_text().replace("XCP VDD VSS UP", "XCP PHOK VDD VSS UP")
    text, net = loopdeck.with_ammeter(top, cells)
    assert net == "VCTRL"
    assert "XCP PHOK VDD VSS UP UPB DN DNB CPOUT VC1" in text
    with pytest.raises(ValueError):
        loopdeck.with_ammeter(top.replace(" rq_cp\n", " rq_cp_other\n"), cells)


def test_deck_follows_the_top_level_ports(corner, monkeypatch, tmp_path):
    print("checking the loop deck's rq_pll line against its ports")
    deck = loopdeck.deck(corner, "* body", 2, 1, "0 0 1 0", "op", codes=[8] * 8)
    line = next(line for line in deck.splitlines() if line.startswith("XPLL "))
    ports = loopdeck.subcircuit_ports(loopdeck.TOP.read_text(), "rq_pll")
    assert line.split()[1:len(ports) + 1] == ["0" if port == "VSS" else port for port in ports]
    assert ".options klu" not in deck
    assert ".options klu" in loopdeck.deck(corner, "* body", 2, 1, "0 0 1 0", "op", codes=[8] * 8, klu=True)
    top = tmp_path / "rq_pll.spice"
    top.write_text(loopdeck.TOP.read_text().replace("DIVCK AMPHI VLO", "DIVCK PHOK AMPHI VLO", 1))
    monkeypatch.setattr(loopdeck, "TOP", top)
    deck = loopdeck.deck(corner, "* body", 2, 1, "0 0 1 0", "op", codes=[8] * 8)
    assert " DIVCK PHOK AMPHI " in next(line for line in deck.splitlines() if line.startswith("XPLL "))


def test_operating_point_holds_the_filter_and_the_pump_net(corner, monkeypatch, tmp_path):
    print("checking the operating point held at the preset VCTRL")
    decks = []

    def fake_run(text, name, folder):
        decks.append(text)
        (folder / f"{name}.dat").write_text("time xpll.vctrl xpll.vc1 m.x#body\n0 0.78 0.78 1.0\n")
        return 1.0

    monkeypatch.setattr(loopdeck, "run", fake_run)
    body = "* body\nVICP CPOUT VCTRL 0"
    op = loopdeck.operating_point(corner, body, 2, 1, tmp_path, codes=[8] * 8, vctrl=0.78)
    assert op == {"xpll.vctrl": 0.78, "xpll.vc1": 0.78}
    held = next(line for line in decks[-1].splitlines() if line.startswith(".ic "))
    assert "v(xpll.vctrl)=0.78" in held and "v(xpll.vc1)=0.78" in held and "v(xpll.cpout)=0.78" in held
    assert "tran " in decks[-1] and "\nop\n" not in decks[-1]
    loopdeck.operating_point(corner, "* body", 2, 1, tmp_path, codes=[8] * 8, vctrl=0.78)
    assert "cpout" not in next(line for line in decks[-1].splitlines() if line.startswith(".ic "))
    loopdeck.operating_point(corner, "* body", 2, 1, tmp_path, codes=[8] * 8)
    assert "\nop\n" in decks[-1] and ".ic " not in decks[-1]


def test_track_round_trip_and_garbled_tracks(tmp_path):
    print("checking the twins' track file")
    on_time, late, times, _ = twin_pair()
    found = dict(zip(("times", "on_errors", "late_errors", "difference"),
                     lock.twin_difference(on_time, late, CYCLES, STEP)))
    model = 0.9 * found["difference"]
    twins.save_track(tmp_path / "track.dat", found, model)
    read = twins.read_track(tmp_path / "track.dat")
    assert read[3] == pytest.approx(found["difference"], abs=1e-18)
    assert read[4] == pytest.approx(model, abs=1e-18)
    with pytest.raises(ValueError):
        twins.read_track(tmp_path / "missing.dat")
    (tmp_path / "four.dat").write_text("0 1 2 3\n1 1 2 3\n")
    with pytest.raises(ValueError):
        twins.read_track(tmp_path / "four.dat")
    (tmp_path / "garbled.dat").write_text("0 1 2 3 4\n1 1 x 3 4\n")
    with pytest.raises(ValueError):
        twins.read_track(tmp_path / "garbled.dat")
