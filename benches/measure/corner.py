"""The corner that signoff sets in the environment"""

import os
import re
from pathlib import Path

RATIO = 32
# VCTRL's window: the monitor's low threshold, and the headroom it keeps below VDD
WINDOW_LOW_V = 0.5
WINDOW_HEADROOM_V = 0.45

# a hand run outside signoff: typical models at 1.8 V, 27 C and 100 MHz
HAND_RUN = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8",
            "SIGNOFF_TEMP": "27", "SIGNOFF_FREF_MHZ": "100"}


class Corner:
    """Name, process, supply, temperature and reference of one corner, and the target, periods
    and VCTRL window that follow from them.

    A hand run takes HAND_RUN's value for each setting that signoff has not set. With
    signoff=True every setting must be set, and so must the header, the netlist and the run
    folder, which is made.
    """

    def __init__(self, environment=None, signoff=False):
        environment = os.environ if environment is None else environment
        settings = dict(environment) if signoff else {**HAND_RUN, **environment}
        try:
            self.name = settings["SIGNOFF_CORNER"]
            self.process = settings.get("SIGNOFF_PROCESS", "tt")
            self.vdd = float(settings["SIGNOFF_VDD"])
            self.temp = float(settings["SIGNOFF_TEMP"])
            self.fref = float(settings["SIGNOFF_FREF_MHZ"]) * 1e6
            if signoff:
                self.header = Path(settings["SIGNOFF_HEADER"])
                self.netlist = Path(settings["SIGNOFF_NETLIST"])
                self.folder = Path(settings["SIGNOFF_DIR"])
        except KeyError as error:
            raise RuntimeError(f"{error.args[0]} is not set; run through signoff") from None
        except ValueError as error:
            raise RuntimeError(f"a corner setting is not a number: {error}") from None
        if signoff:
            for path in (self.header, self.netlist):
                if not path.is_file():
                    raise RuntimeError(f"{path} is missing")
            self.folder.mkdir(parents=True, exist_ok=True)
        self.ratio = RATIO
        self.target = RATIO * self.fref
        self.tvco = 1 / self.target
        self.tref = 1 / self.fref
        self.window = (WINDOW_LOW_V, self.vdd - WINDOW_HEADROOM_V)


def netlist_source(text, header=""):
    """Which cells of signoff's netlist are extractions, from its "* CELL, extracted by the
    project" lines, and whether signoff's header brings the kit's standard cells as laid out:
    "rq_qvco extracted, every other cell schematic, the kit's standard cells as laid out", or
    "every cell schematic, the kit's standard cells from its plain SPICE"."""
    if ".subckt" not in text.lower():
        raise RuntimeError("the netlist holds no subcircuit")
    drawn = sorted(set(re.findall(r"^\* (\w+), extracted by the project\s*$", text, re.MULTILINE)))
    cells = f"{', '.join(drawn)} extracted, every other cell schematic" if drawn else "every cell schematic"
    laid_out = re.search(r"^\.include\s+\"?\S*/kit_cells\.spice\"?\s*$", header, re.MULTILINE)
    return f"{cells}, the kit's standard cells {'as laid out' if laid_out else 'from its plain SPICE'}"


def signoff_source():
    """netlist_source of the netlist and header that signoff gives this run."""
    corner = Corner(signoff=True)
    return netlist_source(corner.netlist.read_text(), corner.header.read_text())
