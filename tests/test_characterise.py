"""Characterisation measurement tests"""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import characterise as c  # noqa: E402
from measure.corner import Corner  # noqa: E402
from empty_cells import FLIP_FLOP, OSCILLATOR_CELLS, empty_cells  # noqa: E402

F = 3.2e9


def sine(frequency, stop, step=2e-12, phase=0.0):
    t = np.arange(0, stop, step)
    return t, np.sin(2 * math.pi * frequency * t + phase)


# oscillator frequency

@pytest.mark.parametrize("frequency", [F, 2 * F])
def test_settled_frequency_known(frequency):
    t, v = sine(frequency, 10e-9, 1e-12)
    found, drift = c.settled_frequency(t, v, 6e-9, 10e-9 - 1e-12)
    assert found == pytest.approx(frequency, rel=1e-5)
    assert abs(drift) < 1e-5


def test_settled_frequency_drift_sign():
    t = np.arange(0, 10e-9, 1e-12)
    phase = 2 * math.pi * (F * t + 0.5 * 1e16 * t**2)
    _, drift = c.settled_frequency(t, np.sin(phase), 6e-9, 10e-9 - 1e-12)
    assert drift > 0


def test_settled_frequency_short_or_dead_fails():
    t, v = sine(F, 5e-9)
    with pytest.raises(ValueError):
        c.settled_frequency(t, v, 6e-9, 10e-9)
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(ValueError):
        c.settled_frequency(t, np.full_like(t, 0.1), 6e-9, 10e-9 - 1e-12)


# band search and lock point

def bands_from(centres, slope=250e6, span=0.85, vmid=0.95):
    volts = (vmid - span / 2, vmid, vmid + span / 2)
    return {code: (volts, tuple(f + slope * (v - vmid) for v in volts)) for code, f in centres.items()}


UNEQUAL = {0: 3.60e9, 1: 3.47e9, 2: 3.33e9, 3: 3.25e9, 4: 3.10e9, 5: 3.02e9, 6: 2.90e9, 7: 2.80e9}


@pytest.mark.parametrize("target, expected", [
    (3.26e9, 3), (3.24e9, 3), (3.32e9, 2), (3.285e9, 3), (3.295e9, 2),
    (3.70e9, 0), (2.70e9, 7), (3.06e9, 4), (3.05e9, 5),
])
def test_search_band_unequal(target, expected):
    assert c.search_band(UNEQUAL, target) == expected


def test_search_band_order_of_keys():
    reversed_order = dict(sorted(UNEQUAL.items(), reverse=True))
    for target in (3.26e9, 3.32e9, 2.95e9):
        assert c.search_band(reversed_order, target) == c.search_band(UNEQUAL, target)


def test_search_band_missing_band_fails():
    with pytest.raises(ValueError):
        c.search_band({code: UNEQUAL[code] for code in range(7)}, 3.2e9)


def test_find_lock_known():
    bands = bands_from(UNEQUAL)
    band, vctrl = c.find_lock(bands, 0.95, 3.26e9)
    assert band == 3
    assert vctrl == pytest.approx(0.95 + 0.01e9 / 250e6, abs=1e-9)


def test_find_lock_steps_toward_the_target_once():
    # the search picks band 3, whose reach ends below the target; band 2 holds it
    bands = bands_from(UNEQUAL)
    bands[3] = bands_from({3: UNEQUAL[3]}, slope=20e6)[3]
    bands[2] = bands_from({2: UNEQUAL[2]}, slope=200e6)[2]
    band, vctrl = c.find_lock(bands, 0.95, 3.28e9)
    assert band == 2
    assert vctrl == pytest.approx(0.95 - 0.05e9 / 200e6, abs=1e-9)
    # the other way: band 2 picked, the target below its reach, band 3 holds it
    bands[2] = bands_from({2: UNEQUAL[2]}, slope=20e6)[2]
    bands[3] = bands_from({3: UNEQUAL[3]}, slope=200e6)[3]
    band, vctrl = c.find_lock(bands, 0.95, 3.30e9)
    assert band == 3
    with pytest.raises(ValueError):
        c.find_lock(bands_from(UNEQUAL, slope=20e6), 0.95, 3.8e9)


def test_lock_vctrl_outside_is_none():
    curve = ((0.5, 1.0), (3.0e9, 3.1e9))
    assert c.lock_vctrl(curve, 3.2e9) is None
    assert c.lock_vctrl(curve, 3.05e9) == pytest.approx(0.75)


