"""The closed loop's deck on transistors: netlist, reference, controls, presets and runner"""

# The whole-loop benches share these: the loop on transistors (benches/lock.py), the acquisition
# from a phase offset (benches/acquire.py) and the loop bench's settling run and twin runs
# (benches/settling.py, benches/twins.py), each on a corner from measure.corner.

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from cells import KIT, kit_cells_for, subcircuits

from . import waveform

ROOT = Path(__file__).resolve().parents[2]
KIT_MODELS = KIT / "libs.tech" / "combined" / "sky130.lib.spice"
CELLS = ["rq_bias", "rq_coil", "rq_qvco", "rq_buf", "rq_div2", "rq_divdummy", "rq_div16",
         "rq_pfd", "rq_cp", "rq_lpf", "rq_vmon", "rq_amp"]
STEPS_PER_CYCLE = 50
PRE_RUN = 40e-9
PRE_SKIP = 15e-9
TANK_AMPLITUDE = 0.5
COIL_HENRY = 2e-9
SET_TOLERANCE = 300e-6
TOP = ROOT / "spice" / "rq_pll.spice"
# the pump's ammeter: a 0 V source from rq_cp's OUT, on a net of its own, to the net OUT drove
AMMETER = "VICP"
PUMP_NET = "CPOUT"
# The PFD's flip-flops are bistable at the operating point, and the solver may leave one set
# (DN on at tt once PHOK joined rq_pfd), which pumps 0.2 to 0.5 pC in the first cycles of a
# preset run: their reset is held low while the start is solved.
PFD_RESET = "xpll.xpfd.rb"


def subcircuit_ports(text, name):
    """The ports of a subcircuit, parameters left out."""
    found = subcircuits(text).get(name)
    if found is None:
        raise ValueError(f"no subcircuit {name}")
    head = logical_lines(found)[0].split()
    return [port for port in head[2:] if "=" not in port]


def with_ammeter(top, cells):
    """rq_pll with the ammeter between rq_cp's OUT and the filter node; the cells are unchanged."""
    out = [port.upper() for port in subcircuit_ports(cells, "rq_cp")].index("OUT")
    pll = subcircuits(top).get("rq_pll")
    if pll is None:
        raise ValueError("no rq_pll in the top netlist")
    lines, found = [], []
    for line in logical_lines(pll):
        fields = line.split()
        if fields and fields[0][0] in "xX" and [f for f in fields[1:] if "=" not in f][-1].lower() == "rq_cp":
            found.append(fields[1 + out])
            fields[1 + out] = PUMP_NET
            lines += [" ".join(fields), f"{AMMETER} {PUMP_NET} {found[-1]} 0"]
        else:
            lines.append(line)
    if len(found) != 1:
        raise ValueError(f"rq_pll holds {len(found)} rq_cp instances, not one")
    return top.replace(pll, "\n".join(lines)), found[0]


