"""VB_VAR noise in the loop's jitter"""

import copy
import dataclasses
import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import characterise as c  # noqa: E402
from measure.corner import Corner  # noqa: E402
from model import noise  # noqa: E402
from model.params import Params  # noqa: E402
from empty_cells import empty_cells  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params_tt.json"
OFFSETS = [1e4, 1e5, 1e6, 1e7, 1e8]


@pytest.fixture
def data():
    with open(CASE, encoding="utf-8") as handle:
        return json.load(handle)


def with_vb_var(data, density, gain, offsets=OFFSETS):
    changed = copy.deepcopy(data)
    values = density if isinstance(density, list) else [density] * len(offsets)
    changed["noise"]["vb_var"] = {"offsets_hz": list(offsets), "density_v2_hz": values, "gain_hz_v": gain}
    return Params.from_dict(changed)


# phase noise from the gates' voltage

def test_known_density_and_gain_at_1_mhz(data):
    print("1e-15 V^2/Hz through 200 MHz/V at 1 MHz: 4e16 x 1e-15 / 2e12 = 2e-11, -107.0 dBc/Hz")
    params = with_vb_var(data, 1e-15, 200e6)
    level = float(noise.bias_free(params, "vb_var", [1e6])[0])
    print(f"L(1 MHz) {10 * math.log10(level):.2f} dBc/Hz")
    assert level == pytest.approx(2e-11, rel=0.01)


@pytest.mark.parametrize("name", ["nb_tail", "vptat"])
def test_tail_and_ptat_terms_known_answer(data, name):
    print(f"{name}: 4e-18 V^2/Hz through 100 MHz/V at 1 MHz: 1e16 x 4e-18 / 2e12 = 2e-14, -137.0 dBc/Hz")
    changed = copy.deepcopy(data)
    changed["noise"][name] = {"offsets_hz": list(OFFSETS), "density_v2_hz": [4e-18] * len(OFFSETS),
                              "gain_hz_v": 100e6}
    params = Params.from_dict(changed)
    assert float(noise.bias_free(params, name, [1e6])[0]) == pytest.approx(2e-14, rel=0.01)
    closed = noise.output_phase_noise(params, 200e6, [1e6])
    assert set(closed) >= {"vb_var", "nb_tail", "vptat"}
    del changed["noise"][name]
    with pytest.raises(ValueError):
        Params.from_dict(changed)


def test_density_between_points_is_log_log(data):
    print("a density falling 10 dB a decade, read half a decade between its points")
    params = with_vb_var(data, [1e-13, 1e-14, 1e-15, 1e-16, 1e-17], 200e6)
    f = 10 ** 6.5
    expected = 200e6 ** 2 * 1e-15 / 10 ** 0.5 / (2 * f ** 2)
    assert float(noise.bias_free(params, "vb_var", [f])[0]) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("gain", [185e6, -185e6])
def test_twice_the_gain_is_6_db(data, gain):
    print("doubling the gain raises the phase noise by 6.02 dB, whatever the gain's sign")
    base = float(noise.bias_free(with_vb_var(data, 1e-15, gain), "vb_var", [1e6])[0])
    double = float(noise.bias_free(with_vb_var(data, 1e-15, 2 * gain), "vb_var", [1e6])[0])
    half = float(noise.bias_free(with_vb_var(data, 1e-15, gain / 2), "vb_var", [1e6])[0])
    assert 10 * math.log10(double / base) == pytest.approx(6.02, abs=0.01)
    assert 10 * math.log10(base / half) == pytest.approx(6.02, abs=0.01)


def test_outside_the_measured_offsets_follows_the_end_slopes(data):
    print("10 dB a decade below the first point, 20 dB above the last")
    params = with_vb_var(data, [1e-13, 1e-14, 1e-15, 1e-16, 1e-18], 200e6)
    assert float(noise.bias_density(params, "vb_var", [1e3])[0]) == pytest.approx(1e-12, rel=1e-6)
    assert float(noise.bias_density(params, "vb_var", [1e9])[0]) == pytest.approx(1e-20, rel=1e-6)
    with pytest.raises(ValueError, match="vb_var"):
        noise.bias_density(params, "vb_var", [0.0, 1e6])


def test_loop_high_passes_it(data):
    print("suppressed well inside the loop, free-running far outside it")
    params = with_vb_var(data, 1e-15, 200e6)
    kvco = 220e6 * params.kvco_dynamic_ratio
    f = np.array([1e4, 5e7])
    free = noise.bias_free(params, "vb_var", f)
    closed = noise.output_phase_noise(params, kvco, f)["vb_var"]
    assert closed[0] < 0.01 * free[0]
    assert closed[1] == pytest.approx(free[1], rel=0.05)


