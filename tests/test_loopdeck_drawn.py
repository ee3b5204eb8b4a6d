"""The closed loop's netlist with a drawn cell in place of its schematic"""

import pytest

from measure import loopdeck
from measure.corner import Corner


def test_drawn_cell_replaces_its_schematic(tmp_path, monkeypatch):
    print("checking that a drawn cell's netlist stands in for its schematic")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    drawn = tmp_path / "rq_qvco_merged.spice"
    drawn.write_text("* drawn\n.subckt rq_qvco VDD VSS IP IN QP QN VCTRL B0 B1 B2 EN NB_TAIL VB_VAR VPTAT\n"
                     "Cw0 IP VSS 1e-15\n.ends rq_qvco\n")
    body = loopdeck.netlist(Corner({}), set(), {"rq_qvco": str(drawn)})
    assert body.count(".subckt rq_qvco ") == 1
    assert "Cw0 IP VSS 1e-15" in body
    # the schematic's devices are gone, the other cells stay
    assert "XMIP " not in body
    assert ".subckt rq_cp " in body


def test_drawn_cell_refuses_a_wrong_file(tmp_path, monkeypatch):
    print("checking that a file without the cell, a missing file and an unknown cell fail")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    wrong = tmp_path / "other.spice"
    wrong.write_text(".subckt rq_cp A B\n.ends\n")
    with pytest.raises(ValueError):
        loopdeck.netlist(Corner({}), set(), {"rq_qvco": str(wrong)})
    with pytest.raises(FileNotFoundError):
        loopdeck.netlist(Corner({}), set(), {"rq_qvco": str(tmp_path / "missing.spice")})
    with pytest.raises(ValueError):
        loopdeck.netlist(Corner({}), set(), {"rq_nocell": str(wrong)})
    with pytest.raises(ValueError):
        loopdeck.netlist(Corner({}), {"rq_qvco"}, {"rq_qvco": str(wrong)})
