"""Merging the extraction's fingers, and the RF nets' capacitance summary"""

import collections
import pathlib
import sys

import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers as mf  # noqa: E402
import parasitics as pa  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"
CASE_SCHEMATIC = ROOT / "tests" / "cases" / "merge_fingers_schematic.spice"
EXTRACTED = ROOT / "build" / "extracted" / "rq_qvco.spice"
MERGED = ROOT / "build" / "extracted" / "rq_qvco_merged.spice"
SCHEMATIC = ROOT / "build" / "layout" / "rq_qvco_nowires.spice"


def devices(path):
    """X lines by name: (nets, model, parameters)."""
    out = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if line.startswith("X"):
            name, nets, model, params = mf.split_instance(line, 0)
            out[name] = (nets, model, params)
    return out


@pytest.fixture()
def merged_case(tmp_path):
    out = tmp_path / "merged.spice"
    assert mf.main(["merge_fingers.py", str(CASE), str(out)]) == 0
    return out


def test_values_with_suffixes():
    assert mf.parse_value("1.9044k") == pytest.approx(1904.4)
    assert mf.parse_value("3.5f") == pytest.approx(3.5e-15)
    assert mf.parse_value("2meg") == pytest.approx(2e6)
    assert mf.parse_value("405.70999") == pytest.approx(405.70999)
    with pytest.raises(ValueError):
        mf.parse_value("1x")


def test_fingers_merge_with_the_swapped_one_turned_back(merged_case):
    devs = devices(merged_case)
    nets, model, p = devs["X0"]
    # X0 and X2 run A to s, X1 s to A: the group keeps A as its drain
    assert nets == ["A", "G", "s", "VSS"] and model == "sky130_fd_pr__nfet_01v8"
    assert p["m"] == 3 and p["mult"] == 3
    # X1's ad (2, on s) and pd (10) count on the source side, its as (0.25, on A) on the drain
    assert p["ad"] * 3 == pytest.approx(0.5 + 0.25 + 0.5)
    assert p["pd"] * 3 == pytest.approx(3 + 2.5 + 3)
    assert p["as"] * 3 == pytest.approx(1 + 2 + 1)
    assert p["ps"] * 3 == pytest.approx(6 + 10 + 6)
    assert (p["w"], p["l"]) == (2, 0.15)
    assert "X1" not in devs and "X2" not in devs


def test_another_width_stays_apart(merged_case):
    nets, _, p = devices(merged_case)["X3"]
    assert nets == ["A", "G", "s", "VSS"] and p["w"] == 3 and "m" not in p


def test_fingers_with_drain_on_source_merge(merged_case):
    devs = devices(merged_case)
    nets, _, p = devs["X4"]
    assert nets == ["VDD", "B", "VDD", "VDD"] and p["m"] == 2 and p["mult"] == 2
    assert p["ad"] * 2 == pytest.approx(1500) and p["as"] == 0
    assert "X5" not in devs


def test_mim_units_merge_only_top_to_top(merged_case):
    devs = devices(merged_case)
    assert devs["X6"][0] == ["A", "B"] and devs["X6"][2]["m"] == 2 and devs["X6"][2]["mult"] == 2
    assert "X8" not in devs
    assert devs["X9"][0] == ["B", "A"] and "m" not in devs["X9"][2]


def test_resistors_and_capacitances_kept_as_written(merged_case):
    before = CASE.read_text().splitlines()
    after = merged_case.read_text().splitlines()
    kept = [l for l in before if l.startswith(("C", "X7 ", ".subckt", ".ends"))]
    assert [l for l in after if l.startswith(("C", "X7 ", ".subckt", ".ends"))] == kept
    assert len([l for l in after if l.startswith("X")]) == 6


def test_tie_takes_the_drain_that_sorts_first():
    a = dict(nets=["b", "g", "a", "VSS"])
    b = dict(nets=["a", "g", "b", "VSS"])
    assert mf.orientation([a, b]) == ("a", "b")
    assert mf.orientation([b, a]) == ("a", "b")
    assert mf.orientation([a, a, b]) == ("b", "a")


def test_schematic_sets_drain_and_source(tmp_path):
    print("checking that a merged device keeps the schematic's drain and source")
    out = tmp_path / "merged.spice"
    assert mf.main(["merge_fingers.py", str(CASE), str(out), str(CASE_SCHEMATIC)]) == 0
    devs = devices(out)
    nets, _, p = devs["X0"]
    # the schematic drains XM1 on S, so X0 and X2 (drawn A to s) are the swapped ones
    assert nets == ["s", "G", "A", "VSS"] and p["m"] == 3
    assert p["ad"] * 3 == pytest.approx(1 + 2 + 1)
    assert p["pd"] * 3 == pytest.approx(6 + 10 + 6)
    assert p["as"] * 3 == pytest.approx(0.5 + 0.25 + 0.5)
    assert p["ps"] * 3 == pytest.approx(3 + 2.5 + 3)
    # XM2 drains on A, as X3 is drawn
    assert devs["X3"][0] == ["A", "G", "s", "VSS"]


