# Netlist text helpers

import os
import re
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
# the kit's standard cells as laid out, which `make cells` extracts; signoff's header includes the
# same file ahead of its netlist, whose plain copies of these cells ngspice then ignores
KIT_CELLS = Path(__file__).resolve().parents[1] / "build" / "extracted" / "kit_cells.spice"
PREFIX = "sky130_fd_sc_hd__"


def subcircuits(text):
    """Map each subcircuit name in a netlist text to its lines."""
    found, current, lines = {}, None, []
    for line in text.splitlines():
        head = line.split()
        if head and head[0].lower() == ".subckt":
            current, lines = head[1], [line]
        elif current is not None:
            lines.append(line)
            if head and head[0].lower() == ".ends":
                found[current] = "\n".join(lines)
                current = None
    return found


def laid_out_library():
    """{name: lines} of the kit's standard cells as laid out."""
    if not KIT_CELLS.is_file():
        raise SystemExit(f"{KIT_CELLS} is missing: run make cells")
    return subcircuits(KIT_CELLS.read_text())


def kit_cells_for(text, extra=()):
    """Kit standard cells, as laid out, that the text (or extra) instantiates but does not define."""
    used = set(re.findall(rf"\b({PREFIX}\w+)", text)) | set(extra)
    missing = sorted(used - set(subcircuits(text)))
    if not missing:
        return ""
    library = laid_out_library()
    absent = [name for name in missing if name not in library]
    if absent:
        raise SystemExit(f"kit cells not found in {KIT_CELLS}: {absent}")
    return "\n".join(library[name] for name in missing)


def laid_out(text):
    """The netlist text with every definition of a kit standard cell replaced by the cell as laid
    out, which is what ngspice simulates under signoff's header: a reading of the text then
    matches the simulation."""
    library = laid_out_library()
    lines, skipping = [], False
    for line in text.splitlines():
        head = line.split()
        if not skipping and len(head) > 1 and head[0].lower() == ".subckt" and head[1].startswith(PREFIX):
            if head[1] not in library:
                raise SystemExit(f"kit cell {head[1]} not found in {KIT_CELLS}")
            lines.append(library[head[1]])
            skipping = True
        elif skipping:
            skipping = not (head and head[0].lower() == ".ends")
        else:
            lines.append(line)
    if skipping:
        raise ValueError("a kit cell's .subckt has no .ends")
    return "\n".join(lines)
