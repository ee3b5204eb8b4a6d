"""Loop model parameters"""

import copy
import dataclasses
import json
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import noise
from model.params import Params  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params_tt.json"


@pytest.fixture
def data():
    with open(CASE, encoding="utf-8") as handle:
        return json.load(handle)


def test_provisional_set_reads(data):
    """The provisional set, typed in from the first loop's schematic figures at tt and from the
    plan, not measured by the model bench:
    - band curves read off the first loop's tuning plot at tt (qvco_tune, schematic) at 0.5, 0.95
      and 1.35 V (bands 3 and 4 also at 0.725 and 1.15 V), to about 4 MHz; band 0's top and band
      7's bottom are the overview's 3.597 and 2.766 GHz, and Kvco along the window spans its 156
      to 331 MHz/V (the Rhizo-Quad overview, Results);
    - VCTRL load 3.26 pF, reset pulse 224 ps, divider delay 822 ps and the QVCO's noise by source
      at 1 MHz (same section; the noise an estimate from .noise and impulse sensitivity);
    - R 10 kOhm, C1 100 pF, C2 1 pF and Icp 130 uA up and down with no leakage: the revised loop
      values (Rhizo-Quad architecture, Loop); the window 0.5 V to VDD - 0.45 V with 15 mV of
      hysteresis (same, Blocks, rq_vmon); VMID 0.95 V, rq_bias's design value at 1.8 V; HOLD's
      time constant 60 ns, so that both nodes come within 10 mV of VMID in the plan's 0.3 us;
    - the varactor pole at 3 MHz (same, Oscillator) with a step ratio of 2/3, the coupling of
      twice the varactor that the design review of the plan takes as its example (finding L11),
      since no step was measured;
    - freq_tc -9.2e-5 per kelvin: the 0.9 % fall from 27 to 125 C (same, Logic, Drift);
    - every noise entry from the model bench at tt on the drawn core's extraction: the QVCO's
      phase noise by group over 10 kHz to 100 MHz, the pump's noise with both currents on and
      off, each stage's edge jitter, rq_bias's noise on the varactor gates, the tail filter's node
      and the PTAT tap with their pushing gains, and the crystal as the architecture states it
      (Loop, jitter budget);
    - amp_codes 6, 7, 7, 7, 7, 8, 8, 8 for bands 000 to 111: the codes that hand searches of the
      amplitude code reached at tt in bands 000, 010, 011 and 111 (schematic, tail units scaled,
      detector threshold 0.55 V), the other bands interpolated.
    """
    print("reading the provisional parameters")
    params = Params.from_json(CASE)
    assert params.corner == "tt"
    assert params.ratio == 32
    assert params.icp == pytest.approx(130e-6)
    assert params.c_vctrl_node == pytest.approx(4.26e-12)
    assert sorted(params.bands) == list(range(8))
    assert params.bands[0][1][-1] == pytest.approx(3.597e9)
    assert params.bands[7][1][0] == pytest.approx(2.766e9)
    assert sorted(params.oscillator_sources) == ["coil", "core", "other", "tail", "varactor"]
    assert sorted(params.noise["edges"]) == ["buffer", "div2", "pfd", "refbuf", "tspc1", "tspc2", "tspc3", "tspc4"]
    assert params.noise["edges"]["buffer"]["side"] == "output"
    assert params.noise["edges"]["pfd"]["rate_hz"] == pytest.approx(params.fref)
    assert "typed in" in params.source
    assert params.amp_codes == (6, 7, 7, 7, 7, 8, 8, 8)


def test_round_trip(tmp_path):
    print("writing and reading back")
    params = Params.from_json(CASE)
    path = tmp_path / "p.json"
    params.to_json(path)
    assert Params.from_json(path) == params
    static = dataclasses.replace(params, varactor_pole=math.inf)
    static.to_json(path)
    assert math.isinf(Params.from_json(path).varactor_pole)


def test_every_field_required(data):
    print("dropping each field in turn")
    for name in data:
        if name == "source":
            continue
        broken = dict(data)
        del broken[name]
        with pytest.raises(ValueError, match=name):
            Params.from_dict(broken)


def test_extra_field_fails(data):
    data["icp"] = 1e-4
    with pytest.raises(ValueError, match="icp"):
        Params.from_dict(data)


@pytest.mark.parametrize("name, value", [
    ("c1", "100p"),
    ("c1", None),
    ("r", True),
    ("ratio", 32.0),
    ("fref", math.nan),
    ("fref", math.inf),
    ("c2", -1e-12),
    ("cvctrl", -1e-13),
    ("icp_down", 0.0),
    ("reset_pulse", 6e-9),
    ("window_low", 1.0),
    ("window_high", 2.0),
    ("kvco_dynamic_ratio", 0.0),
    ("varactor_pole", -1.0),
    ("corner", ""),
])
def test_garbled_value_fails(data, name, value):
    print(f"setting {name} to {value!r}")
    data[name] = value
    with pytest.raises(ValueError, match=name):
        Params.from_dict(data)


