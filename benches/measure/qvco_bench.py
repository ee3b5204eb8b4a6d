"""The oscillator's bench: band, amplitude code, bias, held VCTRL, coils and every next stage as load"""

# The QVCO benches share it: the start-up modes (benches/qvco_modes.py) and the phase noise
# (benches/qvco_pn.py). Its preamble comes from signoff's header and netlist, or from the kit
# for a hand run at tt; each start kicks both tanks from rest. Every oscillator bench also
# takes from here the amplitude code that rq_ctrl's search reaches at its corner and band.

import math
import os
import pathlib
import re
import resource
import subprocess

import numpy as np

from cells import KIT, KIT_CELLS, kit_cells_for, laid_out, subcircuits
from measure import amplitude, detector, waveform
from measure.session import FAILURE, Session
from measure.tank import half_swing

ROOT = pathlib.Path(__file__).resolve().parents[2]
KIT_LIBRARY = KIT / "libs.tech" / "combined" / "sky130.lib.spice"
CELL_LIBRARY = KIT_CELLS
CELLS = ["rq_bias", "rq_coil", "rq_qvco", "rq_buf", "rq_div2", "rq_divdummy", "rq_lpf", "rq_amp"]

# starts: both tanks kicked to 0.3 V differential, Q delayed behind I by theta
AMPLITUDE_V = 0.3
F_NOMINAL_HZ = 3.2e9
L_HALF_H = 1e-9
KICK_S = 50e-12
PULSE_S = 5e-12
FIRST_STEP_S = 1e-13

# band 3 of 0..7, in the middle of the range
BAND = (1, 1, 0)

# the amplitude search's trials: the wanted start kicked to about the swing that the search aims
# at, 0.5 V a side, and read over the last TRIAL_WINDOW_S of TRIAL_STOP_S. Against trials of 30 ns,
# the read swing is within 2.2 mV from 6 ns on at tt and ss (codes near the threshold, hand runs
# on the extraction); a kick of 0.3 V needed 10 ns for the same.
TRIAL_STOP_S = 7e-9
TRIAL_WINDOW_S = 2e-9
TRIAL_STEP_S = 10e-12
TRIAL_KICK_V = 1.0
TANKS = ["ip", "in", "qp", "qn"]

BENCH = """\
* supply
VDD VDD 0 {vdd}
VSS VSS 0 0

* controls from CMOS levels through 1.3 kOhm of kit resistor, as from the logic: enable, band,
* amplitude code and HOLD (high while the loop is open, which bypasses the tail filter)
VHIGH HIGH 0 {vdd}
XREN HIGH EN VSS sky130_fd_pr__res_high_po w=1 l=3
XRB0 @B0 B0 VSS sky130_fd_pr__res_high_po w=1 l=3
XRB1 @B1 B1 VSS sky130_fd_pr__res_high_po w=1 l=3
XRB2 @B2 B2 VSS sky130_fd_pr__res_high_po w=1 l=3
XRA0 @A0 A0 VSS sky130_fd_pr__res_high_po w=1 l=3
XRA1 @A1 A1 VSS sky130_fd_pr__res_high_po w=1 l=3
XRA2 @A2 A2 VSS sky130_fd_pr__res_high_po w=1 l=3
XRA3 @A3 A3 VSS sky130_fd_pr__res_high_po w=1 l=3
XRHOLD @HOLD HOLD VSS sky130_fd_pr__res_high_po w=1 l=3

* bias
XBIAS VDD VSS EN NB_TAIL NB_CML NB_CP VMID VB_VAR VB_BUF VB_DIV VPTAT VAMP rq_bias

* control voltage held at the window centre as the pump's HOLD does, 10 kOhm, with the filter
XRHC VMID VCTRL VSS sky130_fd_pr__res_high_po w=1 l=30
XLPF VCTRL VC1 VSS rq_lpf

* oscillator and coils
XVCO VDD VSS IP IN QP QN VCTRL B0 B1 B2 A0 A1 A2 A3 EN HOLD NB_TAIL VB_VAR VPTAT rq_qvco
XLI IP IN VDD rq_coil
XLQ QP QN VDD rq_coil

* the amplitude detector on the four tank nodes, its clock held low through a kit resistor
XAMP VDD VSS IP IN QP QN CKA EN AMPHI VB_BUF VAMP NB_CML rq_amp
XRCK CKA VSS VSS sky130_fd_pr__res_high_po w=1 l=3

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
CW14 A0 VSS 5f
CW15 A1 VSS 5f
CW16 A2 VSS 5f
CW17 A3 VSS 5f
CW18 HOLD VSS 5f
CW19 VAMP VSS 10f
"""

