# Netlist text helpers

import os
import re
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT_CELLS = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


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


def kit_cells_for(text, extra=()):
    """Kit standard cells that the text (or extra) instantiates but does not define."""
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text)) | set(extra)
    missing = sorted(used - set(subcircuits(text)))
    if not missing:
        return ""
    library = subcircuits(KIT_CELLS.read_text())
    absent = [name for name in missing if name not in library]
    if absent:
        raise SystemExit(f"kit cells not found in {KIT_CELLS}: {absent}")
    return "\n".join(library[name] for name in missing)