def test_falling_curve_fails():
    with pytest.raises(ValueError):
        c.check_curve((0.5, 1.0), (3.1e9, 3.0e9))
    with pytest.raises(ValueError):
        c.check_curve((1.0, 0.5), (3.0e9, 3.1e9))


# VCTRL step

def step_record(gain, share, tau, at=10e-9, stop=60e-9, change=0.05, startup=0.0):
    times = np.arange(6e-9, stop, 1 / F)
    vt = np.arange(0, stop, 5e-12)
    vctrl = 0.95 + change * (1 - np.exp(-np.clip(vt - at, 0, None) / 1e-9))
    dv = np.interp(times, vt, vctrl) - 0.95
    slow = c.lowpass(times, dv, tau) if math.isfinite(tau) else dv
    decay = startup * np.exp(-times / tau) if math.isfinite(tau) else 0.0
    frequencies = F + gain * (share * dv + (1 - share) * slow) + decay
    return times, frequencies, vt, vctrl


@pytest.mark.parametrize("gain, share, tau", [(220e6, 0.6, 5e-9), (110e6, 0.8, 10e-9), (440e6, 0.3, 2e-9)])
def test_step_gain_known(gain, share, tau):
    found = c.step_gain(*step_record(gain, share, tau), 10e-9)
    assert found[0] == pytest.approx(gain, rel=0.02)
    assert found[1] == pytest.approx(share, abs=0.02)
    assert found[2] == pytest.approx(1 / (2 * math.pi * tau), rel=0.05)


def test_step_gain_with_the_start_up_decay():
    # the start-up's decay through the same time constant, either sign, is not taken for the step's
    for startup in (5e6, -5e6):
        found = c.step_gain(*step_record(220e6, 0.8, 15e-9, stop=130e-9, startup=startup), 10e-9)
        assert found[0] == pytest.approx(220e6, rel=0.02)
        assert found[1] == pytest.approx(0.8, abs=0.02)
        assert found[3] == pytest.approx(15e-9, rel=0.05)


@pytest.mark.parametrize("gain, share, tau", [(200e6, 0.5, 7e-9), (110e6, 0.8, 3e-9)])
def test_step_gain_without_drift_known(gain, share, tau):
    found = c.step_gain(*step_record(gain, share, tau), 10e-9, drift=False)
    assert found[0] == pytest.approx(gain, rel=0.02)
    assert found[1] == pytest.approx(share, abs=0.02)
    assert found[3] == pytest.approx(tau, rel=0.05)


def twin_records(folder, gain=200e6, share=0.5, tau=7e-9, capacitance=2.5e-12, stop=60e-9, at=10e-9,
                 twin_stop=None):
    """The stepped run and its unstepped twin, as ngspice writes them with wr_singlescale: a
    start-up that falls, then rises over 100 ns (two time constants, unlike the step's) moves both
    frequencies alike; VCTRL's own start-up is over before the step."""
    records = {}
    for name, stepped, end in (("step", True, stop), ("step_reference", False, twin_stop or stop)):
        t = np.arange(0, end, 2e-12)
        startup_f = 6e6 * np.exp(-t / 3e-9) - 4e6 * np.exp(-t / 60e-9)
        startup_v = 0.95 - 0.008 * np.exp(-t / 1e-9)
        dv = 0.05 * np.where(t > at, 1 - np.exp(-np.clip(t - at, 0, None) / 1e-9), 0.0) if stepped else 0 * t
        slow = c.lowpass(t, dv, tau)
        frequency = F + startup_f + gain * (share * dv + (1 - share) * slow)
        phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(t))))
        vctrl = startup_v + dv
        current = capacitance * np.gradient(vctrl, t) + 1e-6
        rows = np.column_stack([t, 1.8 + 0.5 * np.sin(phase), 1.8 - 0.5 * np.sin(phase), vctrl, current])
        np.savetxt(folder / name, rows)
        records[name] = rows
    return records


@pytest.mark.parametrize("gain, share", [(200e6, 0.5), (300e6, 0.8)])
def test_read_step_takes_the_twin_off(tmp_path, gain, share):
    records = twin_records(tmp_path, gain=gain, share=share)
    found = c.read_step(tmp_path, None, chain=False)
    assert found["gain"] == pytest.approx(gain, rel=0.03)
    assert found["share"] == pytest.approx(share, abs=0.05)
    assert found["cvctrl"] == pytest.approx(2.5e-12, rel=0.03)

    # the stepped record alone, with the start-up fitted as one decay, reads the gain 5 % off or more
    t, tank_p, tank_n, vctrl = (records["step"][:, k] for k in range(4))
    times, frequencies = c.cycle_frequencies(t, tank_p - tank_n)
    keep = times >= c.TUNE_SETTLE_S
    alone = c.step_gain(times[keep], frequencies[keep], t, vctrl, 10e-9)
    assert abs(alone[0] / gain - 1) > 0.05


