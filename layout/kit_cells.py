"""The kit's standard cells as laid out"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
SCHEMATIC = KIT / "spice" / "sky130_fd_sc_hd.spice"
BUILD = ROOT / "build" / "extracted"
CONFIG = ROOT / "build" / "cells" / "kit_cells.toml"
LIBRARY = BUILD / "kit_cells.spice"

# every standard cell that a cell of spice/ or a bench instantiates
CELLS = ("inv_1", "inv_2", "inv_4", "buf_1", "nand2_1", "nand2_2", "nor2_1", "a21oi_2", "dfrtp_1",
         "dfxtp_1")
PREFIX = "sky130_fd_sc_hd__"

# signoff's extraction needs a configuration that lists the cells, their SPICE and their layout;
# the corners only make it valid
CONFIG_TEXT = """# written by layout/kit_cells.py: the kit's standard cells for `signoff extract`
kind = "models"
kit = "sky130"

[models]
no_liberty = "only extracted here, never judged"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40

[library]
cells = [{cells}]
schematic = "{schematic}"
layout = "{layout}/{{cell}}.mag"
parasitics = "c"
"""


def say(text):
    print(f"kit_cells: {text}", flush=True)


def subcircuit(text, name):
    """The lines of one .subckt, from its header to its .ends."""
    match = re.search(rf"^\.subckt {name}\s.*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    return match.group(0)


def ports(text):
    return text.splitlines()[0].split()[2:]


def check(name, extracted, schematic):
    """An extraction that keeps the kit's ports in order, carries junction areas on every
    transistor and has wiring capacitance."""
    if ports(extracted) != ports(schematic):
        raise ValueError(f"{name}: ports {ports(extracted)} differ from the kit's {ports(schematic)}")
    devices = [line for line in extracted.splitlines() if line.startswith("X")]
    if not devices:
        raise ValueError(f"{name}: no transistor extracted")
    bare = [line.split()[0] for line in devices if not re.search(r"\bad=\S+.*\bas=\S+", line)]
    if bare:
        raise ValueError(f"{name}: transistors without junction areas: {bare}")
    if not any(line.startswith("C") for line in extracted.splitlines()):
        raise ValueError(f"{name}: no wiring capacitance extracted")


def main():
    names = [PREFIX + cell for cell in CELLS]
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(CONFIG_TEXT.format(cells=", ".join(f'"{name}"' for name in names),
                                         schematic=SCHEMATIC, layout=KIT / "mag"))

    # extract each cell from its layout, capacitance only
    for name in names:
        (BUILD / f"{name}.spice").unlink(missing_ok=True)
    say(f"extracting {len(names)} cells")
    result = subprocess.run(["signoff", "extract", str(CONFIG.relative_to(ROOT)), *names], cwd=ROOT)
    if result.returncode:
        say(f"signoff extract exited with {result.returncode}")
        return 1

    # one library of them, checked against the kit's SPICE
    kit = SCHEMATIC.read_text()
    texts = [f"* The kit's standard cells as laid out: Magic's capacitance extraction of each cell's layout\n"
             f"* in {KIT / 'mag'}, written by layout/kit_cells.py. Do not edit."]
    for name in names:
        path = BUILD / f"{name}.spice"
        if not path.is_file():
            say(f"{path} was not written")
            return 1
        extracted = subcircuit(path.read_text(), name)
        check(name, extracted, subcircuit(kit, name))
        texts.append(extracted)
        say(f"{name}: {sum(line.startswith('X') for line in extracted.splitlines())} transistors, "
            f"{sum(line.startswith('C') for line in extracted.splitlines())} capacitors")
    LIBRARY.write_text("\n\n".join(texts) + "\n")
    say(f"wrote {LIBRARY.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