def test_jitter_rises_with_the_source(data):
    print("jitter with rq_bias's noise on the gates against a negligible one")
    kvco = 220e6 * 0.667
    quiet = noise.jitter_budget(with_vb_var(data, 1e-24, 200e6), kvco)
    loud = noise.jitter_budget(with_vb_var(data, 1e-14, 200e6), kvco)
    print(f"total {quiet['total'] * 1e12:.4f} ps, then {loud['total'] * 1e12:.4f} ps; "
          f"vb_var {loud['vb_var'] * 1e12:.4f} ps")
    assert quiet["vb_var"] < 1e-3 * quiet["total"]
    assert loud["total"] > quiet["total"]
    assert loud["total"] ** 2 == pytest.approx(quiet["total"] ** 2 - quiet["vb_var"] ** 2 + loud["vb_var"] ** 2)


# the parameters' entry

def test_missing_entry_fails(data):
    del data["noise"]["vb_var"]
    with pytest.raises(ValueError, match="vb_var"):
        Params.from_dict(data)


@pytest.mark.parametrize("change", [
    {"offsets_hz": [1e6, 1e4, 1e8]},
    {"offsets_hz": [0.0, 1e6, 1e8]},
    {"density_v2_hz": [1e-15, -1e-15, 1e-15]},
    {"density_v2_hz": [1e-15, 1e-15]},
    {"density_v2_hz": [1e-15, "loud", 1e-15]},
    {"density_v2_hz": [1e-15, math.nan, 1e-15]},
    {"gain_hz_v": 0.0},
    {"gain_hz_v": "185 MHz/V"},
    {"offsets_hz": 1e6},
    {"extra": 1.0},
])
def test_garbled_entry_fails(data, change):
    data["noise"]["vb_var"].update(change)
    with pytest.raises(ValueError, match="vb_var"):
        Params.from_dict(data)


def test_entry_missing_a_key_fails(data):
    del data["noise"]["vb_var"]["gain_hz_v"]
    with pytest.raises(ValueError, match="vb_var"):
        Params.from_dict(data)


def test_entry_written_and_read_back(data, tmp_path):
    params = Params.from_dict(data)
    params.to_json(tmp_path / "again.json")
    again = Params.from_json(tmp_path / "again.json")
    assert again.noise["vb_var"] == params.noise["vb_var"]
    assert "vb_var" not in params.oscillator_sources
    assert dataclasses.replace(params).noise["vb_var"]["gain_hz_v"] == pytest.approx(params.noise["vb_var"]["gain_hz_v"])


# the .noise run's table

def noise_table(path, frequencies, devices, whole_scale=1.0):
    """A wrdata table as ngspice writes it: the scale, then every vector by name. devices maps an
    element's total name to (thermal, flicker) densities; each gets its parts beside it."""
    columns = {"frequency": frequencies, "inoise_spectrum": np.ones(len(frequencies))}
    whole = np.zeros(len(frequencies))
    for name, (thermal, flicker) in devices.items():
        columns[name] = thermal + flicker
        if name.startswith("onoise_r."):
            columns[name + "_thermal"], columns[name + "_1overf"] = thermal, flicker
        else:
            columns[name + ".id"], columns[name + ".1overf"] = thermal, flicker
        whole = whole + thermal + flicker
    columns["onoise_spectrum"] = whole * whole_scale
    names = list(columns)
    rows = [" ".join(["frequency"] + names)]
    for index, value in enumerate(frequencies):
        rows.append(" ".join(f"{x:.8e}" for x in [value] + [columns[name][index] for name in names]))
    path.write_text("\n".join(rows) + "\n")
    return path


def devices(frequencies):
    one_over_f = 1e-14 * 1e6 / frequencies
    return {
        "onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8": (np.full(len(frequencies), 1e-16), one_over_f),
        "onoise_r.xbias.xrs.rbody": (np.full(len(frequencies), 3e-16), np.zeros(len(frequencies))),
        "onoise.m.xvco.xvip1.msky130_fd_pr__nfet_01v8": (np.full(len(frequencies), 2e-16), 0.5 * one_over_f),
    }


