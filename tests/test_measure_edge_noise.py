"""Edge jitter of switching stages"""

import math
import subprocess

import numpy as np
import pytest

from measure import edge_noise

KT = 1.380649e-23 * 300.0
GRID = np.logspace(4, 12, 161)


def pole(current, resistance, capacitance):
    """A white current into R parallel C: the node's voltage density."""
    return current * resistance ** 2 / (1 + (2 * math.pi * GRID * resistance * capacitance) ** 2)


def item(transition, slope=20e9):
    return edge_noise.Item(("n",), 1e-9, slope, transition)


# the node's share of its noise over the transition

@pytest.mark.parametrize("resistance, capacitance", [(10e3, 10e-15), (2e3, 40e-15)])
def test_time_constant_of_a_pole(resistance, capacitance):
    tau, variance = edge_noise.node_time_constant(GRID, pole(4 * KT / 1e4, resistance, capacitance))
    assert tau == pytest.approx(resistance * capacitance, rel=0.02)
    assert variance == pytest.approx(4 * KT / 1e4 * resistance / (4 * capacitance), rel=0.02)


@pytest.mark.parametrize("current, slope", [(1e-22, 20e9), (4e-22, 20e9), (1e-22, 40e9)])
def test_settled_node_gives_its_stationary_noise_over_the_slope(current, slope):
    print("a node 20 time constants into its transition: sqrt(S R / 4 C) / slope")
    resistance, capacitance = 5e3, 10e-15
    found = edge_noise.item_noise(item(20 * resistance * capacitance, slope), GRID,
                                  {"x.m1": (pole(current, resistance, capacitance), np.zeros(len(GRID)))})
    expected = math.sqrt(current * resistance / (4 * capacitance)) / slope
    assert math.sqrt(found.devices["x.m1"][0]) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("transition", [20e-12, 40e-12])
def test_integrating_node_gathers_its_current_over_the_transition(transition):
    print("a node whose time constant is far longer than its transition: S T / 2 C^2 over the slope squared")
    current, resistance, capacitance, slope = 2e-22, 1e9, 10e-15, 25e9
    found = edge_noise.item_noise(item(transition, slope), GRID,
                                  {"x.m1": (pole(current, resistance, capacitance), np.zeros(len(GRID)))})
    expected = current * transition / (2 * capacitance ** 2) / slope ** 2
    assert found.devices["x.m1"][0] == pytest.approx(expected, rel=0.03)


def test_slow_noise_is_the_offset_over_the_slope():
    print("flicker into a settled node: its DC voltage over the slope, squared")
    resistance, capacitance, slope = 5e3, 10e-15, 20e9
    slow = 1e-20 * 1e4 / GRID
    found = edge_noise.item_noise(item(20 * resistance * capacitance, slope), GRID,
                                  {"x.m1": (pole(1e-22, resistance, capacitance), pole(1, resistance, capacitance) * slow)})
    at = np.argmin(np.abs(GRID - 1e6))
    assert found.devices["x.m1"][1][at] == pytest.approx(slow[at] * resistance ** 2 / slope ** 2, rel=1e-3)


def test_only_the_stage_s_own_devices_count():
    white = pole(1e-22, 5e3, 10e-15)
    devices = {"x.m1": (white, np.zeros(len(GRID))), "y.m2": (3 * white, np.zeros(len(GRID)))}
    found = edge_noise.item_noise(item(1e-9), GRID, devices, local={"x.m1"})
    assert set(found.devices) == {"x.m1"}
    # tau comes from every device's noise at the node
    assert found.tau == pytest.approx(5e3 * 10e-15, rel=0.02)


def test_zero_noise_fails():
    with pytest.raises(ValueError):
        edge_noise.node_time_constant(GRID, np.zeros(len(GRID)))


# every device counted once

@pytest.mark.parametrize("first, second", [(4e-28, 1e-28), (1e-28, 4e-28)])
def test_a_device_counts_once_where_it_moves_the_edge_most(first, second):
    one = edge_noise.Item(("a",), 1e-9, 1e10, 1e-11, group="div2", devices={"x.m1": (first, 1.0), "x.m2": (1e-28, 2.0)})
    two = edge_noise.Item(("b",), 2e-9, 1e10, 1e-11, group="tspc1", devices={"x.m1": (second, 3.0)})
    totals = edge_noise.assign([one, two], lambda name: name.startswith("x."))
    if first > second:
        assert totals["div2"] == pytest.approx((first + 1e-28, 3.0))
        assert "tspc1" not in totals
    else:
        assert totals["div2"] == pytest.approx((1e-28, 2.0))
        assert totals["tspc1"] == pytest.approx((second, 3.0))