def test_read_step_missing_or_unequal_twin_fails(tmp_path):
    twin_records(tmp_path, twin_stop=50e-9)
    with pytest.raises(ValueError):
        c.read_step(tmp_path, None, chain=False)
    (tmp_path / "step_reference").unlink()
    with pytest.raises(ValueError):
        c.read_step(tmp_path, None, chain=False)


def test_step_gain_static():
    gain, share, pole, _ = c.step_gain(*step_record(220e6, 1.0, math.inf), 10e-9)
    assert gain == pytest.approx(220e6, rel=0.01)
    assert share == 1.0 and math.isinf(pole)


def test_step_gain_wrong_sign_fails():
    times, frequencies, vt, vctrl = step_record(220e6, 1.0, math.inf)
    with pytest.raises(ValueError):
        c.step_gain(times, 2 * F - frequencies, vt, vctrl, 10e-9)


def test_step_gain_no_step_fails():
    times, frequencies, vt, vctrl = step_record(220e6, 1.0, math.inf, change=0.0)
    with pytest.raises(ValueError):
        c.step_gain(times, frequencies, vt, vctrl, 10e-9)


def test_lowpass_exact_for_a_ramp_and_step():
    times = np.linspace(0, 50e-9, 2001)
    values = np.where(times > 1e-9, 1.0, 0.0)
    out = c.lowpass(times, values, 5e-9)
    assert out[-1] == pytest.approx(1 - math.exp(-(50e-9 - 1e-9) / 5e-9) * (5e-9 / 25e-12) * (1 - math.exp(-25e-12 / 5e-9)), rel=1e-3)


@pytest.mark.parametrize("capacitance", [3.3e-12, 6.6e-12])
def test_step_capacitance_known(capacitance):
    t = np.linspace(0, 30e-9, 30001)
    tau = 1e-9
    v = 0.95 + 0.05 * np.where(t > 10e-9, 1 - np.exp(-(t - 10e-9) / tau), 0)
    current = capacitance * np.gradient(v, t) + 1e-6
    assert c.step_capacitance(t, current, v, 10e-9, 25e-9) == pytest.approx(capacitance, rel=0.01)
    assert c.step_capacitance(t, -current, v, 10e-9, 25e-9) == pytest.approx(-capacitance, rel=0.01)
    # a start-up current that dies out before the step does not count
    startup = current + 2e-6 * np.exp(-t / 1e-9)
    assert c.step_capacitance(t, startup, v, 10e-9, 25e-9) == pytest.approx(capacitance, rel=0.01)
    # up to 1 ns after the step, 1 - 1/e of the charge has come
    early = c.step_capacitance(t, current, v, 10e-9, 25e-9, end=11e-9)
    assert early == pytest.approx(capacitance * (1 - math.exp(-1)), rel=0.01)


def test_chain_delay_known():
    tank = np.arange(0, 20e-9, 1 / F)
    stage = tank[::2] + 100e-12
    output = stage[::16] + 700e-12
    delays = c.waveform.chain_delay(output, [stage, tank])
    assert np.allclose(delays, 800e-12)
    with pytest.raises(ValueError):
        c.waveform.chain_delay([0.0], [stage, tank])


# pump and PFD

def pump_record(up, down, leak, offsets, period=10e-9, pulse=200e-12):
    t = np.arange(0, (len(offsets) + 1) * period, 2e-12)
    current = np.full_like(t, leak)
    edges = period * (0.5 + np.arange(len(offsets)))
    for edge, offset in zip(edges, offsets):
        first, second = min(edge, edge + offset), max(edge, edge + offset)
        on_up = (t >= edge) & (t < second + pulse)
        on_down = (t >= edge + offset) & (t < second + pulse)
        current = current + up * on_up - down * on_down
    return t, current, edges