def test_schematic_drawn_both_ways_fails(tmp_path, capsys):
    print("checking that a schematic with one device pair drawn both ways round fails")
    bad = tmp_path / "schematic.spice"
    bad.write_text(".subckt pair A G S\nXM1 S G A VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
                   "XM2 A G S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15\n.ends\n")
    assert mf.main(["merge_fingers.py", str(CASE), str(tmp_path / "o"), str(bad)]) == 1
    assert mf.main(["merge_fingers.py", str(CASE), str(tmp_path / "o"), str(tmp_path / "none")]) == 1


@pytest.mark.parametrize("bad", [
    "X3 A G s VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2",
    "X3 A G s sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.15",
    "X3 A G s VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.1q5",
    "X3 A B nokit_cap l=5 w=5",
    "Cw9 A 1e-15",
    "R0 A B 1k",
    "+ l=0.15",
])
def test_a_garbled_line_fails_quoting_it(tmp_path, capsys, bad):
    lines = CASE.read_text().splitlines()
    lines[5] = bad
    src = tmp_path / "bad.spice"
    src.write_text("\n".join(lines) + "\n")
    assert mf.main(["merge_fingers.py", str(src), str(tmp_path / "out.spice")]) == 1
    assert bad in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_a_missing_input_fails(tmp_path, capsys):
    assert mf.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "o")]) == 1
    assert "cannot read" in capsys.readouterr().err


def real_build():
    missing = [str(p.relative_to(ROOT)) for p in (EXTRACTED, MERGED, SCHEMATIC) if not p.exists()]
    if missing:
        pytest.fail(f"run `make layout` first: missing {', '.join(missing)}")
    return devices(EXTRACTED), devices(MERGED)


def test_real_merge_keeps_every_capacitance():
    real_build()
    before = [l.split() for l in EXTRACTED.read_text().splitlines() if l.startswith("C")]
    after = [l.split() for l in MERGED.read_text().splitlines() if l.startswith("C")]
    assert len(before) > 100
    assert sorted(after) == sorted(before)


def test_real_merge_counts_every_finger_once():
    fingers, merged = real_build()
    mos = collections.Counter()
    mim = collections.Counter()
    for nets, model, p in fingers.values():
        if mf.is_mos(model):
            d, g, s, b = nets
            mos[(model, p["w"], p["l"], g, b, frozenset((d, s)))] += 1
        elif model == mf.MIM_MODEL:
            mim[(p["w"], p["l"], *nets)] += 1
    for nets, model, p in merged.values():
        m = p.get("m", 1)
        assert p.get("mult", 1) == m
        if mf.is_mos(model):
            d, g, s, b = nets
            assert mos.pop((model, p["w"], p["l"], g, b, frozenset((d, s)))) == m
        elif model == mf.MIM_MODEL:
            assert mim.pop((p["w"], p["l"], *nets)) == m
    assert not mos and not mim


def test_real_merge_keeps_each_nets_junctions():
    fingers, merged = real_build()

    def per_net(devs):
        area = collections.Counter()
        for nets, model, p in devs.values():
            if mf.is_mos(model):
                m = p.get("m", 1)
                area[nets[0], "a"] += m * p["ad"]
                area[nets[2], "a"] += m * p["as"]
                area[nets[0], "p"] += m * p["pd"]
                area[nets[2], "p"] += m * p["ps"]
        return area

    before, after = per_net(fingers), per_net(merged)
    assert set(before) == set(after)
    for key in before:
        assert after[key] == pytest.approx(before[key], rel=1e-6), key


def test_real_merge_gives_the_schematics_device_count():
    fingers, merged = real_build()
    schematic = [l for l in SCHEMATIC.read_text().splitlines() if l.startswith("X")]
    assert len(fingers) > 2 * len(merged)
    assert len(merged) == len(schematic)


def test_real_merge_keeps_the_schematics_orientation():
    print("checking that core devices drain on the tanks and tails on the sources")
    _, merged = real_build()
    tails = 0
    for nets, model, _ in merged.values():
        if not mf.is_mos(model):
            continue
        d, g, s, b = (net.upper() for net in nets)
        if g in ("GIP", "GIN", "GQP", "GQN"):
            assert d in ("IP", "IN", "QP", "QN") and s.startswith("S"), nets
        if g == "NTF" and s == "VSS":
            tails += 1
            assert d in ("SIP", "SIN", "SQP", "SQN") or re.fullmatch(r"T[IQ][PN][AB]\d", d), nets
    # four sides, each with its fixed group and seven switched ones
    assert tails == 32


def test_summary_sums_every_line_touching_a_net():
    caps = pa.net_caps(CASE)
    assert caps["A"] == pytest.approx(1.5e-15 + 2.25e-15)
    assert caps["B"] == pytest.approx(1.5e-15 + 3.5e-15)
    assert caps["S"] == pytest.approx(0.4e-15)
    assert caps["VSS"] == pytest.approx(2.25e-15 + 0.4e-15 + 3.5e-15)


