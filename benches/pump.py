"""Reference spur of the locked PFD, pump and filter"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
from cells import KIT, kit_cells_for, subcircuits
from measure import amplitude, qvco_bench
from measure.charge import cycle_charges
from measure.corner import Corner

ROOT = Path(__file__).resolve().parent.parent
KIT_MODELS = KIT / "libs.tech" / "combined" / "sky130.lib.spice"
CELLS = ["rq_bias", "rq_coil", "rq_qvco", "rq_buf", "rq_div2", "rq_divdummy", "rq_pfd", "rq_cp",
         "rq_lpf", "rq_amp"]
PROBE_BAND = 3
BAND_STEP = 0.03
STEP_V = 0.05
STEPS_PER_CYCLE = 50
RIPPLE_STEPS_PER_CYCLE = 20
QVCO_RUN_S = 10e-9
QVCO_SETTLE_S = 6e-9
SETTLE_CYCLES = 4
MEASURE_CYCLES = 3
OFFSET_S = 300e-12
EDGE_S = 80e-12
HOLD_DELAY_S = 50e-9
HOLD_RUN_S = 500e-9
HOLD_BAND_V = 10e-3
PROBES = ["iprobe", "iprobe1", "vctrl", "refs"]
# the amplitude search's trials: 8 ns from the runs' own start at VMID, read over the last 2 ns
TRIAL_STOP_S = 8e-9
TRIAL_STEP_S = 10e-12


def netlist(corner):
    """Models and cells from signoff, or from the kit and spice/ for a hand run."""
    header = os.environ.get("SIGNOFF_HEADER")
    cells_file = os.environ.get("SIGNOFF_NETLIST")
    if header and cells_file:
        lines = [f".include {header}"]
        cells = Path(cells_file).read_text()
        lines.append(f".include {cells_file}")
        # cells that the netlist does not hold (rq_amp until signoff lists it) from spice/
        held = {name.lower() for name in subcircuits(cells)}
        for cell in CELLS:
            if cell not in held:
                lines.append(f".include {ROOT / 'spice' / (cell + '.spice')}")
                cells += (ROOT / "spice" / f"{cell}.spice").read_text()
    else:
        lines = [f".lib {KIT_MODELS} {corner.process}", f".temp {corner.temp:g}"]
        cells = "\n".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in CELLS)
        lines.append(cells)
    lines.append(f".param vdd={corner.vdd:g}")

    # kit cells that the cells use and do not bring
    lines.append(kit_cells_for(cells, ["sky130_fd_sc_hd__inv_1"]))
    return "\n".join(lines)


def oscillator(corner, band, code, hold=False):
    """Bias, the QVCO with its coils, rq_amp and every next stage, its band at CMOS levels from
    sources VB0..VB2, and the amplitude code and HOLD through 1.3 kOhm of kit resistor from sources
    VA0..VA3 and VHOLD (HOLD low, the tail filter in, as in the locked loop, or high for the
    search's trials)."""
    bits = band_levels(corner, band)
    levels = amplitude.code_levels(code, corner.vdd)
    return "\n".join([
        "* supply and bias",
        f"VDD VDD 0 {corner.vdd:g}",
        "XBIAS VDD 0 VDD NB_TAIL NB_CML NB_CP VMID VB_VAR VB_BUF VB_DIV VPTAT VAMP rq_bias",
        "* amplitude code and HOLD",
        *[f"VA{k} A{k}S 0 {level:g}" for k, level in enumerate(levels)],
        f"VHOLD HOLDS 0 {corner.vdd if hold else 0:g}",
        *[f"XRA{k} A{k}S A{k} 0 sky130_fd_pr__res_high_po w=1 l=3" for k in range(4)],
        "XRHOLD HOLDS HOLD 0 sky130_fd_pr__res_high_po w=1 l=3",
        "* oscillator, band at CMOS levels",
        *[f"VB{k} B{k} 0 {level:g}" for k, level in enumerate(bits)],
        "XVCO VDD 0 IP IN QP QN VCTRL B0 B1 B2 A0 A1 A2 A3 VDD HOLD NB_TAIL VB_VAR VPTAT rq_qvco",
        "XLI IP IN VDD rq_coil",
        "XLQ QP QN VDD rq_coil",
        "* the amplitude detector on the tank nodes, its clock held low through a kit resistor",
        "XAMP VDD 0 IP IN QP QN CKA VDD AMPHI VB_BUF VAMP NB_CML rq_amp",
        "XRCK CKA 0 0 sky130_fd_pr__res_high_po w=1 l=3",
        "* next stages: four buffers into 20 fF, the divider and its dummy",
        "XB0 VDD 0 IP IN CK0 VB_BUF NB_CML rq_buf",
        "XB180 VDD 0 IN IP CK180 VB_BUF NB_CML rq_buf",
        "XB90 VDD 0 QP QN CK90 VB_BUF NB_CML rq_buf",
        "XB270 VDD 0 QN QP CK270 VB_BUF NB_CML rq_buf",
        "XC0 CK0 0 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15",
        "XC90 CK90 0 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15",
        "XC180 CK180 0 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15",
        "XC270 CK270 0 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15",
        "XD2 VDD 0 IP IN DIV2 VB_DIV NB_CML rq_div2",
        "XDD VDD 0 QP QN VB_DIV NB_CML rq_divdummy",
        "XL16 DIV2 0 0 VDD VDD DIVL sky130_fd_sc_hd__inv_1",
        "* top-level wire loads",
        "CW1 DIV2 0 10f",
        "CW2 VCTRL 0 40f",
        "* start both tanks with a coil current, so a run skips the growth from rest",
        f".ic v(IP)={corner.vdd + 0.05:g} v(IN)={corner.vdd - 0.05:g}"
        f" v(QP)={corner.vdd + 0.05:g} v(QN)={corner.vdd - 0.05:g}",
    ])


def band_levels(corner, band):
    """Levels of B0..B2 for a band code, in V."""
    if not 0 <= band < 8:
        raise ValueError(f"band {band} is outside 0..7")
    return [corner.vdd * (band >> k & 1) for k in range(3)]


def session_deck(corner):
    """The tuning runs' bench for a session that runs them and the search's trials, each band,
    code, HOLD and VCTRL set by alter."""
    return "\n".join([
        "pump tuning runs and amplitude trials",
        netlist(corner),
        oscillator(corner, PROBE_BAND, amplitude.START_CODE),
        "* control voltage through 0.4 kOhm of kit resistor",
        "VCTL CTLS 0 0.95",
        "XRC CTLS VCTRL 0 sky130_fd_pr__res_high_po w=2 l=1.5",
        ".options klu",
        ".end",
    ]) + "\n"


def setting_commands(corner, band, code, hold):
    """alter lines that set the session's band, code and HOLD."""
    return ([f"alter vb{k} dc = {level:g}" for k, level in enumerate(band_levels(corner, band))]
            + qvco_bench.code_commands(code, corner.vdd)
            + [f"alter vhold dc = {corner.vdd if hold else 0:g}"])


def tuning_commands(corner, band, code, centre):
    """Session commands for tuning_deck's two runs, VCTRL held STEP_V either side of centre."""
    step = 1.0 / (STEPS_PER_CYCLE * corner.target)
    commands = setting_commands(corner, band, code, False)
    for index, sign in enumerate((-1, 1)):
        commands += [f"alter vctl dc = {centre + sign * STEP_V:.6f}",
                     f"tran {step:.4e} {QVCO_RUN_S:.4e} 0 {step:.4e}",
                     f"wrdata tune_{index} v(ip) v(in) v(vctrl)", "destroy all"]
    return commands


def clock_source(corner, name, node, offsets):
    """Piecewise-linear clock: a rising edge at (k + 1) Tref + offsets[k], 50 % duty, real edges."""
    points = [(0.0, 0.0)]
    for k, offset in enumerate(offsets):
        rise = (k + 1) * corner.tref + offset
        fall = rise + corner.tref / 2
        points += [(rise - EDGE_S / 2, 0.0), (rise + EDGE_S / 2, corner.vdd),
                   (fall - EDGE_S / 2, corner.vdd), (fall + EDGE_S / 2, 0.0)]
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"{name} {node} 0 pwl({text})"


def band_code(corner, folder, band, session, vmid):
    """The code that the calibration reaches in the band: rq_amp's threshold, then trials with
    HOLD high and VCTRL at VMID, in a session of session_deck."""
    def say(text):
        print(f"pump: {text}", flush=True)

    value = qvco_bench.threshold(folder, netlist(corner), corner.vdd, say)
    session.send(setting_commands(corner, band, 0, True) + [f"alter vctl dc = {vmid:.6f}"])
    return qvco_bench.session_trials(session, corner.vdd, value, say, TRIAL_STOP_S, TRIAL_STEP_S)


def ripple_deck(corner, band, code, vctrl, offsets, name):
    """PFD, pump and filter into the running QVCO, DIV after REF by offsets[k] at cycle k.

    The oscillator is only the load here, so it runs at 20 steps a cycle against the tuning
    runs' 50.
    """
    step = 1.0 / (RIPPLE_STEPS_PER_CYCLE * corner.target)
    ref = clock_source(corner, "VREFS", "REFS", [0.0] * len(offsets))
    div = clock_source(corner, "VDIVS", "DIVS", offsets)
    stop = (len(offsets) + 1) * corner.tref
    return "\n".join([
        f"pump {name} run, band {band:03b}",
        netlist(corner),
        oscillator(corner, band, code),
        "* reference and divided clock, each through two kit inverters",
        ref,
        div,
        "XINR REFS 0 0 VDD VDD REFIN sky130_fd_sc_hd__inv_1",
        "XIND DIVS 0 0 VDD VDD DIVIN sky130_fd_sc_hd__inv_1",
        "XINR2 REFIN 0 0 VDD VDD REF sky130_fd_sc_hd__inv_1",
        "XIND2 DIVIN 0 0 VDD VDD DIV sky130_fd_sc_hd__inv_1",
        "* detector, pump at its default code (130 uA), filter; the probe is 0 V, a measurement only",
        "XPFD VDD 0 REF DIV UP UPB DN DNB PHOK rq_pfd",
        "XCP VDD 0 UP UPB DN DNB OUT CP1 NB_CP VMID 0 VDD VDD 0 rq_cp",
        "VPROBE OUT VCTRL 0",
        "VPROBE1 CP1 VC1 0",
        "XLPF VCTRL VC1 0 rq_lpf",
        f".ic v(VCTRL)={vctrl:.4f} v(VC1)={vctrl:.4f}",
        ".control",
        "set num_threads=1",
        "option klu",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        f"wrdata {name} i(vprobe) i(vprobe1) v(vctrl) v(refs)",
        ".endc",
        ".end",
    ]) + "\n"


def hold_deck(corner, start):
    """Pump off, HOLD rising through two kit inverters, both filter nodes starting at start."""
    step = 0.5e-9
    return "\n".join([
        f"pump hold run from {start:g} V",
        netlist(corner),
        f"VDD VDD 0 {corner.vdd:g}",
        "XBIAS VDD 0 VDD NB_TAIL NB_CML NB_CP VMID VB_VAR VB_BUF VB_DIV VPTAT VAMP rq_bias",
        f"VHS HS 0 pwl(0 0 {HOLD_DELAY_S:.4e} 0 {HOLD_DELAY_S + EDGE_S:.4e} {corner.vdd:g})",
        "XIH1 HS 0 0 VDD VDD HOLDB sky130_fd_sc_hd__inv_1",
        "XIH2 HOLDB 0 0 VDD VDD HOLD sky130_fd_sc_hd__inv_1",
        "XCP VDD 0 0 VDD 0 VDD VCTRL VC1 NB_CP VMID HOLD 0 VDD 0 rq_cp",
        "XLPF VCTRL VC1 0 rq_lpf",
        "* the oscillator's measured 3.26 pF on VCTRL, as kit MIM",
        "XCV VCTRL 0 sky130_fd_pr__cap_mim_m3_1 w=40.3 l=40.3",
        f".ic v(VCTRL)={start:g} v(VC1)={start:g}",
        ".control",
        "set num_threads=1",
        "option klu",
        f"tran {step:.4e} {HOLD_DELAY_S + HOLD_RUN_S:.4e}",
        "wrdata hold v(hs) v(vctrl) v(vc1) v(vmid)",
        ".endc",
        ".end",
    ]) + "\n"


def leak_deck(corner, vctrl):
    """Pump on with UP and DN low, both filter pins held at vctrl: the currents that leak into them."""
    return "\n".join([
        "pump leakage at the lock point",
        netlist(corner),
        f"VDD VDD 0 {corner.vdd:g}",
        "XBIAS VDD 0 VDD NB_TAIL NB_CML NB_CP VMID VB_VAR VB_BUF VB_DIV VPTAT VAMP rq_bias",
        "XCP VDD 0 0 VDD 0 VDD OUT CP1 NB_CP VMID 0 VDD VDD 0 rq_cp",
        f"VOUT OUT 0 {vctrl:.4f}",
        f"VPIN CP1 0 {vctrl:.4f}",
        ".control",
        "set num_threads=1",
        "op",
        "let leak = i(vout) + i(vpin)",
        "echo \"leak = $&leak\"",
        ".endc",
        ".end",
    ]) + "\n"


def run(folder, name, text):
    """One ngspice run (each deck sets one thread itself, and its transient decks KLU in place of
    Sparse: the same solution in less CPU); its CPU seconds."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"pump: running {name}", flush=True)
    before = os.times()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    after = os.times()
    seconds = (after.children_user + after.children_system - before.children_user
               - before.children_system)
    print(f"pump: run {name} took {seconds / 60:.2f} CPU minutes", flush=True)
    if done.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|timestep too small"
                                         r"|source stepping failed",
                                         done.stdout + done.stderr, re.M | re.I):
        raise SystemExit(f"pump: ngspice failed in {name}; see {folder / (name + '.log')}")
    return done.stdout, (after.children_user + after.children_system
                         - before.children_user - before.children_system)


def printed_value(text, name):
    """The number that a run echoed as 'name = number'."""
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if not match:
        raise SystemExit(f"pump: the run printed no {name}")
    return float(match.group(1))


def tank_frequency(path):
    """Frequency of the I tank's differential voltage after it settled."""
    waves = measure.waveform.read_wrdata(path, ["ip", "in", "vctrl"])
    t, ip = waves["ip"]
    return measure.waveform.frequency(t, ip - waves["in"][1], 0.0, QVCO_SETTLE_S)


def nearest_band(band, frequency, target, step=BAND_STEP):
    """The band code whose f(VMID) lies nearest target, from one band's f(VMID) and the step.

    A higher code is a lower band, each about `step` below the one before.
    """
    if not (frequency > 0 and target > 0 and 0 < step < 1):
        raise ValueError("frequencies must be positive and the step a fraction")
    shift = round(math.log(frequency / target) / -math.log(1 - step))
    return min(7, max(0, band + shift))


def gain(frequencies, levels):
    """Kvco in Hz/V from two (frequency, control voltage) runs."""
    (f0, f1), (v0, v1) = frequencies, levels
    if not abs(v1 - v0) > 1e-3:
        raise ValueError("the two control voltages are not apart")
    return (f1 - f0) / (v1 - v0)


def window(t, v, start, stop):
    """The samples from the last one at or before start to the first at or after stop."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the record")
    first = np.searchsorted(t, start, side="right") - 1
    last = np.searchsorted(t, stop, side="left")
    if last - first < 10:
        raise ValueError(f"fewer than 10 samples between {start:g} s and {stop:g} s")
    return t[first:last + 1], v[first:last + 1]


def ripple_amplitude(t, v, fref, start, stop):
    """Peak amplitude in V of the tone at fref in v between start and stop.

    A quadratic fit is taken out first: VCTRL still relaxes from the oscillator's start, slowly
    beside a reference period.
    """
    ts, vs = window(t, v, start, stop)
    trend = np.polyval(np.polyfit(ts - start, vs, 2), ts - start)
    return measure.spur.tone_amplitude(ts, vs - trend, fref, start)


def offset_currents(locked, offset_charges, offset):
    """Locked charge per cycle, and the up and down currents from cycles offset by +-offset.

    offset_charges holds the cycles +offset, -offset, +offset, -offset in that order.
    """
    locked = np.asarray(locked, dtype=float)
    offset_charges = np.asarray(offset_charges, dtype=float)
    if len(locked) < 1 or len(offset_charges) != 4 or not offset > 0:
        raise ValueError("need locked cycles, four offset cycles and a positive offset")
    q0 = float(np.mean(locked))
    up = float((np.mean(offset_charges[0::2]) - q0) / offset)
    down = float((q0 - np.mean(offset_charges[1::2])) / offset)
    if not (up > 0 and down > 0):
        raise ValueError(f"pump currents of the wrong sign: up {up:g} A, down {down:g} A")
    return q0, up, down


def lock_point(centre, frequency, kvco, target, low, high):
    """Control voltage at which a band running frequency at centre reaches target, inside low..high."""
    if not (kvco > 0 and frequency > 0 and low < high):
        raise ValueError("need a positive gain and frequency and an ordered window")
    return min(high, max(low, centre + (target - frequency) / kvco))


def locked_offset(charge, up, down):
    """DIV's delay after REF, in s, that cancels a net charge a cycle taken at zero offset.

    A later DIV lengthens the up pulse, so a negative charge asks for a positive offset.
    """
    if not (up > 0 and down > 0):
        raise ValueError("pump currents must be positive")
    return -charge / up if charge < 0 else -charge / down


def settling_time(t, v, reference, start, band=HOLD_BAND_V):
    """Time after start at which |v - reference| last leaves band; refuses a record that ends outside."""
    t = np.asarray(t, dtype=float)
    error = np.abs(np.asarray(v, dtype=float) - np.asarray(reference, dtype=float))
    if len(t) < 2 or not (t[0] <= start < t[-1]):
        raise ValueError("start lies outside the record")
    after = t >= start
    if error[-1] > band:
        raise ValueError(f"still {error[-1] * 1e3:.1f} mV away at the end of the record")
    outside = np.nonzero(after & (error > band))[0]
    return 0.0 if len(outside) == 0 else float(t[outside[-1] + 1] - start)


def main():
    try:
        corner = Corner()
    except RuntimeError as error:
        raise SystemExit(f"pump: {error}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/pump")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"pump: corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, "
          f"fref {corner.fref / 1e6:g} MHz", flush=True)

    # tuning around VMID in the probe band, then in the band nearest the target, at the search's
    # start code; the amplitude code that the calibration reaches in that band, and the tuning
    # there again, all in one session
    began = qvco_bench.child_cpu_s()
    with qvco_bench.Session(folder, "tuning", session_deck(corner)) as session:
        session.send(["set num_threads=1", "set wr_singlescale"])
        vmid = printed_value(session.send(["op", "let vm = v(vmid)", 'echo "vmid = $&vm"', "destroy all"]), "vmid")

        def tuning(name, band, code, centre):
            before = session.cpu_s()
            session.send(tuning_commands(corner, band, code, centre))
            print(f"pump: {name} took {(session.cpu_s() - before) / 60:.2f} CPU minutes", flush=True)
            return [tank_frequency(folder / f"tune_{k}") for k in (0, 1)]

        band = PROBE_BAND
        tried = {}
        while band not in tried:
            frequencies = tuning(f"tune_band{band}", band, amplitude.START_CODE, vmid)
            tried[band] = (vmid, frequencies)
            centre = math.sqrt(frequencies[0] * frequencies[1])
            print(f"pump: band {band:03b} runs at {centre / 1e9:.4f} GHz at VMID {vmid:.3f} V", flush=True)
            band = nearest_band(band, centre, corner.target)
        band = min(tried, key=lambda code: abs(math.log(math.sqrt(tried[code][1][0] * tried[code][1][1])
                                                        / corner.target)))

        code = band_code(corner, folder, band, session, vmid)
        frequencies = tuning(f"tune_code{code}", band, code, vmid)

        # gain at the lock point: VMID's pair, or a pair about the lock point when it lies further
        low, high = corner.window
        centre_v = vmid
        kvco = gain(frequencies, (vmid - STEP_V, vmid + STEP_V))
        if not kvco > 0:
            raise SystemExit(f"pump: Kvco of {kvco:g} Hz/V; the oscillator does not tune up")
        vlock = lock_point(vmid, math.sqrt(frequencies[0] * frequencies[1]), kvco, corner.target, low, high)
        if abs(vlock - vmid) > STEP_V:
            centre_v = vlock
            frequencies = tuning("tune_lock", band, code, centre_v)
            kvco = gain(frequencies, (centre_v - STEP_V, centre_v + STEP_V))
            if not kvco > 0:
                raise SystemExit(f"pump: Kvco of {kvco:g} Hz/V at {centre_v:.3f} V")
            vlock = lock_point(centre_v, math.sqrt(frequencies[0] * frequencies[1]), kvco,
                               corner.target, low, high)
    cpu = qvco_bench.child_cpu_s() - began
    print(f"pump: band {band:03b} locks at VCTRL {vlock:.3f} V, Kvco {kvco / 1e6:.1f} MHz/V "
          f"from the pair about {centre_v:.3f} V", flush=True)

    # net charge at zero offset, and the currents from offset cycles
    aligned = SETTLE_CYCLES + MEASURE_CYCLES
    offsets = [0.0] * aligned + [OFFSET_S, -OFFSET_S] * 2 + [0.0]
    text, seconds = run(folder, "charge", ripple_deck(corner, band, code, vlock, offsets, "charge"))
    cpu += seconds
    waves = measure.waveform.read_wrdata(folder / "charge", PROBES)
    edges = reference_edges(waves, corner, len(offsets))
    charges = cycle_charges(*pump_current(waves), edges)
    q0, up, down = offset_currents(charges[SETTLE_CYCLES:aligned], charges[-5:-1], OFFSET_S)
    delay = locked_offset(q0, up, down)
    print(f"pump: {q0 * 1e15:.3f} fC a cycle at zero offset; DIV {delay * 1e12:+.2f} ps cancels it",
          flush=True)

    # locked state: DIV offset by the net charge's phase, the ripple read there
    offsets = [delay] * (aligned + 1)
    text, seconds = run(folder, "ripple", ripple_deck(corner, band, code, vlock, offsets, "ripple"))
    cpu += seconds
    waves = measure.waveform.read_wrdata(folder / "ripple", PROBES)
    edges = reference_edges(waves, corner, len(offsets))
    start = edges[SETTLE_CYCLES] - corner.tref / 2
    stop = start + MEASURE_CYCLES * corner.tref
    ripple = ripple_amplitude(*waves["vctrl"], corner.fref, start, stop)
    residual = cycle_charges(*pump_current(waves), edges)[SETTLE_CYCLES:aligned]

    # leakage with both switches off, from the operating point
    text, seconds = run(folder, "leak", leak_deck(corner, vlock))
    cpu += seconds
    leak = printed_value(text, "leak")

    # HOLD precharge of both filter nodes from either rail
    settle, error = 0.0, 0.0
    for start_v in (0.0, corner.vdd):
        text, seconds = run(folder, f"hold_{start_v:g}", hold_deck(corner, start_v))
        cpu += seconds
        record = measure.waveform.read_wrdata(folder / "hold", ["hs", "vctrl", "vc1", "vmid"])
        t_hold, hs = record["hs"]
        edge = measure.waveform.crossings(t_hold, hs, corner.vdd / 2, "rise")
        if len(edge) != 1:
            raise SystemExit(f"pump: {len(edge)} HOLD edges in the hold run")
        for node in ("vctrl", "vc1"):
            settle = max(settle, settling_time(t_hold, record[node][1], record["vmid"][1], edge[0]))
            error = max(error, abs(record[node][1][-1] - record["vmid"][1][-1]))

    spur = measure.spur.fm_spur_dbc(ripple, kvco, corner.fref)
    print(f"pump: locked at band {band:03b}, code {code}, ngspice CPU {cpu / 60:.2f} minutes", flush=True)
    print(f"band_code = {band}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"ripple_mv = {ripple * 1e3:.4f}")
    print(f"icp_up_ua = {up * 1e6:.2f}")
    print(f"icp_down_ua = {down * 1e6:.2f}")
    print(f"mismatch_pct = {200 * (up - down) / (up + down):.2f}")
    print(f"zero_offset_charge_fc = {q0 * 1e15:.3f}")
    print(f"locked_offset_ps = {delay * 1e12:.2f}")
    print(f"locked_charge_fc = {float(np.mean(residual)) * 1e15:.3f}")
    print(f"leak_pa = {leak * 1e12:.2f}")
    print(f"hold_settle_us = {settle * 1e6:.4f}")
    print(f"hold_error_mv = {error * 1e3:.2f}")
    print(f"spur_dbc = {spur:.1f}")
    return 0


def pump_current(waves):
    """Time and the pump's whole current into the filter: OUT into VCTRL plus VC1's pin."""
    t, out = waves["iprobe"]
    t1, pin = waves["iprobe1"]
    if len(t) != len(t1) or not np.array_equal(t, t1):
        raise ValueError("the two probes were not written on one time scale")
    return t, out + pin


def reference_edges(waves, corner, count):
    """Rising REF source edges of a run, exactly count of them."""
    t, refs = waves["refs"]
    edges = measure.waveform.crossings(t, refs, corner.vdd / 2, "rise")
    if len(edges) != count:
        raise SystemExit(f"pump: {len(edges)} reference edges, expected {count}")
    return edges


if __name__ == "__main__":
    sys.exit(main())