def netlist(corner, stand_ins, drawn=None, ammeter=False):
    """Models, cells and the top netlist, from signoff or for a hand run.

    drawn maps a cell to a netlist file that replaces its schematic in a hand run, such as the
    drawn core's merged extraction. ammeter puts the pump's ammeter into rq_pll.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    cells_file = os.environ.get("SIGNOFF_NETLIST")
    top = TOP.read_text()
    drawn = drawn or {}
    if set(drawn) & set(stand_ins):
        raise ValueError(f"a cell cannot be both drawn and a stand-in: {sorted(set(drawn) & set(stand_ins))}")
    if set(drawn) - set(CELLS):
        raise ValueError(f"no such cell {sorted(set(drawn) - set(CELLS))}")
    if header and cells_file and not stand_ins and not drawn:
        cells = Path(cells_file).read_text()
        if ammeter:
            top = with_ammeter(top, cells)[0]
        lines = [f".include {header}", f".include {cells_file}"]
        return "\n".join(lines + [kit_cells_for(cells + "\n" + top), top])
    lines = [f".lib {KIT_MODELS} {corner.process}", f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}", f".param fref_mhz={corner.fref / 1e6:g}"]
    behaviour = subcircuits((ROOT / "benches" / "behavioural" / "stand_ins.spice").read_text())
    texts = []
    for cell in CELLS:
        if cell in stand_ins:
            texts.append(behaviour[cell])
        elif cell in drawn:
            text = Path(drawn[cell]).read_text()
            if f".subckt {cell} " not in text.lower():
                raise ValueError(f"{drawn[cell]} holds no subcircuit {cell}")
            texts.append(text)
        else:
            texts.append((ROOT / "spice" / f"{cell}.spice").read_text())
    cells = "\n".join(texts)
    if ammeter:
        top = with_ammeter(top, cells)[0]
    return "\n".join(lines + [cells, kit_cells_for(cells + "\n" + top), top])


def reference_source(corner, first_edge, end, shift_at=None, shift=0.0, edge=50e-12):
    """Piecewise-linear reference: rising edges at first_edge + n Tref, 50 % duty."""
    points = [(0.0, 0.0)]
    start = first_edge % corner.tref
    if start < 2 * edge:
        start += corner.tref
    n = 0
    while True:
        rise = start + n * corner.tref
        if shift_at is not None and rise >= shift_at:
            rise += shift
        if rise > end:
            break
        fall = rise + corner.tref / 2
        for t, v in ((rise, 0.0), (rise + edge, corner.vdd), (fall, corner.vdd), (fall + edge, 0.0)):
            if t > points[-1][0]:
                points.append((t, v))
        n += 1
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def deck(corner, body, band, cpen, reference, analysis, ic_lines=(), coil_current=0.0, *, codes, klu=False):
    """The loop in band at the amplitude code codes[band] (codes: the calibration's code of each band),
    solved by Sparse, or with klu by KLU."""
    if len(codes) != 8 or not 0 <= codes[band] <= 15:
        raise ValueError(f"amplitude codes {codes!r}: need 8 codes of 0 to 15")
    bits = [(band >> k) & 1 for k in range(3)] + [(codes[band] >> k) & 1 for k in range(4)]
    level = lambda on: f"{corner.vdd if on else 0.0:g}"
    # each of rq_pll's ports on the bench's net of the same name
    pins = ["0" if port.upper() == "VSS" else port for port in subcircuit_ports(TOP.read_text(), "rq_pll")]
    lines = [
        "* rhizo-quad closed loop",
        body,
        "* supply and the sampler loads",
        f"VDD VDD 0 {corner.vdd:g}",
        f"XPLL {' '.join(pins)} rq_pll iq={coil_current:.6e}",
    ]
    for phase in ("CK0", "CK90", "CK180", "CK270"):
        lines.append(f"XS{phase} {phase} 0 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05")
    lines.append("* controls through 1 kOhm")
    controls = {"B0": bits[0], "B1": bits[1], "B2": bits[2], "A0": bits[3], "A1": bits[4], "A2": bits[5],
                "A3": bits[6], "EN": 1, "BIASEN": 1, "CPEN": cpen,
                "HOLD": 0, "TRIM0": 1, "TRIM1": 0}
    for name, on in controls.items():
        lines.append(f"V{name} S{name} 0 {level(on)}")
        lines.append(f"R{name} S{name} {name} 1k")
    lines.append("* reference through 50 Ohm, 50 ps edges")
    lines.append(f"VREF SREF 0 PWL({reference})")
    lines.append("RREF SREF REF 50")
    lines.extend(ic_lines)
    # Sparse by default: a ten-cycle run from an operating point with the pump's nodes away from
    # the preset VCTRL read +21.9 and +25.1 fC of net charge on VCTRL and VC1 at ss and ff with
    # Sparse, -147 and +187 fC with KLU (loop bench, schematic). From the operating point held at
    # the preset, an 80 ns pre-run at tt gave the same divided edges within 1e-19 s with either,
    # KLU in 98 s of CPU against 167 s (hand run, extraction).
    if klu:
        lines.append(".options klu")
    lines.extend([".control", "set wr_vecnames", "set wr_singlescale", analysis, ".endc", ".end"])
    return "\n".join(lines) + "\n"


def spice_init(folder):
    """One thread a run, and the kit's models read as signoff reads them."""
    init = folder / ".spiceinit"
    text = init.read_text() if init.exists() else ""
    wanted = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]
    missing = [line for line in wanted if line.split("=")[0] not in text]
    if missing:
        init.write_text(text + "".join(line + "\n" for line in missing))


def run(deck_text, name, folder):
    spice_init(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck_text)
    before = os.times()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    after = os.times()
    if done.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|timestep too small",
                                         done.stdout + done.stderr, re.M | re.I):
        raise SystemExit(f"lock: ngspice failed in {name}; see {folder / (name + '.log')}")
    return (after.children_user + after.children_system
            - before.children_user - before.children_system)


