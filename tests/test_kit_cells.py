"""Tests of the kit's cells as laid out: which are extracted, their checks, and their use"""

import pathlib
import re
import sys

import pytest

import cells

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import kit_cells  # noqa: E402

INVERTER = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Cw0 A VGND 4.768e-17
.ends sky130_fd_sc_hd__inv_1"""
PLAIN = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends"""


def test_every_kit_cell_in_use_is_extracted():
    print("each standard cell named in spice/ and benches/ is in the extracted list")
    used = set()
    for path in list((ROOT / "spice").glob("*.spice")) + list((ROOT / "benches").rglob("*.sp")) + \
            list((ROOT / "benches").rglob("*.py")):
        used |= set(re.findall(r"\bsky130_fd_sc_hd__([a-z0-9]+_[0-9]+)\b", path.read_text()))
    assert used, "no kit cell found: the scan is broken"
    assert used <= set(kit_cells.CELLS), sorted(used - set(kit_cells.CELLS))


def test_an_extraction_is_checked_against_the_kit():
    print("kept ports, junction areas and wiring capacitance pass; each missing one fails")
    kit_cells.check("inv_1", INVERTER, PLAIN)
    with pytest.raises(ValueError):
        kit_cells.check("inv_1", INVERTER.replace("A VGND VNB VPB VPWR Y", "VGND A VNB VPB VPWR Y", 1), PLAIN)
    with pytest.raises(ValueError):
        kit_cells.check("inv_1", INVERTER.replace(" ad=0.26 pd=2.52 as=0.26", ""), PLAIN)
    with pytest.raises(ValueError):
        kit_cells.check("inv_1", INVERTER.replace("Cw0 A VGND 4.768e-17\n", ""), PLAIN)
    with pytest.raises(ValueError):
        kit_cells.subcircuit(INVERTER, "sky130_fd_sc_hd__inv_2")


def test_a_netlist_reads_as_laid_out(tmp_path, monkeypatch):
    print("every plain definition of a kit cell gives way to the laid-out one; other cells stay")
    library = tmp_path / "kit_cells.spice"
    library.write_text("* the library\n" + INVERTER + "\n")
    monkeypatch.setattr(cells, "KIT_CELLS", library)
    netlist = f"* top\n{PLAIN}\n.subckt rq_x A Y\nX1 A 0 0 V V Y sky130_fd_sc_hd__inv_1\n.ends\n{PLAIN}\n"
    text = cells.laid_out(netlist)
    assert text.count(".subckt sky130_fd_sc_hd__inv_1") == 2
    assert "w=650000u" not in text and text.count("ad=0.169") == 2
    assert ".subckt rq_x A Y" in text and "X1 A 0 0 V V Y sky130_fd_sc_hd__inv_1" in text
    assert ".subckt sky130_fd_sc_hd__inv_1" in cells.kit_cells_for("X2 a 0 0 v v y sky130_fd_sc_hd__inv_1")
    with pytest.raises(SystemExit):
        cells.laid_out(netlist.replace("inv_1", "inv_2"))
    with pytest.raises(ValueError):
        cells.laid_out(".subckt sky130_fd_sc_hd__inv_1 A Y\nX0 Y A 0 0 n w=1 l=1\n")


def test_a_missing_library_fails(tmp_path, monkeypatch):
    print("without make cells, a bench cannot take the kit's cells")
    monkeypatch.setattr(cells, "KIT_CELLS", tmp_path / "absent.spice")
    with pytest.raises(SystemExit):
        cells.kit_cells_for("X1 a 0 0 v v y sky130_fd_sc_hd__inv_1")
    with pytest.raises(SystemExit):
        cells.laid_out(PLAIN)