@pytest.mark.parametrize("up, down", [(130e-6, 120e-6), (120e-6, 130e-6), (65e-6, 130e-6)])
def test_pump_currents_known(up, down):
    offsets = [0, 0, 1e-9, 0, -1e-9, 0, 1e-9, 0, -1e-9, 0]
    t, current, edges = pump_record(up, down, 2e-9, offsets)
    found_up, found_down, q0, leak = c.pump_currents(t, current, edges, offsets, 10e-9)
    assert found_up == pytest.approx(up, rel=1e-3)
    assert found_down == pytest.approx(down, rel=1e-3)
    assert leak == pytest.approx(2e-9, rel=1e-3)
    assert q0 == pytest.approx((up - down) * 200e-12 + 2e-9 * 10e-9, rel=1e-3)


def test_pump_currents_swapped_sign_fails():
    offsets = [0, 0, 1e-9, 0, -1e-9, 0]
    t, current, edges = pump_record(130e-6, 130e-6, 0.0, offsets)
    with pytest.raises(ValueError):
        c.pump_currents(t, -current, edges, offsets, 10e-9)
    with pytest.raises(ValueError):
        c.pump_currents(t, current, edges[:-1], offsets, 10e-9)


def test_overlaps_known():
    t = np.arange(0, 25e-9, 1e-12)
    up = np.where((t % 10e-9 >= 5e-9) & (t % 10e-9 < 5.3e-9), 1.8, 0.0)
    down = np.where((t % 10e-9 >= 5.1e-9) & (t % 10e-9 < 5.3e-9), 1.8, 0.0)
    found = c.overlaps(t, up, down, 0.9, [5e-9, 15e-9], 10e-9)
    assert np.allclose(found, 200e-12, atol=3e-12)


# filter, monitor, HOLD

@pytest.mark.parametrize("r, c1, c2", [(10e3, 100e-12, 1e-12), (20e3, 50e-12, 2e-12)])
def test_filter_values_known(r, c1, c2):
    frequencies = np.array(c.FILTER_FREQUENCIES_HZ)
    s = 2j * math.pi * frequencies
    admittance = s * c2 + s * c1 / (1 + s * r * c1)
    found = c.filter_values(frequencies, admittance)
    assert found == pytest.approx((r, c1, c2), rel=1e-3)


def test_filter_values_garbled_fails():
    frequencies = np.array(c.FILTER_FREQUENCIES_HZ)
    with pytest.raises(ValueError):
        c.filter_values(frequencies, np.full(len(frequencies), 1e-3 + 0j))
    with pytest.raises(ValueError):
        c.filter_values(frequencies[:2], np.array([1j, 2j]))


def monitor_record(low=0.5, high=1.35, width=0.015):
    t = np.linspace(0, 20e-6, 20001)
    vin = np.where(t < 10e-6, 0.3 + 1.3 * t / 10e-6, 1.6 - 1.3 * (t - 10e-6) / 10e-6)
    rising = t < 10e-6
    vlo = np.where(rising, vin < low + width / 2, vin < low - width / 2) * 1.8
    vhi = np.where(rising, vin > high + width / 2, vin > high - width / 2) * 1.8
    return t, vin, vlo, vhi


def test_monitor_window_known():
    low, high, hysteresis = c.monitor_window(*monitor_record(), 0.9)
    assert low == pytest.approx(0.5, abs=1e-3)
    assert high == pytest.approx(1.35, abs=1e-3)
    assert hysteresis == pytest.approx(0.015, abs=1e-3)


def test_monitor_window_without_hysteresis_fails():
    t, vin, vlo, vhi = monitor_record(width=-0.01)
    with pytest.raises(ValueError):
        c.monitor_window(t, vin, vlo, vhi, 0.9)
    with pytest.raises(ValueError):
        c.monitor_window(t, vin, np.zeros_like(vlo), vhi, 0.9)


@pytest.mark.parametrize("tau", [60e-9, 400e-9])
def test_settling_time_constant_known(tau):
    t = np.linspace(0, 3e-6, 3001)
    v = 0.95 - 0.3 * np.exp(-t / tau)
    assert c.settling_time_constant(t, v, 0.95) == pytest.approx(tau, rel=0.01)
    assert c.settling_time_constant(t, 1.9 - v, 0.95) == pytest.approx(tau, rel=0.01)


def test_settling_time_constant_unsettled_fails():
    t = np.linspace(0, 3e-6, 3001)
    with pytest.raises(ValueError):
        c.settling_time_constant(t, 0.95 - 0.3 * np.exp(-t / 10e-6), 0.95)


# bands that the search can pick

CENTRES = {0: 3.450e9, 1: 3.342e9, 2: 3.239e9, 3: 3.150e9, 4: 3.060e9, 5: 2.984e9, 6: 2.910e9, 7: 2.844e9}