def bench_text(code, hold, band=BAND, sources=False):
    """The bench's instances with the band bits, the amplitude code and HOLD filled in; with
    sources, the code comes from sources VA0..VA3 that a session's alter lines set."""
    text = BENCH
    for index, bit in enumerate(band):
        text = text.replace(f"@B{index}", "HIGH" if bit else "VSS")
    levels = amplitude.code_levels(code, 1.0)
    for index, level in enumerate(levels):
        text = text.replace(f"@A{index}", f"A{index}S" if sources else "HIGH" if level else "VSS")
    if sources:
        text += "* the code's levels, set by alter\n" + "".join(
            f"VA{index} A{index}S VSS {{{level} * vdd}}\n" for index, level in enumerate(levels))
    return text.replace("@HOLD", "HIGH" if hold else "VSS")


def setting(bench="qvco_modes"):
    """Header and netlist from signoff, or the kit's combined library for a hand run at tt.

    Returns the run folder, the deck preamble, the supply and the cells' netlist text.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "hand" / bench))
    folder.mkdir(parents=True, exist_ok=True)
    if header and netlist:
        # cells that the netlist does not hold (rq_amp until signoff lists it) from spice/, and the
        # kit's cells as ngspice simulates them, laid out
        text = laid_out(pathlib.Path(netlist).read_text())
        held = {name.lower() for name in subcircuits(text)}
        lines = [f".include {header}", f".include {netlist}"]
        for cell in CELLS:
            if cell not in held:
                path = ROOT / "spice" / f"{cell}.spice"
                lines.append(f".include {path}")
                text += "\n" + path.read_text()
        return folder, "\n".join(lines) + "\n", float(os.environ["SIGNOFF_VDD"]), text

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
    # wait4 gives this run's own CPU time, also while another runs beside it
    process = subprocess.Popen(["ngspice", "-b", "-o", str(log_path), str(deck_path)], cwd=folder,
                               stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text() if log_path.is_file() else ""
    if process.returncode != 0 or FAILURE.search(log):
        tail = "\n".join(log.splitlines()[-15:])
        raise RuntimeError(f"ngspice failed on {name} (exit {process.returncode})\n{tail}")
    print(f"run {name}: {(usage.ru_utime + usage.ru_stime) / 60:.2f} CPU minutes", flush=True)
    return log


def child_cpu_s():
    """CPU seconds of every child process that has ended so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def start_sources(theta_deg, suffix="", amplitude_v=AMPLITUDE_V):
    """Charge pulses that start both tanks from rest at amplitude_v differential (0.3 V unless
    given), Q delayed by theta.

    The kit's transistors keep internal body nodes that .ic cannot reach, and uic starts them
    at 0 V: the jolt through the PMOS bodies pushed the bias mirror's gate above VDD and starved
    every current for about 15 ns, long enough to stop the oscillator at ss. So each run starts
    from its operating point, tails on, and a tank kicked from rest holds its full voltage and
    no coil current, the state it passes at its peak. Q is kicked theta later in the cycle, or
    its negative theta - 180 deg later.
    """
    lines = []
    for core, points in zip("IQ", kick_points(theta_deg, amplitude_v)):
        shape = f"PWL({points})"
        lines.append(f"IK{core}P{suffix} 0 {core}P{suffix} {shape}")
        lines.append(f"IK{core}N{suffix} {core}N{suffix} 0 {shape}")
    return "\n".join(lines) + "\n"


def kick_commands(theta_deg, amplitude_v=AMPLITUDE_V):
    """alter lines that move start_sources' kicks to another start in a session."""
    commands = []
    for core, points in zip("iq", kick_points(theta_deg, amplitude_v)):
        commands += [f"alter @ik{core}{side}[pwl] = [ {points} ]" for side in "pn"]
    return commands


def kick_points(theta_deg, amplitude_v):
    """The PWL points of the I and the Q kick."""
    points = []
    for value, time in kick_shapes(theta_deg, amplitude_v):
        points.append(f"0 0 {time:.6e} 0 {time + PULSE_S:.6e} {value:.6e} {time + 2 * PULSE_S:.6e} 0")
    return points