def test_loads_do_not_count():
    one = edge_noise.Item(("a",), 1e-9, 1e10, 1e-11, group="pfd", devices={"x.m1": (1e-28, 0.0), "load.m1": (9e-28, 0.0)})
    assert edge_noise.assign([one], lambda name: name.startswith("x.")) == {"pfd": (1e-28, 0.0)}


# the .noise table

def table(path, devices, whole_scale=1.0):
    frequencies = np.logspace(4, 8, 5)
    columns = {"frequency": frequencies, "inoise_spectrum": np.ones(5)}
    whole = np.zeros(5)
    for name, (white, flicker) in devices.items():
        separator = "_" if name.startswith("onoise_r") else "."
        columns[name] = np.full(5, white) + flicker
        columns[name + separator + ("thermal" if separator == "_" else "id")] = np.full(5, white)
        columns[name + separator + "1overf"] = flicker
        whole = whole + columns[name]
    columns["onoise_spectrum"] = whole * whole_scale
    names = list(columns)
    lines = [" ".join(names)] + [" ".join(f"{columns[name][k]:.9e}" for name in names) for k in range(5)]
    path.write_text("\n".join(lines) + "\n")
    return frequencies


def test_device_noise_by_device(tmp_path):
    slow = 1e-18 / np.logspace(4, 8, 5)
    devices = {"onoise.m.xd2.xm1.msky130_fd_pr__nfet_01v8": (2e-20, slow),
               "onoise_r.xd2.xrl1.rbody": (1e-20, np.zeros(5)), "onoise_r.xd2.xrl1.rhead": (5e-21, np.zeros(5))}
    frequencies = table(tmp_path / "t.txt", devices)
    found_frequency, found = edge_noise.device_noise(edge_noise.read_table(tmp_path / "t.txt"))
    assert found_frequency == pytest.approx(frequencies)
    assert sorted(found) == ["xd2.xm1", "xd2.xrl1"]
    assert found["xd2.xm1"][0] == pytest.approx(np.full(5, 2e-20))
    assert found["xd2.xm1"][1] == pytest.approx(slow)
    # a kit resistor's body and heads are one device
    assert found["xd2.xrl1"][0] == pytest.approx(np.full(5, 1.5e-20))


def test_device_noise_garbled_fails(tmp_path):
    devices = {"onoise.m.x.m1.msky130_fd_pr__nfet_01v8": (2e-20, np.zeros(5))}
    table(tmp_path / "bad.txt", devices, whole_scale=2.0)
    with pytest.raises(ValueError):
        edge_noise.device_noise(edge_noise.read_table(tmp_path / "bad.txt"))
    (tmp_path / "short.txt").write_text("frequency onoise_spectrum\n1e4 1e-20\n")
    with pytest.raises(ValueError):
        edge_noise.read_table(tmp_path / "short.txt")
    (tmp_path / "text.txt").write_text("frequency onoise_spectrum\n1e4 x\n1e5 1e-20\n1e6 1e-20\n")
    with pytest.raises(ValueError):
        edge_noise.read_table(tmp_path / "text.txt")


# the edge through a chain

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
LINES = [
    # clock buffer from the input ck
    f"XPC clk ck vdd vdd {PFET} w=1 l=0.15", f"XNC clk ck vss vss {NFET} w=1 l=0.15",
    # a clocked stage: data gate a in series with the clock, its pull-up on a static net y
    f"XPO out y vdd vdd {PFET} w=1 l=0.15", f"XNA out a z vss {NFET} w=1 l=0.15", f"XNK z clk vss vss {NFET} w=1 l=0.15",
    # a's driver from the held input d, y's from the held input e
    f"XPA a d vdd vdd {PFET} w=1 l=0.15", f"XNAA a d vss vss {NFET} w=1 l=0.15",
    f"XPY y e vdd vdd {PFET} w=1 l=0.15", f"XNY y e vss vss {NFET} w=1 l=0.15",
    "CW1 out vss 2f",
]


def ramp(t, at, width, rising):
    share = np.clip((t - at) / width + 0.5, 0, 1)
    return 1.8 * (share if rising else 1 - share)


def waves_of(times):
    t = np.linspace(0, 3e-9, 30001)
    return {net: (t, ramp(t, at, 40e-12, rising)) for net, (at, rising) in times.items()}


def test_trace_takes_the_clock_and_not_settled_data():
    print("out falls when clk rises; a crossed 150 ps before it and only passes through the stack")
    chain = edge_noise.Chain(LINES, "", ["x"], ["clk", "out", "a", "y", "z"])
    waves = waves_of({"ck": (1.00e-9, False), "clk": (1.05e-9, True), "a": (0.90e-9, True), "z": (1.08e-9, False),
                      "out": (1.10e-9, False), "y": (0.2e-9, True), "d": (0.85e-9, False), "e": (0.15e-9, False),
                      "vdd": (-1.0, True), "vss": (-1.0, False)})
    found = edge_noise.trace(waves, chain, "out", 1.10e-9, 250e-12, 1.5e-9)
    assert [entry.nets for entry in found] == [("clk",), ("out",)]
    assert found[1].slope == pytest.approx(1.8 / 40e-12, rel=0.01)
    # 10 % to 50 % of a 40 ps ramp
    assert found[1].transition == pytest.approx(16e-12, rel=0.02)