def test_nearest_cells_known():
    cells = c.nearest_cells(CENTRES)
    assert cells[2] == pytest.approx((math.sqrt(3.150e9 * 3.239e9), math.sqrt(3.239e9 * 3.342e9)))
    assert cells[7][0] == 0.0 and cells[0][1] == math.inf
    # the cells tile the axis in f(VMID)'s order, whatever the keys' order
    shuffled = dict(reversed(list(CENTRES.items())))
    assert c.nearest_cells(shuffled) == cells


@pytest.mark.parametrize("margin, expected", [(0.005, [2, 3]), (0.01, [1, 2, 3]), (0.0, [2, 3])])
def test_pick_bands_known(margin, expected):
    print("32 x 98 to 102 MHz against tt's f(VMID): band 1's cell starts 0.8 % above 3.264 GHz")
    assert c.pick_bands(CENTRES, (32 * 98e6, 32 * 102e6), margin) == expected


def test_pick_bands_narrow_range_and_garbled():
    assert c.pick_bands(CENTRES, (3.22e9, 3.23e9)) == [2]
    assert c.pick_bands(CENTRES, (3.18e9, 3.19e9)) == [2, 3]
    with pytest.raises(ValueError):
        c.pick_bands(CENTRES, (3.3e9, 3.2e9))


def test_reach_misses_steps_toward_the_target():
    print("band 2 tops out at 3.20 GHz inside the window: the logic steps to band 1 for 3.26 GHz")
    window = (0.5, 1.35)
    volts = (0.5, 0.95, 1.35)
    bands = {2: (volts, (3.10e9, 3.15e9, 3.20e9)), 3: (volts, (3.05e9, 3.12e9, 3.18e9))}
    centres = {**CENTRES, 2: 3.15e9, 3: 3.12e9}
    assert c.reach_misses(bands, [2, 3], window, (3.13e9, 3.26e9), centres) == [1]
    reaching = {2: (volts, (3.10e9, 3.20e9, 3.30e9)), 3: (volts, (3.00e9, 3.12e9, 3.18e9))}
    assert c.reach_misses(reaching, [2, 3], window, (3.13e9, 3.26e9), centres) == []


@pytest.mark.parametrize("items, expected", [([1, 2, 3], [[1, 2], [3]]), ([4], [[4]]), ([], [])])
def test_halves(items, expected):
    assert c.halves(items) == expected


# corner, netlist, runs
# corner, netlist, runs

def test_corner_missing_setting_fails(tmp_path):
    with pytest.raises(RuntimeError):
        Corner({"SIGNOFF_CORNER": "tt"}, signoff=True)
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_FREF_MHZ": "x",
                   "SIGNOFF_HEADER": str(tmp_path / "h"), "SIGNOFF_NETLIST": str(tmp_path / "n"),
                   "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(RuntimeError):
        Corner(environment, signoff=True)


def corner_in(tmp_path, text):
    (tmp_path / "h").write_text("* header\n")
    (tmp_path / "n").write_text(text)
    return Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                   "SIGNOFF_FREF_MHZ": "102", "SIGNOFF_HEADER": str(tmp_path / "h"),
                   "SIGNOFF_NETLIST": str(tmp_path / "n"), "SIGNOFF_DIR": str(tmp_path / "run")}, signoff=True)


def test_corner_and_instance_by_port_name(tmp_path):
    corner = corner_in(tmp_path, ".subckt rq_lpf VCTRL VC1 VSS\nR1 VCTRL VC1 10k\n.ends\n")
    assert corner.target == pytest.approx(32 * 102e6)
    netlist = c.Netlist(corner)
    line = netlist.instance("XLPF", "rq_lpf", {"VSS": "0", "VC1": "N1", "VCTRL": "A"})
    assert line == "XLPF A N1 0 rq_lpf"
    with pytest.raises(RuntimeError):
        netlist.instance("XLPF", "rq_lpf", {"VSS": "0", "VCTRL": "A"})
    with pytest.raises(RuntimeError):
        netlist.instance("XCP", "rq_cp", {})


def test_printed():
    assert c.printed("vmid = 9.504200e-01\n", "vmid") == pytest.approx(0.95042)
    with pytest.raises(RuntimeError):
        c.printed("vmid is missing\n", "vmid")


