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
    """{net: farads} of the CW lines of rq_qvco's schematic."""
    loads = {}
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("CW"):
            assert words[2] == "VSS", line
            assert words[1].upper() not in loads, f"two wire loads on {words[1]}"
            loads[words[1].upper()] = parse_value(words[3])
    return loads


def test_every_wire_load_is_within_ten_percent_of_the_extraction():
    print("checking each CW of rq_qvco against its net's extracted capacitance")
    if not EXTRACTED.exists():
        pytest.fail("run `make layout` first: build/extracted/rq_qvco.spice is missing")
    caps = parasitics.net_caps(EXTRACTED)
    loads = schematic_wire_loads()
    nets = [net for net in parasitics.schematic_nets(SCHEMATIC) if net not in ("VDD", "VSS")]
    assert sorted(loads) == sorted(nets), "every net but the supplies needs one wire load"
    off = {net: (loads[net] * 1e15, caps[net] * 1e15) for net in nets
           if abs(loads[net] / caps[net] - 1) > 0.10}
    assert not off, f"wire loads more than 10 % from the extraction (schematic, extracted fF): {off}"
