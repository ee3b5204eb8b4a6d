"""The schematic's wire loads against the drawn core's extraction"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import parasitics  # noqa: E402
from merge_fingers import parse_value  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "rq_qvco.spice"
SCHEMATIC = ROOT / "spice" / "rq_qvco.spice"


def schematic_wire_loads():
    """{(net, other): farads} of the CW lines of rq_qvco's schematic."""
    loads = {}
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("CW"):
            key = (words[1].upper(), words[2].upper())
            assert key not in loads, f"two wire loads on {key}"
            loads[key] = parse_value(words[3])
    return loads


def test_every_wire_load_is_within_ten_percent_of_the_extraction():
    print("checking each CW of rq_qvco against the extraction's capacitance on its nets")
    if not EXTRACTED.exists():
        pytest.fail("run `make layout` first: build/extracted/rq_qvco.spice is missing")
    nets = parasitics.schematic_nets(SCHEMATIC)
    expected = parasitics.wire_loads(parasitics.pair_caps(EXTRACTED), nets)
    loads = schematic_wire_loads()
    assert sorted(loads) == sorted(expected), "the wire loads join other nets than the extraction's"
    off = {pair: (loads[pair] * 1e15, expected[pair] * 1e15) for pair in expected
           if abs(loads[pair] / expected[pair] - 1) > 0.10}
    assert not off, f"wire loads more than 10 % from the extraction (schematic, extracted fF): {off}"