def test_bias_devices_alone_known(tmp_path):
    print("two rq_bias elements and one of rq_qvco: rq_bias's share and its flicker")
    frequencies = np.array(OFFSETS)
    path = noise_table(tmp_path / "table.txt", frequencies, devices(frequencies))
    offsets, whole, own, flicker = c.instance_noise(c.read_noise_table(path))
    assert offsets == pytest.approx(frequencies)
    expected_own = 4e-16 + 1e-14 * 1e6 / frequencies
    assert own == pytest.approx(expected_own, rel=1e-6)
    assert flicker == pytest.approx(1e-14 * 1e6 / frequencies, rel=1e-6)
    assert whole == pytest.approx(expected_own + 2e-16 + 0.5e-14 * 1e6 / frequencies, rel=1e-6)
    at = list(frequencies).index(1e6)
    assert flicker[at] / own[at] == pytest.approx(1e-14 / (1e-14 + 4e-16), rel=1e-6)


def test_parts_that_do_not_add_up_fail(tmp_path):
    frequencies = np.array(OFFSETS)
    path = noise_table(tmp_path / "table.txt", frequencies, devices(frequencies), whole_scale=2.0)
    with pytest.raises(ValueError, match="add up"):
        c.instance_noise(c.read_noise_table(path))


def test_no_bias_device_fails(tmp_path):
    frequencies = np.array(OFFSETS)
    only = {name: value for name, value in devices(frequencies).items() if ".xvco." in name}
    path = noise_table(tmp_path / "table.txt", frequencies, only)
    with pytest.raises(ValueError, match="xbias"):
        c.instance_noise(c.read_noise_table(path))


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(RuntimeError):
        c.read_noise_table(tmp_path / "absent.txt")
    frequencies = np.array(OFFSETS)
    path = noise_table(tmp_path / "table.txt", frequencies, devices(frequencies))
    lines = path.read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 1)[0]]) + "\n")
    with pytest.raises(ValueError):
        c.read_noise_table(tmp_path / "short.txt")
    (tmp_path / "text.txt").write_text("\n".join(lines[:2] + [lines[2].replace("e", "x", 3)] + lines[3:]) + "\n")
    with pytest.raises(ValueError):
        c.read_noise_table(tmp_path / "text.txt")
    (tmp_path / "unnamed.txt").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(ValueError):
        c.read_noise_table(tmp_path / "unnamed.txt")


# the deck

def test_deck_senses_the_mean_gate(tmp_path):
    print("every gate weighted 1/N into one sensed node, rq_bias's noise on both outputs")
    text = empty_cells()
    (tmp_path / "h").write_text("* header\n")
    (tmp_path / "n").write_text(text)
    corner = Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                     "SIGNOFF_FREF_MHZ": "100", "SIGNOFF_HEADER": str(tmp_path / "h"),
                     "SIGNOFF_NETLIST": str(tmp_path / "n"), "SIGNOFF_DIR": str(tmp_path / "run")}, signoff=True)
    gates = ["xvco.va", "xvco.vb", "xvco.vc"]
    netlist = c.Netlist(corner)
    netlist.amplitude_codes = {2: 7}
    deck = c.vb_var_noise_deck(netlist, corner, 2, 0.88, gates)
    sums = [line.split() for line in deck.splitlines() if line.startswith("EGATE")]
    assert [words[3] for words in sums] == gates
    assert all(float(words[5]) == pytest.approx(1 / 3) for words in sums)
    assert sums[-1][1] == "GATES" and sums[0][2] == "0"
    assert all(later[2] == earlier[1] for earlier, later in zip(sums, sums[1:]))
    assert "noise v(VB_VAR) VCTL dec" in deck and "noise v(GATES) VCTL dec" in deck
    assert "VCTL CTL 0 dc 0.88000 ac 1" in deck
    assert not any(line.startswith("IS") for line in deck.splitlines())


# the gain from the gates

def twin(frequency, gate_level, vctrl=0.88, stop=10e-9, step=2e-12, gates=("xvco.va", "xvco.vb")):
    t = np.arange(0, stop + step / 2, step)
    waves = {"ip": (t, 1.8 + 0.5 * np.sin(2 * math.pi * frequency * t)),
             "in": (t, 1.8 - 0.5 * np.sin(2 * math.pi * frequency * t)),
             "vctrl": (t, np.full(len(t), vctrl))}
    for number, gate in enumerate(gates):
        waves[gate] = (t, np.full(len(t), gate_level + 0.01 * number))
    return waves


@pytest.mark.parametrize("change, shift", [(7e6, -0.035), (-7e6, -0.035), (3.5e6, 0.02)])
def test_gate_gain_known(change, shift):
    print(f"{change / 1e6:+g} MHz for {shift * 1e3:+g} mV on the mean gate")
    gates = ("xvco.va", "xvco.vb")
    gain, moved = c.gate_gain(twin(3.2e9, 1.74), twin(3.2e9 + change, 1.74 + shift), gates)
    assert moved == pytest.approx(shift, rel=1e-6)
    assert gain == pytest.approx(change / shift, rel=1e-3)