def test_runner_fails_on_a_broken_deck(tmp_path):
    runner = c.Runner(tmp_path)
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()
    with pytest.raises(RuntimeError):
        runner.run("broken", "broken deck\nR1 a 0 nosuchmodel_xyz\n.control\nop\n.endc\n.end\n")


def pump_corner(tmp_path):
    text = ".subckt rq_bias VDD VSS EN NB_TAIL NB_CML NB_CP VMID VB_VAR VB_BUF VB_DIV VPTAT VAMP\n.ends\n" \
           ".subckt rq_cp VDD VSS UP UPB DN DNB OUT VC1 NB_CP VMID HOLD EN TRIM0 TRIM1\n.ends\n" \
           ".subckt rq_lpf VCTRL VC1 VSS\n.ends\n"
    return corner_in(tmp_path, text + "".join(f".subckt {cell} A\n.ends\n" for cell in c.PUMP_CELLS + c.PFD_CELLS))


@pytest.mark.parametrize("on, up", [(True, "VSS"), (False, "HIGH")])
def test_pump_noise_deck_senses_without_noise_of_its_own(tmp_path, on, up):
    # 1 Ohm's 4kT/R is 1.7e-20 A^2/Hz, far above a pump's noise: every sense resistor is noiseless
    corner = pump_corner(tmp_path)
    deck = c.pump_noise_deck(c.Netlist(corner), corner, 0.9, on)
    resistors = [line for line in deck.splitlines() if line.split() and line.split()[0] in ("RSENSE", "RIN")]
    assert len(resistors) == 2
    assert all(line.endswith("noisy=0") for line in resistors)
    # UP's driver's input low turns UP on; off, high
    assert f"XDU {up} VSS VSS VDD VDD UP sky130_fd_sc_hd__inv_2" in deck
    assert f"wrdata pump_noise_{'on' if on else 'off'}.txt all" in deck
    assert "noise v(NPUMP) VIN dec 4 10000 1e+08 1" in deck


def write_noise_table(path, frequencies, devices):
    columns = {"frequency": frequencies, "inoise_spectrum": np.ones(len(frequencies))}
    whole = np.zeros(len(frequencies))
    for name, (white, flicker) in devices.items():
        columns[name] = white + flicker
        columns[name + ".id"] = white
        columns[name + ".1overf"] = flicker
        whole = whole + white + flicker
    columns["onoise_spectrum"] = whole
    names = list(columns)
    rows = [" ".join(names)] + [" ".join(f"{columns[name][k]:.9e}" for name in names) for k in range(len(frequencies))]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("white, corner_hz", [(4e-24, 1e6), (1e-23, 3e6)])
def test_pump_noise_known(tmp_path, white, corner_hz):
    print("a white floor and a 1/f part that meets it at the corner, split apart")
    frequencies = np.logspace(4, 8, 17)
    flicker = white * corner_hz / frequencies
    write_noise_table(tmp_path / "pump_noise_on.txt", frequencies,
                      {"onoise.m.xcp.xm1.msky130_fd_pr__nfet_01v8": (np.full(17, white / 2), flicker / 2),
                       "onoise.m.xcp.xm2.msky130_fd_pr__pfet_01v8": (np.full(17, white / 2), flicker / 2)})
    offsets, floor, slow = c.pump_noise(tmp_path, "on")
    assert floor == pytest.approx(white, rel=1e-6)
    assert slow == pytest.approx(flicker, rel=1e-6)
    with pytest.raises((OSError, ValueError)):
        c.pump_noise(tmp_path, "off")


def test_read_quiet_garbled_or_missing_fails(tmp_path):
    corner = corner_in(tmp_path, "* no cells\n")
    folder = corner.folder
    (folder / "filter_ac.txt").write_text("1e3 1e-9\n1e4 2e-9\n")
    with pytest.raises((RuntimeError, ValueError)):
        c.read_quiet(folder, "vmid = 0.95\n", corner)
    (folder / "filter_ac.txt").unlink()
    with pytest.raises((OSError, ValueError)):
        c.read_quiet(folder, "vmid = 0.95\n", corner)
    with pytest.raises(RuntimeError):
        c.read_quiet(folder, "no operating point\n", corner)


def test_read_bands_missing_run_fails(tmp_path):
    with pytest.raises(ValueError):
        c.read_bands(tmp_path, {0: [0, 2, 4]})


def oscillator_corner(tmp_path):
    """A corner whose netlist holds empty cells with the oscillator runs' ports."""
    return corner_in(tmp_path, empty_cells(OSCILLATOR_CELLS + (FLIP_FLOP,)))


