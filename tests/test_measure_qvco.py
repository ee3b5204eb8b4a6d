"""QVCO bench measurement tests"""

import math

import numpy as np
import pytest

import qvco_modes as modes
import qvco_pn as pn
from measure import qvco_bench, qvco_noise

F = 3.15e9
QMAX = 1.5e-12


# mode bench

def write_tanks(path, lag_deg, amplitude=1.0, stop=modes.STOP_S, step=2e-12):
    t = np.arange(0, stop + step / 2, step)
    wave_i = amplitude * np.sin(2 * math.pi * F * t)
    wave_q = amplitude * np.sin(2 * math.pi * F * t - math.radians(lag_deg))
    columns = [t, 1.8 + wave_i / 2, 1.8 - wave_i / 2, 1.8 + wave_q / 2, 1.8 - wave_q / 2]
    np.savetxt(path, np.column_stack(columns))


@pytest.mark.parametrize("lag", [90.0, 270.0, 84.0, 76.0])
def test_modes_final_lag(tmp_path, lag):
    path = tmp_path / "start.txt"
    write_tanks(path, lag)
    found, amplitude_i, amplitude_q, startup, frequency = modes.analyse(path)
    assert found == pytest.approx(lag, abs=0.1)
    assert amplitude_i == pytest.approx(1.0, rel=1e-3)
    assert frequency == pytest.approx(F, rel=1e-6)
    # settled from the first cycle only in the wanted mode, within the tolerance
    assert math.isfinite(startup) == (abs(lag - 90.0) <= modes.TOLERANCE_DEG)


def test_modes_dead_oscillator(tmp_path):
    path = tmp_path / "dead.txt"
    write_tanks(path, 90.0, amplitude=0.01)
    assert math.isnan(modes.analyse(path)[0])


def test_modes_short_file_fails(tmp_path):
    path = tmp_path / "short.txt"
    write_tanks(path, 90.0, stop=10e-9)
    with pytest.raises(RuntimeError):
        modes.analyse(path)


def pulse(sources, name):
    line = next(line for line in sources.splitlines() if line.startswith(name + " "))
    points = [float(value) for value in line.split("PWL(")[1].rstrip(")").split()]
    return line.split()[1:3], points[2], points[5]


@pytest.mark.parametrize("theta, delay, sign", [(0, 0.0, 1), (90, 0.25, 1), (135, 0.375, 1), (270, 0.25, -1)])
def test_start_sources(theta, delay, sign):
    sources = qvco_bench.start_sources(theta)
    period = 1 / qvco_bench.F_NOMINAL_HZ
    (source_i, node_i), time_i, peak_i = pulse(sources, "IKIP")
    (source_q, node_q), time_q, peak_q = pulse(sources, "IKQP")
    assert (source_i, node_i) == ("0", "IP")
    # Q delayed by theta: kicked theta later, or negatively theta - 180 deg later
    assert time_q - time_i == pytest.approx(delay * period)
    assert peak_q == pytest.approx(sign * peak_i)
    # 0.15 V a node on the tank capacitance that resonates 1 nH at 3.2 GHz
    capacitance = 1 / ((2 * math.pi * 3.2e9) ** 2 * 1e-9)
    assert peak_i * qvco_bench.PULSE_S == pytest.approx(0.15 * capacitance)
    (source_n, node_n), _, _ = pulse(sources, "IKIN")
    assert (source_n, node_n) == ("IN", "0")
    copied = qvco_bench.start_sources(theta, "_r")
    assert "IKQN_r QN_r 0 " in copied


# phase noise bench: netlist handling

NETLIST = """
.subckt inner A B
XR1 A B 0 sky130_fd_pr__res_high_po w=1 l=10
.ends inner
.subckt rq_qvco VDD VSS IP IN QP QN VCTRL B0 B1 B2 EN NB_TAIL VB_VAR VPTAT
XMIP IP GIP SIP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ m=2
XMIN IN GIN SIN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
XMQP QP GQP SQP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
XMQN QN GQN SQN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
XTIP SIP NB_TAIL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
XCC IN GIP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCQ QN GIP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XB GIP VPTAT inner
XCV IP VG sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XV VCTRL VG VCTRL VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
XRV VG VB2 VSS sky130_fd_pr__res_high_po w=1 l=120
XRT VB_VAR VB2 VSS sky130_fd_pr__res_high_po w=1 l=100
XCB VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XBA IP BA sky130_fd_pr__cap_mim_m3_1 w=9 l=9 m=2
XBB IN BB sky130_fd_pr__cap_mim_m3_1 w=9 l=9 m=2
XS BA B0 BB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends rq_qvco
"""
PORTS = ["vdd", "vss", "ip", "in", "qp", "qn", "vctrl", "b0", "b1", "b2", "en", "nb_tail", "vb_var", "vptat"]