def operating_point(corner, body, band, cpen, folder, *, codes, vctrl=None):
    """Every node's voltage at the operating point, for presets under uic: the tail filter, the
    codes' lines and the bias with the rest. With vctrl, the filter's nodes are held there, so
    that the pump's own nodes start where that VCTRL puts them."""
    name = f"op_band{band}_pump{cpen}"
    analysis, held = f"op\nwrdata {name}.dat all", []
    if vctrl is not None:
        # ngspice holds .ic nodes only while it solves a transient's starting point
        name += "_held"
        nodes = filter_nodes(TOP.read_text())
        if f"\n{AMMETER} {PUMP_NET} " in body:
            nodes.add(f"xpll.{PUMP_NET.lower()}")
        nodes = sorted(nodes)
        held = [".ic " + " ".join(f"v({node})={vctrl:.9g}" for node in nodes) + f" v({PFD_RESET})=0"]
        analysis = f"tran 1e-12 1e-12\nwrdata {name}.dat all"
    run(deck(corner, body, band, cpen, "0 0 1 0", analysis, held, codes=codes), name, folder)
    rows = (folder / f"{name}.dat").read_text().split("\n")
    names, values = rows[0].split(), [float(v) for v in rows[1].split()]
    if len(names) != len(values):
        raise SystemExit("lock: operating point file garbled")
    return {n: v for n, v in zip(names, values) if "#" not in n and n not in ("0", "time")}