def test_gate_gain_against_the_channel():
    print("VCTRL moving with the gates leaves no gate voltage to tune with")
    gates = ("xvco.va", "xvco.vb")
    gain, moved = c.gate_gain(twin(3.2e9, 1.74, vctrl=0.88), twin(3.2e9 + 7e6, 1.70, vctrl=0.86), gates)
    assert moved == pytest.approx(-0.02, rel=1e-6)
    assert gain == pytest.approx(7e6 / -0.02, rel=1e-3)


def test_gate_gain_without_a_shift_or_gates_fails():
    gates = ("xvco.va", "xvco.vb")
    with pytest.raises(ValueError, match="mV"):
        c.gate_gain(twin(3.2e9, 1.74), twin(3.2e9 + 1e6, 1.741), gates)
    with pytest.raises(ValueError, match="lack"):
        c.gate_gain(twin(3.2e9, 1.74), twin(3.2e9 + 7e6, 1.70), ("xvco.va", "xvco.vz"))
    with pytest.raises(ValueError):
        c.gate_gain(twin(3.2e9, 1.74, stop=5e-9), twin(3.2e9 + 7e6, 1.70, stop=5e-9), gates)


def test_every_slice_gate_found_in_rq_qvco(tmp_path):
    print("rq_qvco's sixteen slice gates, the low-threshold slices' among them")
    (tmp_path / "h").write_text("* header\n")
    (tmp_path / "n").write_text((ROOT / "spice" / "rq_qvco.spice").read_text())
    corner = Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                     "SIGNOFF_FREF_MHZ": "100", "SIGNOFF_HEADER": str(tmp_path / "h"),
                     "SIGNOFF_NETLIST": str(tmp_path / "n"), "SIGNOFF_DIR": str(tmp_path / "run")}, signoff=True)
    gates = c.varactor_gates(c.Netlist(corner))
    assert len(gates) == 16
    assert {"xvco.vip4", "xvco.vqn4", "xvco.vip3", "xvco.vip2", "xvco.vin1"} <= set(gates)
    (tmp_path / "n").write_text(".subckt rq_lpf VCTRL VC1 VSS\n.ends\n")
    with pytest.raises(RuntimeError, match="rq_qvco"):
        c.varactor_gates(c.Netlist(corner))


# a stiff VB_VAR driver

def test_next_load_scales_up_while_every_shift_is_small():
    print("0.5 mV from 10 uA asks for 400 uA to move 20 mV; a shift of either sign")
    assert c.next_load({10e-6: -0.5e-3}) == pytest.approx(400e-6)
    assert c.next_load({10e-6: 0.5e-3}) == pytest.approx(400e-6)
    assert c.next_load({10e-6: 1e-3}) == pytest.approx(200e-6)
    assert c.next_load({10e-6: 0.01e-3}) == pytest.approx(2e-3)


def test_next_load_halves_the_log_range_between_too_little_and_too_much():
    # 10 uA moved 0.5 mV, 390 uA moved 116 mV: try their geometric mean, in either order
    for tried in ({10e-6: -0.5e-3, 390e-6: -116e-3}, {390e-6: -116e-3, 10e-6: -0.5e-3}):
        assert c.next_load(tried) == pytest.approx(math.sqrt(10e-6 * 390e-6))
    # the nearest loads on each side bound the range
    assert c.next_load({10e-6: 0.5e-3, 40e-6: 2e-3, 160e-6: 60e-3, 390e-6: 116e-3}) == pytest.approx(80e-6)


def test_next_load_scales_down_from_too_much():
    assert c.next_load({100e-6: 80e-3}) == pytest.approx(100e-6 * 5e-3 / 40e-3)


def test_next_load_stops_once_a_shift_is_in_the_window():
    assert c.next_load({10e-6: 35e-3}) is None
    assert c.next_load({10e-6: 0.5e-3, 62e-6: -12e-3}) is None


def test_next_load_refuses_what_cannot_scale():
    for tried in ({10e-6: 0.0}, {2e-3: 0.1e-3}, {0.0: 1e-3}, {10e-6: float("nan")}, {}):
        with pytest.raises(ValueError):
            c.next_load(tried)


def test_gate_level_uses_each_run_on_its_own_time_points():
    # twins on different time grids: each mean is taken over its own settled window
    first, second = twin(3.2e9, 1.74, step=2e-12), twin(3.2e9, 1.72, step=3e-12)
    gates = ("xvco.va", "xvco.vb")
    assert c.gate_level(second, gates) - c.gate_level(first, gates) == pytest.approx(-0.02, abs=1e-9)