@pytest.mark.parametrize("codes", [
    [6, 7, 7, 7, 7, 8, 8],
    [6, 7, 7, 7, 7, 8, 8, 8, 8],
    [6, 7, 7, 7, 7, 8, 8, 16],
    [-1, 7, 7, 7, 7, 8, 8, 8],
    [6, 7, 7, 7.0, 7, 8, 8, 8],
    [6, 7, True, 7, 7, 8, 8, 8],
    [6, 7, "7", 7, 7, 8, 8, 8],
    {"0": 6},
    None,
])
def test_amp_codes_garbled_fails(data, codes):
    print(f"setting amp_codes to {codes!r}")
    data["amp_codes"] = codes
    with pytest.raises(ValueError, match="amp_codes"):
        Params.from_dict(data)


def test_amp_codes_index_is_the_band(data, tmp_path):
    data["amp_codes"] = [0, 1, 2, 3, 12, 13, 14, 15]
    params = Params.from_dict(data)
    params.to_json(tmp_path / "codes.json")
    read = Params.from_json(tmp_path / "codes.json")
    assert read.amp_codes[0] == 0 and read.amp_codes[4] == 12 and read.amp_codes[7] == 15


def test_bands_not_rising_in_vctrl_fail(data):
    data["bands"]["3"][0] = [0.5, 0.95, 0.725, 1.15, 1.35]
    with pytest.raises(ValueError, match=r"bands\[3\]"):
        Params.from_dict(data)


def test_band_not_monotonic_fails(data):
    data["bands"]["5"][1] = [2.9e9, 3.0e9, 2.95e9]
    with pytest.raises(ValueError, match=r"bands\[5\]"):
        Params.from_dict(data)


def test_band_code_out_of_range_fails(data):
    data["bands"]["8"] = data["bands"]["7"]
    with pytest.raises(ValueError, match="bands"):
        Params.from_dict(data)


def test_noise_keys_checked(data):
    print("checking the noise entries")
    for key in ("qvco", "pump", "edges", "reference", "vb_var", "nb_tail", "vptat"):
        broken = copy.deepcopy(data)
        del broken["noise"][key]
        with pytest.raises(ValueError, match=key):
            Params.from_dict(broken)
    broken = copy.deepcopy(data)
    broken["noise"]["tail"] = -123.0
    with pytest.raises(ValueError, match="tail"):
        Params.from_dict(broken)
    broken = copy.deepcopy(data)
    broken["noise"]["reference"]["crystal"] = [[1e4, -150.0], [1e3, -130.0]]
    with pytest.raises(ValueError, match="reference"):
        Params.from_dict(broken)


@pytest.mark.parametrize("where, value", [
    (("qvco", "core", "dbc_hz"), [-120.0]),
    (("qvco", "core", "offsets_hz"), "1e6"),
    (("pump", "on", "white_a2_hz"), -1e-22),
    (("pump", "off"), {"white_a2_hz": 1e-24}),
    (("edges", "pfd", "side"), "input"),
    (("edges", "pfd", "rate_hz"), 0.0),
    (("edges", "pfd", "white_s2"), float("nan")),
    (("edges", "buffer", "flicker_s2_hz"), [1e-30]),
])
def test_garbled_noise_entries_fail(data, where, value):
    broken = copy.deepcopy(data)
    entry = broken["noise"]
    for key in where[:-1]:
        entry = entry[key]
    entry[where[-1]] = value
    with pytest.raises(ValueError, match=where[0]):
        Params.from_dict(broken)


def test_noise_written_and_read_back(tmp_path):
    params = Params.from_json(CASE)
    params.to_json(tmp_path / "again.json")
    again = Params.from_json(tmp_path / "again.json")
    assert again.noise == params.noise


def test_set_without_noise_reads_but_gives_no_jitter(data, tmp_path):
    print("checking a set measured without its noise sources")
    data["noise"] = {}
    params = Params.from_dict(data)
    params.to_json(tmp_path / "quiet.json")
    assert Params.from_json(tmp_path / "quiet.json").noise == {}
    with pytest.raises(ValueError, match="without its noise"):
        noise.jitter_budget(params, 200e6)


def test_direct_construction_is_checked():
    params = Params.from_json(CASE)
    with pytest.raises(ValueError, match="c1"):
        dataclasses.replace(params, c1=-1e-12)


def test_not_json_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"corner": "tt", ')
    with pytest.raises(ValueError):
        Params.from_json(path)