def logical_lines(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def filter_nodes(top):
    """The nets on rq_lpf's ports in rq_pll, as xpll.NET, VSS left out."""
    pll = subcircuits(top).get("rq_pll")
    if pll is None:
        raise SystemExit("lock: no rq_pll in the top netlist")
    nodes = set()
    for line in logical_lines(pll):
        fields = line.split()
        if fields and fields[0][0] in "xX" and fields[-1].lower() == "rq_lpf":
            nodes |= {f"xpll.{net.lower()}" for net in fields[1:-1] if net.upper() != "VSS"}
    if not nodes:
        raise SystemExit("lock: rq_pll has no rq_lpf")
    return nodes


def initial_conditions(op, corner, vctrl, amplitude):
    """The op with the tanks preset (I at its peak, Q at its zero crossing) and VCTRL preset."""
    values = dict(op)
    values["xpll.ip"] = op["xpll.ip"] + amplitude
    values["xpll.in"] = op["xpll.in"] - amplitude
    held = filter_nodes(TOP.read_text()) | {f"xpll.{PUMP_NET.lower()}"}
    for node in [n for n in values if n in held or n.startswith("xpll.xlpf.")]:
        values[node] = vctrl
    lines = [f".ic v({n})={v:.9g}" for n, v in sorted(values.items())]
    # Q lags I by 90 deg: its coil carries -2a/(w L) from QP to QN at t = 0
    coil_current = -2 * amplitude / (2 * math.pi * corner.target * COIL_HENRY)
    return lines, coil_current


def pre_run(corner, body, band, vctrl, folder, tag, *, codes):
    """Pump off, tanks and VCTRL preset: frequency, amplitude, divider phase and the VCTRL that
    the reading window saw. The tanks' start moves the varactor channels' charge onto VCTRL, so
    the window reads above the preset (3.6 mV at tt from an operating point held at the preset,
    13.8 mV from one that is not, 80 ns hand runs on the extraction); the frequency belongs to
    the read VCTRL, not to the preset."""
    op = operating_point(corner, body, band, 0, folder, codes=codes, vctrl=vctrl)
    ic_lines, coil_current = initial_conditions(op, corner, vctrl, TANK_AMPLITUDE)
    step = corner.tvco / STEPS_PER_CYCLE
    reference = reference_source(corner, corner.tref / 4, PRE_RUN)
    vectors = "v(xpll.ip) v(xpll.in) v(divck) v(ref) v(xpll.refi) v(xpll.vctrl)"
    analysis = (f"save {vectors}\n"
                f"tran {step:.4e} {PRE_RUN:.4e} 0 {step:.4e} uic\n"
                f"wrdata pre_{tag}.dat {vectors}")
    seconds = run(deck(corner, body, band, 0, reference, analysis, ic_lines, coil_current, codes=codes),
                  f"pre_{tag}", folder)
    data = waveform.read_wrdata(folder / f"pre_{tag}.dat", ["ip", "in", "divck", "ref", "refi", "vctrl"])
    t = data["ip"][0]
    tank = data["ip"][1] - data["in"][1]
    keep = t >= PRE_SKIP
    frequency = waveform.frequency(t[keep], tank[keep], 0.0)
    read = float(np.mean(data["vctrl"][1][keep]))
    amplitude = 0.25 * (tank[keep].max() - tank[keep].min())
    div_edges = waveform.crossings(t, data["divck"][1], corner.vdd / 2, "rise")
    ref_edges = waveform.crossings(t, data["ref"][1], corner.vdd / 2, "rise")
    refi_edges = waveform.crossings(t, data["refi"][1], corner.vdd / 2, "rise")
    buffer_delay = float(np.median(waveform.edge_offsets(ref_edges, refi_edges)))
    print(f"lock: pre-run {tag}: band {band}, VCTRL preset {vctrl:.4f} V, read {read:.4f} V, "
          f"f {frequency / 1e9:.5f} GHz, tank {amplitude:.3f} V a side, {seconds:.0f} s", flush=True)
    return frequency, amplitude, div_edges[div_edges >= PRE_SKIP], buffer_delay, seconds, read


def preset_for(points, target, low, high):
    """The VCTRL at which the line through the two points nearest the target in frequency gives
    the target, held in [low, high]; points are (VCTRL read, frequency) pairs."""
    if len(points) < 2:
        raise ValueError("a preset needs two pre-runs")
    (v0, f0), (v1, f1) = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    if v1 == v0 or (f1 - f0) / (v1 - v0) <= 0:
        raise ValueError(f"pre-runs at {v0:.4f} and {v1:.4f} V give no positive gain")
    slope = (f1 - f0) / (v1 - v0)
    return min(max(v0 + (target - f0) / slope, low), high), slope


def tune(corner, body, folder, *, codes):
    """Pick the band and the VCTRL preset that put the oscillator on 32 fref, from the
    frequencies against the VCTRL that each pre-run's window read."""
    vmid = operating_point(corner, body, 3, 0, folder, codes=codes)["xpll.vmid"]
    low, high = corner.window
    band, cpu, tried = 3, 0.0, {}
    for attempt in range(3):
        if band not in tried:
            tried[band] = pre_run(corner, body, band, vmid, folder, f"band{band}", codes=codes)
            cpu += tried[band][4]
        frequency = tried[band][0]
        move = int(round((frequency - corner.target) / (0.03 * corner.target)))
        if move == 0 or not 0 <= band + move <= 7:
            break
        band += move
    upper = pre_run(corner, body, band, vmid + 0.1, folder, f"band{band}_up", codes=codes)
    cpu += upper[4]
    points = [(tried[band][5], tried[band][0]), (upper[5], upper[0])]
    try:
        vctrl, kvco = preset_for(points, corner.target, low, high)
    except ValueError as error:
        raise SystemExit(f"lock: {error}") from None
    final = pre_run(corner, body, band, vctrl, folder, f"band{band}_set", codes=codes)
    cpu += final[4]
    points.append((final[5], final[0]))

    # refine once on the line through the set point and its nearest neighbour, if the set
    # point's line puts the target further from the preset than the tolerance
    try:
        refined, slope = preset_for(points, corner.target, low, high)
    except ValueError as error:
        raise SystemExit(f"lock: {error}") from None
    if abs(refined - vctrl) * slope > SET_TOLERANCE * corner.target:
        vctrl = refined
        final = pre_run(corner, body, band, vctrl, folder, f"band{band}_refine", codes=codes)
        cpu += final[4]
    print(f"lock: band {band}, Kvco {kvco / 1e6:.1f} MHz/V, VCTRL preset {vctrl:.4f} V", flush=True)
    return band, vctrl, kvco, final, cpu


def mean_power(t, supply_current, vdd, start):
    """Mean power drawn from the supply after start; ngspice's source current is negative."""
    t = np.asarray(t, dtype=float)
    window = t >= start
    if np.count_nonzero(window) < 2 or t[window][-1] <= t[window][0]:
        raise ValueError("no samples to average power over")
    drawn = -np.asarray(supply_current, dtype=float)[window]
    return vdd * float(np.trapezoid(drawn, t[window]) / (t[window][-1] - t[window][0]))
