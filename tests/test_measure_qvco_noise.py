"""QVCO noise method tests"""

import math
import re

import numpy as np
import pytest

from measure import qvco_noise

F = 3.2e9
BENCH = """\
VDD VDD 0 1.8
VCTL CTL 0 0.95
XRC CTL VCTRL VSS sky130_fd_pr__res_high_po w=2 l=1.5
XVCO VDD VSS IP IN QP QN VCTRL B0 B1 B2 EN NB_TAIL VB_VAR VPTAT rq_qvco
XLI IP IN VDD rq_coil
"""


def fake_run(frequency):
    """A run that writes the tanks of an oscillator at the frequency instead of simulating."""
    def run(folder, name, deck):
        match = re.search(r"wrdata (\S+) (.*)", deck)
        path, probes = match.group(1), match.group(2).split()
        stop = float(re.search(r"tran \S+ (\S+)", deck).group(1))
        t = np.arange(0, stop, 2e-12)
        columns = [t]
        for probe in probes:
            net = probe[2:-1]
            phase = {"ip": 0.0, "in": math.pi, "qp": -math.pi / 2, "qn": math.pi / 2}.get(net)
            columns.append(1.8 + 0.5 * np.sin(2 * math.pi * frequency * t + phase) if phase is not None
                           else np.full_like(t, 0.9))
        np.savetxt(path, np.column_stack(columns))
        return ""
    return run


def oscillator(tmp_path, run):
    return qvco_noise.Oscillator(tmp_path, "* preamble\n", BENCH, lambda suffix: "", run, 1e-13, print,
                                 qvco_noise.SHARED | {"CTL"})


@pytest.mark.parametrize("frequency", [F, 0.9 * F])
def test_free_run_known_frequency(tmp_path, frequency):
    found = qvco_noise.free_run(oscillator(tmp_path, fake_run(frequency)), 8e-9)
    assert found == pytest.approx(frequency, rel=1e-4)


def test_free_run_dead_or_missing_fails(tmp_path):
    with pytest.raises((RuntimeError, ValueError)):
        qvco_noise.free_run(oscillator(tmp_path, fake_run(1e6)), 8e-9)
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(ValueError):
        qvco_noise.free_run(oscillator(empty, lambda folder, name, deck: ""), 8e-9)


def test_ports_from_the_bench():
    found = oscillator(".", None).ports()
    assert found == ["vdd", "vss", "ip", "in", "qp", "qn", "vctrl", "b0", "b1", "b2", "en", "nb_tail",
                     "vb_var", "vptat"]
    with pytest.raises(RuntimeError):
        qvco_noise.Oscillator(".", "", "R1 A B 1k\n", None, None, 0, print).ports()


def test_reference_copy_keeps_the_shared_nets():
    lines = qvco_noise.reference_copy(BENCH, "_r", qvco_noise.SHARED | {"CTL"}).split("\n")
    assert lines[0] == "XRC_r CTL VCTRL_r VSS sky130_fd_pr__res_high_po w=2 l=1.5"
    assert lines[1].startswith("XVCO_r VDD VSS IP_r IN_r")
    # without CTL shared the copy's control voltage would hang from a net of its own
    unshared = qvco_noise.reference_copy(BENCH, "_r").split("\n")
    assert unshared[0].startswith("XRC_r CTL_r")


@pytest.mark.parametrize("frequency", [F, F / 2])
def test_start_kicks(frequency):
    text = qvco_noise.start_kicks(frequency, 2.5e-12, "_r")
    sources = [line.split() for line in text.strip().split("\n")]
    assert [source[0] for source in sources] == ["ISIP_r", "ISIN_r", "ISQP_r", "ISQN_r"]
    # current into IP out of IN: 0.15 V on 2.5 pF a side over the pulse
    times = {}
    for name, plus, minus, *shape in sources:
        values = [float(word.strip("PWL()")) for word in " ".join(shape).split()]
        peak = values[5]
        assert peak * qvco_noise.PULSE_S == pytest.approx(0.15 * 2.5e-12)
        times[name] = values[2]
        # current into a P node, out of an N node
        node = minus if name[3] == "P" else plus
        assert node == name[2:4] + "_r"
    assert times["ISQP_r"] - times["ISIP_r"] == pytest.approx(0.25 / frequency)


def test_roles_count_every_varactor_gate_whatever_its_threshold():
    # the core's four transistors, a standard and a low-threshold slice on VCTRL
    devices = [(f"xvco.xm{tank}", "sky130_fd_pr__nfet_01v8", [tank, f"g{tank}", "tail", "vss"], "w=10 l=0.15")
               for tank in ("ip", "in", "qp", "qn")]
    devices += [("xvco.xv1", "sky130_fd_pr__nfet_01v8", ["vctrl", "vip1", "vctrl", "vss"], "w=5 l=0.5"),
                ("xvco.xv3", "sky130_fd_pr__nfet_01v8_lvt", ["vctrl", "vip3", "vctrl", "vss"], "w=5 l=0.5")]
    roles = qvco_noise.Roles(devices)
    assert roles.varactor_gates == {"vip1", "vip3"}
    assert roles.gate["ip"] == "gip" and roles.source["qn"] == "tail"