def kick_shapes(theta_deg, amplitude_v):
    """Peak current and start time of the I and the Q kick, as start_sources shapes them."""
    period = 1 / F_NOMINAL_HZ
    capacitance = 1 / ((2 * math.pi * F_NOMINAL_HZ) ** 2 * L_HALF_H)
    peak = amplitude_v / 2 * capacitance / PULSE_S
    sign = 1.0 if theta_deg % 360 < 180 else -1.0
    delay = (theta_deg % 180) / 360 * period
    return (peak, KICK_S), (sign * peak, KICK_S + delay)


# ---- the amplitude code that the calibration reaches

def mean_swing(data, names, start, stop):
    """Mean over the named nodes of half the peak-to-peak swing from start to stop."""
    if not names:
        raise ValueError("no nodes named")
    missing = [name for name in names if name not in data]
    if missing:
        raise ValueError(f"no waveform for {', '.join(missing)}")
    return float(np.mean([half_swing(*data[name], start, stop) for name in names]))


def settled_swing(path, stop, window=TRIAL_WINDOW_S, names=TANKS):
    """Mean half swing of the four tank nodes over the last window of a run that reached stop."""
    data = waveform.read_wrdata(str(path), names)
    end = float(data[names[0]][0][-1])
    if end < 0.999 * stop:
        raise ValueError(f"{path} stops at {end:.3e} s, before {stop:.3e} s")
    return mean_swing(data, names, stop - window, stop)


def find_code(trial, threshold_v, say):
    """The code that rq_ctrl's binary search reaches, printing the threshold and every trial."""
    say(f"amplitude threshold {threshold_v:.4f} V of single-ended swing")
    code, trials = amplitude.search(trial, threshold_v)
    for candidate, swing in trials:
        verdict = "AMPHI high, bit dropped" if swing > threshold_v else "kept"
        say(f"amplitude trial: code {candidate:2d} swings {swing:.4f} V, {verdict}")
    swings = dict(trials)
    say(f"amplitude code found: {code}" + (f", {swings[code]:.4f} V in its trial" if code in swings else ""))
    print(f"amp_threshold_v = {threshold_v:.4f}")
    print(f"amp_code = {code}")
    return code


def code_commands(code, vdd, sources=("va0", "va1", "va2", "va3")):
    """alter lines that set the code's sources to CMOS levels."""
    return [f"alter {source} dc = {level:g}" for source, level in zip(sources, amplitude.code_levels(code, vdd))]


def session_trials(session, vdd, threshold_v, say, stop, step, first_step=None):
    """The code found by trials run in a session whose deck holds HOLD high and the code's sources
    VA0..VA3; each trial is one transient from the operating point to stop."""
    def trial(code):
        name = f"trial_{code:02d}"
        path = session.folder / f"{name}.txt"
        before = session.cpu_s()
        session.send(code_commands(code, vdd) + [
            f"tran {first_step or step:g} {stop:g} 0 {step:g}",
            f"wrdata {path.name} {' '.join(f'v({node})' for node in TANKS)}",
            "destroy all"])
        say(f"trial {name}: {(session.cpu_s() - before) / 60:.2f} CPU minutes")
        return settled_swing(path, stop)

    return find_code(trial, threshold_v, say)


def threshold(folder, preamble, vdd, say):
    """rq_amp's threshold at the corner (benches/measure/detector.py), with its CPU minutes."""
    fref = float(os.environ.get("SIGNOFF_FREF_MHZ", "100")) * 1e6
    before = child_cpu_s()
    value = detector.threshold_v(folder, preamble, vdd, fref)
    say(f"the threshold run took {(child_cpu_s() - before) / 60:.2f} CPU minutes")
    return value


def bench_code(folder, preamble, vdd, say, band=BAND, stop=TRIAL_STOP_S):
    """The code that the calibration reaches in a band of the modes' bench: the threshold, then
    trials with HOLD high and VCTRL at VMID, the wanted start kicked from the operating point."""
    session, code = bench_search(folder, preamble, vdd, say, band, stop)
    session.close()
    return code


def bench_search(folder, preamble, vdd, say, band=BAND, stop=TRIAL_STOP_S):
    """bench_code's threshold and trials, returning the open session at the found code with its
    code sources set, and the code. The session's kicks are start_sources'; the caller closes it."""
    value = threshold(folder, preamble, vdd, say)
    deck = (f"qvco amplitude trials\n{preamble}{bench_text(0, True, band, sources=True)}\n"
            f"* start\n{start_sources(90, amplitude_v=TRIAL_KICK_V)}.options klu\n.end\n")
    session = Session(folder, "trials", deck)
    try:
        session.send(["set num_threads=1", "set wr_singlescale"])
        code = session_trials(session, vdd, value, say, stop, TRIAL_STEP_S, FIRST_STEP_S)
        session.send(code_commands(code, vdd))
    except BaseException:
        session.close()
        raise
    return session, code