def devices():
    return pn.flatten(pn.subcircuits(NETLIST), "rq_qvco", PORTS, "xvco")


def test_flatten():
    found = {name: (model, nets, params) for name, model, nets, params in devices()}
    assert found["xvco.xmip"][1] == ["ip", "xvco.gip", "xvco.sip", "vss"]
    assert "m=2" in found["xvco.xmip"][2]
    assert found["xvco.xb.xr1"][1] == ["xvco.gip", "vptat", "0"]


def test_roles():
    listed = devices()
    roles = pn.Roles(listed)
    by_name = {device[0]: device for device in listed}
    assert roles.group(by_name["xvco.xtip"]) == "tail"
    assert roles.group(by_name["xvco.xmip"]) == "core"
    assert roles.group(by_name["xvco.xv"]) == "varactor"
    assert roles.group(by_name["xvco.xb.xr1"]) == "core"
    # the varactor's noise leaves its gate, which sees the tank through its capacitor
    assert pn.Roles.noise_port(by_name["xvco.xv"]) == (1, ("xvco.vg", "vctrl"))
    assert roles.sensitivity("xvco.vg") == [("tank", 0.0, 1.0)]
    assert roles.sensitivity("xvco.sin") == [("source", -math.pi, 1.0)]
    assert roles.sensitivity("vctrl") == []
    # the gate takes the coupled tanks' sensitivities by capacitor area, 9 to 1
    shares = {offset: share for _, offset, share in roles.sensitivity("xvco.gip")}
    assert shares[-math.pi] == pytest.approx(0.9)
    assert shares[math.pi / 2] == pytest.approx(0.1)


def test_reference_copy():
    text = "VDD VDD 0 1.8\nXLI IP IN VDD rq_coil i0=1e-3\nCW1 DIV2 VSS 10f\nXR HIGH EN VSS sky130_fd_pr__res_high_po w=1 l=3\n"
    copied = pn.reference_copy(text, "_r").split("\n")
    assert copied[0] == "XLI_r IP_r IN_r VDD rq_coil i0=1e-3"
    assert copied[1] == "CW1_r DIV2_r VSS 10f"
    assert copied[2] == "XR_r HIGH EN_r VSS sky130_fd_pr__res_high_po w=1 l=3"


def noise_blocks(count=1):
    blocks = []
    for index in range(len(pn.NOISE_FREQUENCIES_HZ) + 1):
        lines = [f"@frequency {index}"]
        flicker = [1e-22, 1e-24, 0.0][index]
        for device in range(count):
            for phase in range(pn.SNAPSHOTS):
                total = f"onoise.m.xd{device}k{phase}.msky130_fd_pr__nfet_01v8"
                lines += [f"{total} = {5e-23 * (phase + 1) + flicker:e}", f"{total}.id = {5e-23 * (phase + 1):e}",
                          f"{total}.1overf = {flicker:e}"]
        lines += ["onoise_r.xcoil.ra = 8e-23", "onoise_r.xcoil.ra_thermal = 8e-23", "onoise_r.xcoil.rb = 1e-30",
                  "onoise_rout = 1.6e-20"]
        blocks.append("\n".join(lines))
    return blocks


def test_parse_noise():
    blocks = noise_blocks()
    densities = pn.parse_noise("\n".join(blocks), 1)
    total, flicker = densities[(0, 3)]
    assert total == pytest.approx([2e-22 + 1e-22, 2e-22 + 1e-24, 2e-22])
    assert flicker == pytest.approx([1e-22, 1e-24, 0.0])
    assert densities["coil"][0][-1] == pytest.approx(8e-23)
    with pytest.raises(RuntimeError):
        pn.parse_noise("\n".join(blocks), 2)
    with pytest.raises(RuntimeError):
        pn.parse_noise("\n".join(blocks[:-1]), 1)


@pytest.mark.parametrize("slope", [1.0, 0.85])
def test_flicker_carried_along_its_own_slope(slope):
    print("flicker analysed at 10 kHz and 1 MHz, read at every offset and the carrier")
    low, high = pn.NOISE_FREQUENCIES_HZ
    at_low = 1e-22
    entry = ([3e-23 + at_low, 3e-23 + at_low * (low / high) ** slope, 3e-23],
             [at_low, at_low * (low / high) ** slope, 0.0])
    values = pn.at_offsets(entry)
    for offset, value in zip(pn.LOW_FREQUENCIES_HZ, values):
        assert value == pytest.approx(3e-23 + at_low * (low / offset) ** slope, rel=1e-9)
    assert values[-1] == pytest.approx(3e-23)
    assert len(values) == len(pn.LOW_FREQUENCIES_HZ) + 1
    # no flicker at either frequency: white alone
    assert pn.at_offsets(([3e-23] * 3, [0.0] * 3)) == pytest.approx([3e-23] * 10)