def test_trace_follows_the_data_when_it_comes_last():
    chain = edge_noise.Chain(LINES, "", ["x"], ["clk", "out", "a", "y", "z"])
    waves = waves_of({"ck": (0.80e-9, False), "clk": (0.85e-9, True), "a": (1.05e-9, True), "z": (1.08e-9, False),
                      "out": (1.10e-9, False), "y": (0.2e-9, True), "d": (1.0e-9, False), "e": (0.15e-9, False),
                      "vdd": (-1.0, True), "vss": (-1.0, False)})
    found = edge_noise.trace(waves, chain, "out", 1.10e-9, 250e-12, 1.5e-9)
    assert [entry.nets for entry in found] == [("a",), ("out",)]


PAIR = [
    f"XM1 dp gp s vss {NFET} w=2 l=0.15", f"XM2 dn gn s vss {NFET} w=2 l=0.15", f"XT s bias vss vss {NFET} w=4 l=0.5",
    "XRP vdd dp vss sky130_fd_pr__res_high_po w=1 l=6", "XRN vdd dn vss sky130_fd_pr__res_high_po w=1 l=6",
    f"XI out dp vss vss {NFET} w=1 l=0.15", f"XJ other dn vss vss {NFET} w=1 l=0.15",
]


def test_pairs_and_local_devices():
    chain = edge_noise.Chain(PAIR, "", ["x"], ["dp", "dn", "s", "out", "other"])
    assert chain.partner("dp") == "dn" and chain.partner("dn") == "dp"
    assert chain.partner("out") is None and chain.partner("s") is None
    # the pair's own stage: both sides, the tail through the shared source, the loads
    assert chain.local(("dn", "dp"), {"dn", "dp", "out"}) == {"xm1", "xm2", "xt", "xrp", "xrn"}
    assert chain.local(("out",), {"dn", "dp", "out"}) == {"xi"}


def test_frozen_deck_holds_every_net(tmp_path):
    chain = edge_noise.Chain(PAIR, "", ["x"], ["dp", "dn", "s", "out", "other"])
    values = {net: 0.5 + 0.1 * number for number, net in enumerate(chain.nets)}
    pair = edge_noise.Item(("dn", "dp"), 1e-9, 1e10, 2e-11)
    deck = edge_noise.frozen_deck("frozen", "* models", chain, values, pair, "f.txt")
    lines = deck.splitlines()
    for number, net in enumerate(chain.nets):
        if net in chain.free:
            assert f"LH{number} {net} NH{number} 1e+09" in lines
        else:
            assert f"VH{number} {net} 0 dc {values[net]:.9g}" in lines
    assert "noise v(dn,dp) VNIN dec 4 10000 1e+12 1" in deck and "wrdata f.txt all" in deck
    with pytest.raises(ValueError):
        edge_noise.snapshot({"dp": (np.arange(3.0), np.zeros(3))}, chain, 1.0)


def test_chain_refuses_a_net_it_does_not_hold():
    with pytest.raises(ValueError):
        edge_noise.Chain(PAIR, "", ["x"], ["nowhere"])


@pytest.mark.parametrize("capacitance", [10e-15, 40e-15])
def test_frozen_rc_node_gives_kt_over_c(tmp_path, capacitance):
    print("ngspice: a 10 kOhm resistor on a held net into C, frozen at 0.9 V: kT/C over the slope")
    chain = edge_noise.Chain(["R1 n vdd 10k", f"C1 n 0 {capacitance:g}"], "", ["x"], ["n"])
    crossing = edge_noise.Item(("n",), 1e-9, 10e9, 2e-9)
    deck = edge_noise.frozen_deck("rc frozen", "* no models", chain, {"n": 0.9, "vdd": 1.8}, crossing, "rc.txt")
    (tmp_path / "rc.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0
    frequency, devices = edge_noise.device_noise(edge_noise.read_table(tmp_path / "rc.txt"))
    edge_noise.item_noise(crossing, frequency, devices)
    assert crossing.tau == pytest.approx(10e3 * capacitance, rel=0.03)
    assert crossing.white_v2 == pytest.approx(KT / capacitance, rel=0.03)
    jitter = math.sqrt(sum(value[0] for value in crossing.devices.values()))
    assert jitter == pytest.approx(math.sqrt(KT / capacitance) / 10e9, rel=0.03)