def coded(netlist, codes=(6, 7, 5, 7, 9, 8, 8, 12)):
    """The netlist with the amplitude search's codes set, band 000 first."""
    netlist.amplitude_codes = dict(enumerate(codes))
    return netlist


def test_oscillator_text_takes_the_bands_amplitude_code(tmp_path):
    print("band 010 at its code 0101: A0 and A2 high, A1 and A3 low")
    corner = oscillator_corner(tmp_path)
    text = c.oscillator_text(coded(c.Netlist(corner)), corner, 2)
    lines = text.splitlines()
    assert f"XRA0 HIGH A0 VSS {c.CONTROL_RESISTOR}" in lines and f"XRA2 HIGH A2 VSS {c.CONTROL_RESISTOR}" in lines
    assert f"XRA1 VSS A1 VSS {c.CONTROL_RESISTOR}" in lines and f"XRA3 VSS A3 VSS {c.CONTROL_RESISTOR}" in lines
    assert f"XRHO VSS HOLD VSS {c.CONTROL_RESISTOR}" in lines
    assert any(line.startswith("XAMP ") and line.endswith(" rq_amp") for line in lines)
    held = c.oscillator_text(coded(c.Netlist(corner)), corner, hold=True)
    assert f"XRHO HIGH HOLD VSS {c.CONTROL_RESISTOR}" in held.splitlines() and "VA3 A3S 0 0" in held


def test_oscillator_text_refuses_a_band_without_its_code(tmp_path):
    corner = oscillator_corner(tmp_path)
    with pytest.raises(RuntimeError):
        c.oscillator_text(c.Netlist(corner), corner, 2)
    netlist = c.Netlist(corner)
    netlist.amplitude_codes = {0: 3}
    with pytest.raises(RuntimeError):
        c.oscillator_text(netlist, corner, 2)


def test_amplitude_deck_runs_each_band_at_its_trial_code(tmp_path):
    print("one step of the search: band 1 at 1000 and band 6 at 1100, HOLD high")
    corner = oscillator_corner(tmp_path)
    deck = c.amplitude_deck(c.Netlist(corner), corner, 0.95, {1: 8, 6: 12})
    lines = deck.splitlines()
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == ["amplitude_1", "amplitude_6"]
    first = lines.index("wrdata amplitude_1 v(ip) v(in) v(qp) v(qn)")
    assert "alter va3 dc = 1.8" in lines[:first] and "alter va2 dc = 0" in lines[:first]
    assert "alter va2 dc = 1.8" in lines[first:]
    assert f"XRHO HIGH HOLD VSS {c.CONTROL_RESISTOR}" in lines