# phase noise bench: impulse sensitivity from two oppositely kicked copies

def true_isf(port, x):
    if port == "tank":
        return 0.3 * np.sin(x + 0.5) + 0.05
    return 0.1 * np.cos(2 * x) + 0.02


def kicked_waves(schedule, sign, t):
    phase = 2 * math.pi * F * t
    for time, port, _ in schedule:
        centre = time + pn.PULSE_S
        x = (2 * math.pi * F * centre) % (2 * math.pi)
        # a kick is a pair of pulses, each shifting the phase by Gamma q / qmax
        phase = phase + np.where(t > centre, sign * 2 * true_isf(port, x) * pn.CHARGE_C[port] / QMAX, 0.0)
    wave_i, wave_q = np.sin(phase), np.sin(phase - math.pi / 2)
    return wave_i, wave_q


def test_isf_from_run():
    schedule = pn.kick_schedule(1 / F)
    t = np.arange(pn.KICK_START_S - 2e-9, schedule[-1][0] + pn.KICK_CYCLES / F, 1e-12)
    waves = {}
    for suffix, sign in (("", 1.0), ("_r", -1.0)):
        wave_i, wave_q = kicked_waves(schedule, sign, t)
        for name, value in (("ip", wave_i / 2), ("in", -wave_i / 2), ("qp", wave_q / 2), ("qn", -wave_q / 2)):
            waves[name + suffix] = (t, 1.8 + value)
    isf = pn.isf_from_run(waves, schedule, QMAX)
    for port in pn.PORTS:
        phases, values, rms, dc = isf[port]
        assert len(phases) == pn.KICKS_PER_PORT
        assert np.allclose(values, true_isf(port, phases), atol=0.01)
    assert isf["tank"][2] == pytest.approx(math.sqrt(0.05**2 + 0.3**2 / 2), rel=0.02)
    assert isf["source"][3] == pytest.approx(0.02, abs=0.005)


def test_device_weights_cancel_across_a_shared_pair():
    listed = devices()
    roles = pn.Roles(listed)
    phases = 2 * math.pi * np.arange(pn.SNAPSHOTS) / pn.SNAPSHOTS
    grid = np.linspace(0, 2 * math.pi, 12, endpoint=False)
    isf = {"tank": (grid, np.sin(grid), 0, 0), "source": (grid, 0.5 * np.cos(grid), 0, 0)}
    by_name = {device[0]: device for device in listed}
    # core device: tank minus source; tail: source alone
    core = pn.device_weights(roles, isf, by_name["xvco.xmip"], phases)
    tail = pn.device_weights(roles, isf, by_name["xvco.xtip"], phases)
    assert np.allclose(tail, pn.gamma(isf, "source", phases))
    assert np.allclose(core, pn.gamma(isf, "tank", phases) - tail)


def test_coupling_factor():
    listed = devices()
    roles = pn.Roles(listed)
    by_name = {device[0]: device for device in listed}
    omega = 2 * math.pi * 3.18e9
    # a bank switch of 11 Ohm between two 0.324 pF capacitors: 1 / |1 - 27.9 j|^2
    capacitance = 2e-15 * 81 * 2
    assert roles.coupling("xvco.ba") == pytest.approx(capacitance)
    expected = 1 / abs(1 + (1 / 11) * 2 / (1j * omega * capacitance)) ** 2
    factor = pn.coupling_factor(roles, by_name["xvco.xs"], ("gds", 1 / 11), omega, None)
    assert factor == pytest.approx(expected)
    assert 1e-3 < factor < 2e-3
    # a tail on a kicked node passes all of its noise
    assert pn.coupling_factor(roles, by_name["xvco.xtip"], None, omega, None) == 1.0
    # a 39 kOhm gate resistor behind 0.8 pF passes nearly all at the carrier
    resistance = pn.resistor_ohms(by_name["xvco.xrv"])
    assert resistance == pytest.approx(39000)
    assert pn.coupling_factor(roles, by_name["xvco.xrv"], None, omega, resistance) == pytest.approx(1.0, abs=1e-4)


