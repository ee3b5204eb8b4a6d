"""The shortest RESET_B pulse that clears a kit flip-flop in the PFD's state"""

# A hand bench outside signoff: a dfrtp_1 as laid out clocks D = VDD in, and with its clock still
# high RESET_B falls for a while from a kit inv_2 that drives a second flip-flop's pin too, as
# rq_pfd's reset does. The pulse clears the flip-flop when Q stays low until the clock falls; a
# pulse that clears only the slave lets Q rise again. The width is read at VDD / 2 on RESET_B.

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from cells import KIT, kit_cells_for

KIT_MODELS = KIT / "libs.tech" / "combined" / "sky130.lib.spice"
# the source's pulse width searched, and how finely
LOW_PS = 20.0
HIGH_PS = 1000.0
RESOLUTION_PS = 4.0

DECK = """reset minimum: a dfrtp_1 reset with its clock high and D at VDD
.lib {models} {process}
.temp {temp:g}
{cells}
VDD VDD 0 {vdd:g}
* clock through two kit inverters, high from about 1.1 ns to 6.1 ns
VCS CS 0 pulse(0 {vdd:g} 1n 80p 80p 5n 20n)
XC1 CS 0 0 VDD VDD CB sky130_fd_sc_hd__inv_1
XC2 CB 0 0 VDD VDD CLK sky130_fd_sc_hd__inv_2
* RESET_B from a kit inv_2 into two flip-flops' pins
VRS RS 0 pulse(0 {vdd:g} 2.5n 80p 80p {width_ps:g}p 20n)
XR RS 0 0 VDD VDD RB sky130_fd_sc_hd__inv_2
XF CLK VDD RB 0 0 VDD VDD Q sky130_fd_sc_hd__dfrtp_1
XF2 CLK VDD RB 0 0 VDD VDD Q2 sky130_fd_sc_hd__dfrtp_1
XL Q 0 0 VDD VDD QB sky130_fd_sc_hd__inv_1
.control
set num_threads=1
tran 2p 5.9n 0 10p
meas tran rb_fall when v(RB)={half:g} fall=1
meas tran rb_rise when v(RB)={half:g} rise=1
meas tran q_before find v(Q) at=2.4n
meas tran q_end find v(Q) at=5.8n
.endc
.end
"""


def deck(process, vdd, temp, width_ps):
    cells = kit_cells_for("sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2")
    return DECK.format(models=KIT_MODELS, process=process, temp=temp, cells=cells, vdd=vdd,
                       width_ps=width_ps, half=vdd / 2)


def measured(log, names=("rb_fall", "rb_rise", "q_before", "q_end")):
    """The named measures of an ngspice log; raises on any that is missing or failed."""
    values = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            raise ValueError(f"ngspice gave no {name}")
        values[name] = float(match.group(1))
    return values


def trial(process, vdd, temp, width_ps, folder):
    """(RESET_B's low width in s, True when the flip-flop stayed clear) for one source width."""
    path = Path(folder) / "reset_minimum.sp"
    path.write_text(deck(process, vdd, temp, width_ps))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    if result.returncode:
        raise RuntimeError(f"ngspice exited with {result.returncode}: {result.stderr[-500:]}")
    values = measured(result.stdout)
    if values["q_before"] < vdd / 2:
        raise RuntimeError("Q was low before the reset: the flip-flop did not take D")
    return values["rb_rise"] - values["rb_fall"], values["q_end"] < vdd / 2


def shortest(clears, low=LOW_PS, high=HIGH_PS, resolution=RESOLUTION_PS):
    """The shortest source width that clears, by bisection: clears(width) gives (low width,
    cleared). Returns the low width of the shortest clearing trial; raises when low already
    clears or high does not."""
    if clears(low)[1]:
        raise ValueError(f"a {low:g} ps pulse already clears: widen the search")
    found = clears(high)
    if not found[1]:
        raise ValueError(f"a {high:g} ps pulse does not clear")
    while high - low > resolution:
        middle = (low + high) / 2
        result = clears(middle)
        if result[1]:
            high, found = middle, result
        else:
            low = middle
    return found[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("points", nargs="+", help="PROCESS:VDD:TEMP, such as ss:1.71:-40")
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        for point in args.points:
            try:
                process, vdd, temp = point.split(":")
                vdd, temp = float(vdd), float(temp)
            except ValueError:
                raise SystemExit(f"not PROCESS:VDD:TEMP: {point}") from None
            width = shortest(lambda source: trial(process, vdd, temp, source, folder))
            print(f"reset_minimum: {process} {vdd:g} V {temp:g} C: RESET_B low for {width * 1e12:.0f} ps clears "
                  f"the flip-flop, within {RESOLUTION_PS:g} ps", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
