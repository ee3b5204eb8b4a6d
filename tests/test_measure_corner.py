"""Corner settings from signoff's environment"""

import pytest

from measure.corner import Corner


def test_hand_run_takes_typical_settings():
    corner = Corner({})
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("tt", "tt", 1.8, 27.0)
    assert corner.fref == pytest.approx(100e6)
    assert corner.target == pytest.approx(3.2e9)
    assert corner.tvco == pytest.approx(1 / 3.2e9)
    assert corner.tref == pytest.approx(10e-9)
    assert corner.window == pytest.approx((0.5, 1.35))


def test_environment_sets_the_corner():
    corner = Corner({"SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.71",
                     "SIGNOFF_TEMP": "125", "SIGNOFF_FREF_MHZ": "102"})
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("ss", "ss", 1.71, 125.0)
    assert corner.target == pytest.approx(32 * 102e6)
    assert corner.window == pytest.approx((0.5, 1.26))


def test_a_setting_that_is_not_a_number_fails():
    with pytest.raises(RuntimeError):
        Corner({"SIGNOFF_VDD": "x"})


def test_signoff_needs_every_setting(tmp_path):
    with pytest.raises(RuntimeError):
        Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                "SIGNOFF_FREF_MHZ": "100"}, signoff=True)


def test_netlist_source_names_the_extracted_cells():
    print("the cells that signoff's netlist marks as extracted, and none")
    from measure.corner import netlist_source
    drawn = ("* The cells of bench model\n* rq_qvco, extracted by the project\n* rq_qvco\n"
             ".subckt rq_qvco VDD VSS\n.ends\n* rq_amp, extracted by the project\n.subckt rq_amp A\n.ends\n")
    header = '.temp 27\n.include "/work/build/extracted/kit_cells.spice"\n'
    assert netlist_source(drawn, header) == ("rq_amp, rq_qvco extracted, every other cell schematic, "
                                             "the kit's standard cells as laid out")
    assert netlist_source(".subckt rq_bias VDD VSS\n.ends\n") == ("every cell schematic, "
                                                                   "the kit's standard cells from its plain SPICE")
    with pytest.raises(RuntimeError):
        netlist_source("")