# ---- a plain deck run by a command bench

def command_deck(path, params=None, control=None):
    """The deck at path, as a command bench runs it, in text.

    Under signoff the deck's .lib lines give way to $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and its
    .include lines stay (made absolute) only for cells that the netlist does not hold; a hand run
    takes the kit's typical models at 1.8 V and 27 C. params sets values on the deck's .param
    lines, every one of which must be there; control, when given, takes the place of the deck's
    .control block. Kit standard cells that the deck uses come as laid out.
    """
    path = pathlib.Path(path)
    lines = path.read_text().splitlines()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        cells = laid_out(pathlib.Path(netlist).read_text())
        preamble = [f".include {header}", f".include {netlist}"]
    else:
        cells = ""
        preamble = [f".lib {KIT_LIBRARY} tt", ".param vdd=1.8", ".temp 27"]
    provided = {name.lower() for name in subcircuits(cells)}

    # models and cells
    body, wanted = [], dict(params or {})
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            continue
        if keyword == ".include":
            target = (path.parent / words[1]).resolve()
            if target.stem.lower() not in provided:
                body.append(f".include {target}")
                cells += target.read_text() if target.is_file() else ""
            continue
        if keyword == ".param":
            for name in list(wanted):
                line, count = re.subn(rf"\b{name}\s*=\s*[^\s]+", f"{name}={wanted[name]:g}", line)
                if count:
                    del wanted[name]
        body.append(line)
    if wanted:
        raise RuntimeError(f"{path.name} has no .param line for {', '.join(wanted)}")

    # the control block, one ngspice thread
    text = "\n".join(body)
    if control is not None:
        start, end = text.find(".control"), text.find(".endc")
        if start < 0 or end < start:
            raise RuntimeError(f"{path.name} has no .control block")
        text = text[:start] + control.strip() + text[end + len(".endc"):]
    text = text.replace(".control", ".control\nset num_threads=1", 1)
    standard = kit_cells_for(cells + text)
    return "\n".join([lines[0], *preamble, standard, text]) + "\n"


def code_params(code, hold):
    """The deck parameters a0..a3 and hold for a code and HOLD, each 0 or 1."""
    levels = amplitude.code_levels(code, 1.0)
    return {**{f"a{bit}": level for bit, level in enumerate(levels)}, "hold": 1.0 if hold else 0.0}


def deck_control(path):
    """The commands of a deck's .control block, continuation lines joined, comments dropped."""
    text = pathlib.Path(path).read_text()
    start, end = text.find(".control"), text.find(".endc")
    if start < 0 or end < start:
        raise RuntimeError(f"{pathlib.Path(path).name} has no .control block")
    commands = []
    for line in text[start + len(".control"):end].splitlines():
        if line.startswith("+") and commands:
            commands[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            commands.append(line.strip())
    return commands


def deck_session(folder, deck, preamble, vdd, say, stop, step, measure=True, trial_setup=(),
                 measure_setup=()):
    """A plain deck's bench in one session: the threshold, the search's trials with HOLD high
    (each a transient to stop from the deck's own start, after the trial_setup commands), then,
    with measure, the deck's own control at the found code with HOLD low after measure_setup.
    Returns the code and what the control printed."""
    value = threshold(folder, preamble, vdd, say)
    session = Session(folder, pathlib.Path(deck).stem, command_deck(deck, code_params(0, True), ""))
    try:
        session.send(["set num_threads=1", "set wr_singlescale", *trial_setup])
        code = session_trials(session, vdd, value, say, stop, step)
        if not measure:
            return code, ""
        before = session.cpu_s()
        printed = session.send(code_commands(code, vdd) + ["alter vhold dc = 0", "unset wr_singlescale",
                                                           *measure_setup] + deck_control(deck))
        say(f"the measurement at code {code} took {(session.cpu_s() - before) / 60:.2f} CPU minutes")
        return code, printed
    finally:
        session.close()


def run_folder(bench):
    """$SIGNOFF_DIR, or build/hand/BENCH for a hand run, made."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "hand" / bench))
    folder.mkdir(parents=True, exist_ok=True)
    return folder