def test_varactor_feeds_and_fm():
    listed = devices()
    roles = pn.Roles(listed)
    feeds = pn.varactor_feeds(roles, listed)
    assert feeds == {"xvco.vb2": {"xvco.vg"}}
    noisy = [device for device in listed if device[0] == "xvco.xrv"]
    offsets = np.array(pn.LOW_FREQUENCIES_HZ)
    current = 4 * 1.380649e-23 * 300 / 39000
    densities = {(0, phase): [current] * (len(offsets) + 1) for phase in range(pn.SNAPSHOTS)}
    result = pn.varactor_fm(roles, noisy, densities, feeds, 200e6, offsets)
    # one gate with the whole gain: K^2 4kTR / (2 f^2), the MIM's pole at 5.1 MHz above 1 MHz
    at = list(offsets).index(1e6)
    pole = 1 / abs(1 + 1j * 2 * math.pi * 1e6 * 39000 * 0.8e-12) ** 2
    expected = 200e6**2 * current * 39000**2 * pole / (2 * 1e6**2)
    assert result[at] == pytest.approx(expected, rel=1e-6)
    assert result[0] > result[-1]


@pytest.mark.parametrize("frequency", [3.2e9, 2.8e9])
def test_kick_schedule_covers_the_cycle(frequency):
    print("ports in turn, KICK_CYCLES apart; each port's kicks a tenth of a cycle apart")
    period = 1 / frequency
    schedule = pn.kick_schedule(period)
    assert [port for _, port, _ in schedule] == list(pn.PORTS) * pn.KICKS_PER_PORT
    times = np.array([time for time, _, _ in schedule])
    assert times[0] == pytest.approx(pn.KICK_START_S - pn.PULSE_S)
    for port in pn.PORTS:
        own = np.array([time for time, kicked, _ in schedule if kicked == port])
        phases = np.sort(np.mod((own - own[0]) / period, 1.0))
        assert np.diff(np.concatenate([phases, [1.0]])) == pytest.approx(np.full(pn.KICKS_PER_PORT, 0.1))
    assert np.diff(times) == pytest.approx(np.full(len(times) - 1, pn.KICK_CYCLES * period), abs=0.51 * period)
    with pytest.raises(ValueError):
        pn.kick_schedule(0.0)


def test_snapshots_read_from_the_log():
    nets = ["ip", "xvco.sip"]
    lines = [f"s{number}_{phase} = {0.1 * number + 0.01 * phase:e}" for number in range(2)
             for phase in range(pn.SNAPSHOTS)]
    table = qvco_noise.parse_snapshots("\n".join(lines), nets)
    assert table["xvco.sip"][3] == pytest.approx(0.13)
    assert len(table["ip"]) == pn.SNAPSHOTS
    with pytest.raises(RuntimeError):
        qvco_noise.parse_snapshots("\n".join(lines[:-1]), nets)
    commands = qvco_noise.snapshot_commands(nets, 1 / 3.2e9)
    assert "meas tran s1_15 find v(xvco.sip) at=$&snap_15" in commands
    assert sum(line.startswith("meas tran s") and "find" in line for line in commands) == 2 * pn.SNAPSHOTS


@pytest.mark.parametrize("theta", [0, 90, 135, 270])
def test_kick_commands_move_the_kicks_to_each_start(theta):
    print(f"a session's alter lines for {theta} deg give the PWL points of its own start")
    sources = qvco_bench.start_sources(theta)
    commands = qvco_bench.kick_commands(theta)
    assert len(commands) == 4
    for command in commands:
        name = command.split("@")[1].split("[")[0].upper()
        line = next(line for line in sources.splitlines() if line.startswith(name + " "))
        assert command.split("= [ ")[1].rstrip(" ]") == line.split("PWL(")[1].rstrip(")")


def test_kick_amplitude_scales_the_charge():
    print("a 1.0 V kick carries 10/3 the charge of the 0.3 V one, at the same times")
    small = qvco_bench.kick_shapes(90, 0.3)
    large = qvco_bench.kick_shapes(90, 1.0)
    for (peak_small, time_small), (peak_large, time_large) in zip(small, large):
        assert peak_large == pytest.approx(peak_small * 10 / 3)
        assert time_large == time_small


def test_modes_start_commands_kick_then_run():
    commands = modes.start_commands(225, "start_225.txt")
    assert commands[:4] == qvco_bench.kick_commands(225, qvco_bench.AMPLITUDE_V)
    assert commands[4] == f"tran {qvco_bench.FIRST_STEP_S:g} {modes.STOP_S:g} 0 {modes.STEP_S:g}"
    assert commands[5] == "wrdata start_225.txt v(ip) v(in) v(qp) v(qn)"
    assert modes.STOP_S >= 16e-9
