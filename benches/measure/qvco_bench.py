"""The oscillator's bench: band, bias, held VCTRL, coils and every next stage as load"""

# The QVCO benches share it: the start-up modes (benches/qvco_modes.py) and the phase noise
# (benches/qvco_pn.py). Its preamble comes from signoff's header and netlist, or from the kit
# for a hand run at tt; each start kicks both tanks from rest.

import math
import os
import pathlib
import re
import subprocess

from cells import KIT, KIT_CELLS

ROOT = pathlib.Path(__file__).resolve().parents[2]
KIT_LIBRARY = KIT / "libs.tech" / "combined" / "sky130.lib.spice"
CELL_LIBRARY = KIT_CELLS
CELLS = ["rq_bias", "rq_coil", "rq_qvco", "rq_buf", "rq_div2", "rq_divdummy", "rq_lpf"]

# starts: both tanks kicked to 0.3 V differential, Q delayed behind I by theta
AMPLITUDE_V = 0.3
F_NOMINAL_HZ = 3.2e9
L_HALF_H = 1e-9
KICK_S = 50e-12
PULSE_S = 5e-12
FIRST_STEP_S = 1e-13

# band 3 of 0..7, in the middle of the range
BAND = (1, 1, 0)

BENCH = """\
* supply
VDD VDD 0 {vdd}
VSS VSS 0 0

* controls from CMOS levels through 1 kOhm
VHIGH HIGH 0 {vdd}
XREN HIGH EN VSS sky130_fd_pr__res_high_po w=1 l=3
XRB0 @B0 B0 VSS sky130_fd_pr__res_high_po w=1 l=3
XRB1 @B1 B1 VSS sky130_fd_pr__res_high_po w=1 l=3
XRB2 @B2 B2 VSS sky130_fd_pr__res_high_po w=1 l=3

* bias
XBIAS VDD VSS EN NB_TAIL NB_CML NB_CP VMID VB_VAR VB_BUF VB_DIV VPTAT rq_bias

* control voltage held at the window centre as the pump's HOLD does, 10 kOhm, with the filter
XRHOLD VMID VCTRL VSS sky130_fd_pr__res_high_po w=1 l=30
XLPF VCTRL VC1 VSS rq_lpf

* oscillator and coils
XVCO VDD VSS IP IN QP QN VCTRL B0 B1 B2 EN NB_TAIL VB_VAR VPTAT rq_qvco
XLI IP IN VDD rq_coil
XLQ QP QN VDD rq_coil

* four output buffers into 20 fF sampler inputs
XB0 VDD VSS IP IN CK0 VB_BUF NB_CML rq_buf
XB180 VDD VSS IN IP CK180 VB_BUF NB_CML rq_buf
XB90 VDD VSS QP QN CK90 VB_BUF NB_CML rq_buf
XB270 VDD VSS QN QP CK270 VB_BUF NB_CML rq_buf
XS0 CK0 VSS sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
XS180 CK180 VSS sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
XS90 CK90 VSS sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
XS270 CK270 VSS sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

* divider on I, its dummy input on Q
XD2 VDD VSS IP IN DIV2 VB_DIV NB_CML rq_div2
XDD VDD VSS QP QN VB_DIV NB_CML rq_divdummy
* the TSPC chain's clock input, about 7 fF with its wiring, stands for rq_div16 behind the
* divider's CMOS output, which saves a quarter of the run's CPU
XDL DIV2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9

* top-level wire load estimates
CW1 DIV2 VSS 10f
CW3 VCTRL VSS 40f
CW4 VMID VSS 30f
CW5 NB_TAIL VSS 30f
CW6 NB_CML VSS 40f
CW7 VB_BUF VSS 30f
CW8 VB_DIV VSS 20f
CW9 VB_VAR VSS 20f
CW10 EN VSS 5f
CW11 B0 VSS 5f
CW12 B1 VSS 5f
CW13 B2 VSS 5f
"""

FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|singular matrix",
                     re.IGNORECASE | re.MULTILINE)

def bench_text():
    """The bench's instances with the band code filled in."""
    text = BENCH
    for index, bit in enumerate(BAND):
        text = text.replace(f"@B{index}", "HIGH" if bit else "VSS")
    return text


def setting(bench="qvco_modes"):
    """Header and netlist from signoff, or the kit's combined library for a hand run at tt.

    Returns the run folder, the deck preamble, the supply and the cells' netlist text.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "hand" / bench))
    folder.mkdir(parents=True, exist_ok=True)
    if header and netlist:
        preamble = f".include {header}\n.include {netlist}\n"
        return folder, preamble, float(os.environ["SIGNOFF_VDD"]), pathlib.Path(netlist).read_text()

    # hand run: nominal models, no mismatch
    lines = [f".lib {KIT_LIBRARY} tt", ".param vdd=1.8", ".temp 27"]
    cells = []
    for cell in CELLS:
        path = ROOT / "spice" / f"{cell}.spice"
        if not path.is_file():
            raise RuntimeError(f"{path} is missing")
        cells.append(path.read_text())
        lines.append(f".include {path}")
    if any("sky130_fd_sc_hd__" in text for text in cells):
        lines.append(f".include {CELL_LIBRARY}")
    return folder, "\n".join(lines) + "\n", 1.8, "\n".join(cells)


def run_ngspice(folder, name, deck):
    """Run one deck in batch mode; any ngspice error ends the bench."""
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", "-o", str(log_path), str(deck_path)],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = log_path.read_text() if log_path.is_file() else ""
    if result.returncode != 0 or FAILURE.search(log):
        tail = "\n".join(log.splitlines()[-15:])
        raise RuntimeError(f"ngspice failed on {name} (exit {result.returncode})\n{tail}")
    return log


def start_sources(theta_deg, suffix=""):
    """Charge pulses that start both tanks from rest at 0.3 V differential, Q delayed by theta.

    The kit's transistors keep internal body nodes that .ic cannot reach, and uic starts them
    at 0 V: the jolt through the PMOS bodies pushed the bias mirror's gate above VDD and starved
    every current for about 15 ns, long enough to stop the oscillator at ss. So each run starts
    from its operating point, tails on, and a tank kicked from rest holds its full voltage and
    no coil current, the state it passes at its peak. Q is kicked theta later in the cycle, or
    its negative theta - 180 deg later.
    """
    period = 1 / F_NOMINAL_HZ
    capacitance = 1 / ((2 * math.pi * F_NOMINAL_HZ) ** 2 * L_HALF_H)
    peak = AMPLITUDE_V / 2 * capacitance / PULSE_S
    sign = 1.0 if theta_deg % 360 < 180 else -1.0
    delay = (theta_deg % 180) / 360 * period
    lines = []
    for core, time, value in (("I", KICK_S, peak), ("Q", KICK_S + delay, sign * peak)):
        shape = f"PWL(0 0 {time:.6e} 0 {time + PULSE_S:.6e} {value:.6e} {time + 2 * PULSE_S:.6e} 0)"
        lines.append(f"IK{core}P{suffix} 0 {core}P{suffix} {shape}")
        lines.append(f"IK{core}N{suffix} {core}N{suffix} 0 {shape}")
    return "\n".join(lines) + "\n"