def test_read_amplitude_known_swing_and_missing_run(tmp_path):
    print("a trial's mean swing: 0.45 V a side after a larger start")
    t = np.linspace(0, 12e-9, 6001)
    envelope = 0.45 * (1 + np.exp(-t / 1e-9))
    columns = [t] + [1.8 + envelope * np.sin(2 * math.pi * 3.2e9 * t + k * math.pi / 2) for k in range(4)]
    rows = zip(*columns)
    (tmp_path / "amplitude_3").write_text("\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    assert c.read_amplitude(tmp_path, 3) == pytest.approx(0.45, rel=2e-3)
    with pytest.raises((OSError, ValueError, RuntimeError)):
        c.read_amplitude(tmp_path, 4)


def test_check_deck_split_keeps_every_run(tmp_path):
    print("the lock band's extra points in one deck, the lock point's three checks in the other")
    corner = oscillator_corner(tmp_path)
    netlist = coded(c.Netlist(corner))
    extra = [(1, 0.72), (3, 1.15)]
    whole = c.check_deck(netlist, corner, 2, 0.84, extra)
    first = c.check_deck(netlist, corner, 2, 0.84, extra, points=False)
    second = c.check_deck(netlist, corner, 2, 0.84, [])

    def records(deck):
        return [line.split()[1] for line in deck.splitlines() if line.startswith("wrdata")]

    assert records(first) == ["tune_2_1", "tune_2_3"]
    assert records(second) == ["point_full", "point_half", "point_hot"]
    assert records(whole) == records(first) + records(second)
    assert "temp" not in first and "alter vctl dc = 0.84000" in second
    assert records(c.check_deck(netlist, corner, 2, 0.84, [], halving=False)) == ["point_full", "point_hot"]


def test_tune_deck_runs_each_point_at_its_bands_code(tmp_path):
    corner = oscillator_corner(tmp_path)
    netlist = coded(c.Netlist(corner))
    runs = [(2, 0), (2, 8), (5, 4)]
    deck = c.tune_deck(netlist, corner, 0.95, runs, c.MODEL_POINTS)
    names = [line.split()[1] for line in deck.splitlines() if line.startswith("wrdata")]
    assert names == ["tune_2_0", "tune_2_8", "tune_5_4"]
    points = c.window_points(corner, 0.95, 9)
    levels = [float(line.split()[-1]) for line in deck.splitlines() if line.startswith("alter vctl")]
    assert levels == pytest.approx([points[0], points[8], points[4]], abs=1e-5)


def test_window_points_nine_with_vmid_in_the_middle(tmp_path):
    corner = corner_in(tmp_path, "* no cells\n")
    low, high = corner.window
    points = c.window_points(corner, 0.95, 9)
    # four equal steps from the window's bottom to VMID and four from VMID to its top
    assert points == pytest.approx([low + k * (0.95 - low) / 4 for k in range(5)]
                                   + [0.95 + k * (high - 0.95) / 4 for k in range(1, 5)])
    assert points[4] == 0.95 and points[0] == low and points[-1] == high
    assert c.window_points(corner, 0.95, 5) == pytest.approx([low, (low + 0.95) / 2, 0.95, (0.95 + high) / 2, high])
    assert c.window_points(corner, 0.95, 3) == pytest.approx([low, 0.95, high])


@pytest.mark.parametrize("count, vmid", [(8, 0.95), (1, 0.95), (9, 0.3), (9, 1.5)])
def test_window_points_even_count_or_vmid_outside_fails(tmp_path, count, vmid):
    corner = corner_in(tmp_path, "* no cells\n")
    with pytest.raises(ValueError):
        c.window_points(corner, vmid, count)


# pushing gains of the tail reference and the PTAT tap

def pushed_waves(frequency, level):
    t = np.linspace(0, c.TUNE_STOP_S, 20001)
    ip = 1.8 + 0.5 * np.sin(2 * math.pi * frequency * t)
    return {"ip": (t, ip), "in": (t, 3.6 - ip), "xvco.ntf": (t, np.full_like(t, level))}


@pytest.mark.parametrize("shift, df", [(-4e-3, -420e3), (5e-3, 525e3), (-4e-3, 420e3)])
def test_node_gain_known_answer(shift, df):
    print(f"{shift * 1e3:+.0f} mV on NTF moving the oscillator {df / 1e3:+.0f} kHz")
    reference = pushed_waves(3.2e9, 0.80)
    loaded = pushed_waves(3.2e9 + df, 0.80 + shift)
    gain, moved = c.node_gain(reference, loaded, "xvco.ntf", 2e-3)
    assert moved == pytest.approx(shift, rel=1e-9)
    assert gain == pytest.approx(df / shift, rel=0.02)


def test_node_gain_refuses_a_small_shift_or_a_missing_node():
    reference = pushed_waves(3.2e9, 0.80)
    with pytest.raises(ValueError):
        c.node_gain(reference, pushed_waves(3.2e9, 0.801), "xvco.ntf", 2e-3)
    with pytest.raises(ValueError):
        c.node_gain(reference, reference, "xvco.vpt2", 2e-3)


def test_push_decks_load_the_net_and_sense_the_node(tmp_path):
    print("NB_TAIL loaded with 2 uA, NTF written; the noise deck senses NTF and VPT2")
    corner = oscillator_corner(tmp_path)
    netlist = coded(c.Netlist(corner))
    deck = c.push_gain_deck(netlist, corner, 2, 0.9, "nb_tail", 2e-6)
    assert "ILOAD NB_TAIL VSS DC 2e-06" in deck and "wrdata push_nb_tail v(ip) v(in) v(xvco.ntf)" in deck
    reference = c.bias_reference_deck(netlist, corner, 2, 0.9, ["xvco.vg1"])
    assert "ILOAD" not in reference and "IVB" not in reference
    assert "wrdata bias_reference v(ip) v(in) v(vctrl) v(vb_var) v(xvco.vg1) v(xvco.ntf) v(xvco.vpt2)" in reference
    noise = c.push_noise_deck(netlist, corner, 2, 0.9)
    assert "noise v(xvco.ntf) VCTL" in noise and "noise v(xvco.vpt2) VCTL" in noise
    assert "wrdata push_noise_nb_tail.txt all" in noise and "wrdata push_noise_vptat.txt all" in noise