def all_nets(value):
    return {n: value * 1e-15 for row in pa.ROWS for n in row}


def test_summary_differences_take_their_sign_in_both_orders():
    caps = all_nets(100)
    caps.update(IP=400e-15, QP=405e-15, IN=410e-15, QN=395e-15)
    row = pa.table(caps)[0]
    assert row[0] == "IP" and row[4] == "IN"
    assert row[3] == pytest.approx(5) and row[7] == pytest.approx(-15)
    assert row[8] == pytest.approx(10) and row[9] == pytest.approx(-10)
    caps.update(IP=405e-15, QP=400e-15, IN=395e-15, QN=410e-15)
    row = pa.table(caps)[0]
    assert row[3] == pytest.approx(-5) and row[7] == pytest.approx(15)
    assert row[8] == pytest.approx(-10) and row[9] == pytest.approx(10)


def test_summary_fails_on_a_missing_net():
    caps = all_nets(100)
    del caps["VQN3"]
    with pytest.raises(mf.NetlistError, match="VQN3"):
        pa.table(caps)


def test_summary_report_from_files(tmp_path, capsys):
    lines = [".subckt core"] + [f"Cw{i} {n if n.isupper() and len(n) == 2 else n.lower()} VSS 1f"
                                for i, n in enumerate(n for row in pa.ROWS for n in row)]
    lines += ["Cx0 gip gin 2.5f", "X0 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5", ".ends"]
    src = tmp_path / "ext.spice"
    src.write_text("\n".join(lines) + "\n")
    assert pa.main(["parasitics.py", str(src), str(CASE)]) == 0
    out = capsys.readouterr().out
    gip = next(l for l in out.splitlines() if l.split()[1] == "GIP").split()
    assert gip[2:5] == ["3.5", "1.0", "-2.5"] and gip[6] == "3.5" and gip[9] == "+0.0"
    assert "devices: 10 merged, 1 as Magic extracts them" in out


def test_summary_fails_on_garbled_or_missing_files(tmp_path, capsys):
    src = tmp_path / "ext.spice"
    src.write_text("Cw0 ip VSS\n")
    assert pa.main(["parasitics.py", str(src), str(CASE)]) == 1
    assert "Cw0 ip VSS" in capsys.readouterr().err
    assert pa.main(["parasitics.py", str(tmp_path / "none"), str(CASE)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_wire_loads_from_known_capacitances(tmp_path):
    print("checking the wire loads written from an extraction's couplings")
    nets = pa.schematic_nets(CASE_SCHEMATIC)
    assert nets == ["VDD", "VSS", "A", "B", "G", "S"]
    pairs = {("A", "B"): 6e-15, ("A", "S"): 1e-15, ("A", "VSS"): 2e-15, ("B", "G"): 3e-15,
             ("G", "VDD"): 0.5e-15, ("S", "VSS"): 0.4e-15}
    loads = pa.wire_loads(pairs, nets, quiet={"VDD", "VSS", "G"})
    # A to B stays a coupling; A to S is under 5 fF and loads both; G is quiet and takes its total
    assert loads == pytest.approx({("A", "B"): 6e-15, ("A", "VSS"): 3e-15, ("S", "VSS"): 1.4e-15,
                                   ("B", "VSS"): 3e-15, ("G", "VSS"): 0.5e-15})
    lines = pa.wire_load_lines(loads, nets)
    assert lines == ["CW1 A VSS 3.0f", "CW2 B VSS 3.0f", "CW3 G VSS 0.5f", "CW4 S VSS 1.4f", "CW5 A B 6.0f"]
    # the same couplings read in the other order give the same loads
    assert pa.wire_loads(dict(reversed(list(pairs.items()))), nets, quiet={"VDD", "VSS", "G"}) == pytest.approx(loads)


def test_wire_loads_fail_on_a_net_without_capacitance(tmp_path):
    print("checking that a net with nothing extracted, an unknown net and a missing file fail")
    nets = pa.schematic_nets(CASE_SCHEMATIC)
    with pytest.raises(pa.NetlistError):
        pa.wire_loads({("A", "B"): 6e-15}, nets)
    with pytest.raises(pa.NetlistError):
        pa.wire_load_lines({("A", "Z"): 1e-15}, nets)
    with pytest.raises(pa.NetlistError):
        pa.pair_caps(tmp_path / "none.spice")
    with pytest.raises(pa.NetlistError):
        pa.schematic_nets(tmp_path / "none.spice")


def test_pair_caps_adds_lines_on_one_pair_in_either_order(tmp_path):
    print("checking that two C lines on one pair add up whichever way round")
    path = tmp_path / "x.spice"
    path.write_text(".subckt x A b\nC0 A b 1f\nC1 b A 2e-15\n.ends\n")
    assert pa.pair_caps(path) == pytest.approx({("A", "B"): 3e-15})
    path.write_text(".subckt x A b\nC0 A b one\n.ends\n")
    with pytest.raises(pa.NetlistError):
        pa.pair_caps(path)
