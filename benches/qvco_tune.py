"""QVCO tuning figures"""

import glob
import math
import os
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import cells
from measure import amplitude, detector, waveform
from measure.qvco_bench import (FIRST_STEP_S, TRIAL_KICK_V, TRIAL_STEP_S, TRIAL_STOP_S, Session, child_cpu_s,
                                run_ngspice, setting, start_sources)
from measure.tank import envelope_rate, half_swing, startup_gain
from measure.tuning import SETTLE_S, parse_name, read_named, run_frequency, slopes

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "qvco_tune.sp"
RATIO = 32
# A trial of the amplitude search: the oscillator bench's trial (benches/measure/qvco_bench.py) at
# the window's centre with HOLD high, as in the search, its swing read over the last 2 ns.
TRIAL_READ_S = 2e-9
# The start-up gain: band 000 at the start code from a 0.1 mV kick, the envelope's growth over
# 2 to 50 mV with the cores on, and its decay over 10 uV to 1 mV with EN low (the tank's own loss).
STARTUP_KICK_V = 1e-4
STARTUP_ON_S = 16e-9
STARTUP_OFF_S = 6e-9
GROWTH_SPAN_V = (2e-3, 50e-3)
DECAY_SPAN_V = (1e-5, 1e-3)
STEP_AT_S = 16e-9
AVERAGE_S = 2e-9

# The pump's rails: where its current, held on one way, has fallen to a tenth of its value at
# VMID. The current stays above half its value to within about 50 mV of each supply (DC sweep of
# rq_cp at tt, hand run), so VCTRL reaches these within the 64 cycles that rq_vmon's VLO or VHI
# counts before a band step.
RAIL_SHARE = 0.1
RAILS_DECK = """\
* supply and bias
VDD VDD 0 {vdd}
XBIAS VDD 0 VDD NB_TAIL NB_CML NB_CP VMID VB_VAR VB_BUF VB_DIV VPTAT VAMP rq_bias

* pumps at the default code, held on one way: UP alone, DN alone
VHI HI 0 {vdd}
XUP VDD 0 HI 0 0 HI OUTU OUTU NB_CP VMID 0 VDD VDD 0 rq_cp
XDN VDD 0 0 HI HI 0 OUTD OUTD NB_CP VMID 0 VDD VDD 0 rq_cp
VOU OUTU 0 0.9
VOD OUTD 0 0.9
* their twins into a share of those currents
XUPR VDD 0 HI 0 0 HI RU RU NB_CP VMID 0 VDD VDD 0 rq_cp
XDNR VDD 0 0 HI HI 0 RD RD NB_CP VMID 0 VDD VDD 0 rq_cp
IRU RU 0 1u
IRD 0 RD 1u

.control
set num_threads=1
op
let vm = v(vmid)
set vm = $&vm
alter vou dc = $vm
alter vod dc = $vm
op
let up = i(vou)
let down = -i(vod)
set up = $&up
set down = $&down
let sinkup = {share} * up
let sinkdown = {share} * down
alter iru dc = $&sinkup
alter ird dc = $&sinkdown
op
let high = v(ru)
let low = v(rd)
echo "pump_vmid = $vm"
echo "pump_up = $up"
echo "pump_down = $down"
echo "rail_low = $&low"
echo "rail_high = $&high"
.endc
.end
"""

# the deck's instance of the oscillator: its ports and the nets they meet
INSTANCE = "xvco"
DECK_NETS = {
    "VDD": "vddq", "VSS": "0", "IP": "ip", "IN": "in", "QP": "qp", "QN": "qn", "VCTRL": "vctrlv",
    "B0": "b0", "B1": "b1", "B2": "b2", "A0": "a0", "A1": "a1", "A2": "a2", "A3": "a3", "EN": "en",
    "HOLD": "hold", "NB_TAIL": "nb_tail", "VB_VAR": "vb_var", "VPTAT": "vptat",
}
LOW_VOLTAGE = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
PASSIVE = re.compile(r"^sky130_fd_pr__(cap_mim|res_)")


def band_limits(points):
    """Lowest and highest frequency of one band from its (vctrl, frequency) points."""
    if len(points) < 2:
        raise ValueError(f"{len(points)} points in a band, need 2")
    frequencies = [frequency for _, frequency in points]
    return min(frequencies), max(frequencies)


def range_limits(limits):
    """Lowest and highest frequency over every band, after checking the bands' order.

    limits maps the band code to (lowest, highest); a higher code must be a lower band, so each
    band's centre of span falls as the code rises.
    """
    if len(limits) < 2:
        raise ValueError(f"{len(limits)} bands, need 2")
    codes = sorted(limits)
    middles = [sum(limits[code]) / 2 for code in codes]
    for code, upper, lower in zip(codes[1:], middles[:-1], middles[1:]):
        if not lower < upper:
            raise ValueError(f"band {code:03b} is not below band {code - 1:03b}: the bands are out of order")
    return min(low for low, _ in limits.values()), max(high for _, high in limits.values())


def overlaps_pct(limits):
    """Overlap of each pair of adjacent bands as a share of the narrower band's span, in %.

    limits maps the band code to (lowest, highest) frequency; a higher code is a lower band.
    Returns {(code, code + 1): overlap}; a gap between the bands gives a negative overlap.
    """
    codes = sorted(limits)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError(f"bands {codes} are not a run of adjacent codes")
    result = {}
    for upper, lower in zip(codes[:-1], codes[1:]):
        upper_low, upper_high = limits[upper]
        lower_low, lower_high = limits[lower]
        narrower = min(upper_high - upper_low, lower_high - lower_low)
        if not narrower > 0:
            raise ValueError(f"band {upper} or {lower} does not tune")
        result[(upper, lower)] = 100.0 * (lower_high - upper_low) / narrower
    return result


def step_capacitance(t, current, voltage, at=STEP_AT_S, average=AVERAGE_S):
    """Capacitance in F that takes the charge of a voltage step: the current's integral after
    the step, less the current before it, over the change of the mean voltage."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    before = (t >= at - average) & (t < at)
    after = t >= at
    settled = t >= t[-1] - average
    if t[0] > at - average or t[-1] < at + 3 * average or before.sum() < 3:
        raise ValueError("the record does not hold the step with time to settle on both sides")

    # charge beyond the standing current
    baseline = np.trapezoid(current[before], t[before]) / (t[before][-1] - t[before][0])
    charge = np.trapezoid(current[after] - baseline, t[after])

    # voltage change
    change = np.mean(voltage[settled]) - np.mean(voltage[before])
    if abs(change) < 1e-3:
        raise ValueError(f"the step moved the voltage by {change * 1e3:.2f} mV only")
    return charge / change


def cycles(t, difference, voltage):
    """Each whole cycle's middle time, frequency in Hz and mean control voltage, from the rising
    zero crossings of the tank's differential voltage."""
    t = np.asarray(t, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    edges = waveform.crossings(t, difference, 0.0, "rise")
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} rising edges, need 3")

    # cycle means of the control voltage, from its running integral
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (voltage[1:] + voltage[:-1]) * np.diff(t))])
    at_edges = np.interp(edges, t, integral)
    periods = np.diff(edges)
    return 0.5 * (edges[1:] + edges[:-1]), 1.0 / periods, np.diff(at_edges) / periods


def step_response(t, difference, voltage, at=STEP_AT_S, average=AVERAGE_S):
    """Immediate and settled gain of a control step, and the time constant between them.

    The varactor gates are AC-coupled: a control step moves a gate by a share of the step at once,
    and the gate then returns to its bias with the bias network's time constant tau. With dv the
    control's change cycle by cycle and s its low-pass with tau, the frequency change is
    df = k_immediate dv + (k_settled - k_immediate) s, which is fitted for each trial tau.
    Returns (f_before, k_immediate, k_settled, tau, change); tau is None when the slow part is
    under 2 % of the settled gain, since the fit then cannot place it.
    """
    middles, frequencies, voltages = cycles(t, difference, voltage)
    before = (middles >= at - average) & (middles < at)
    after = middles >= at
    if middles[0] > at - average or before.sum() < 3 or after.sum() < 20:
        raise ValueError("the record does not hold the step with time to settle on both sides")
    f_before = float(np.mean(frequencies[before]))
    v_before = float(np.mean(voltages[before]))
    change = float(np.mean(voltages[after][-10:]) - v_before)
    if abs(change) < 1e-3:
        raise ValueError(f"the step moved the control voltage by {change * 1e3:.2f} mV only")

    # fit each trial tau
    x = middles[after]
    df = frequencies[after] - f_before
    dv = voltages[after] - v_before
    steps = np.diff(np.concatenate([[at], x]))
    best = None
    for tau in np.geomspace(0.1e-9, 100e-9, 300):
        slow = np.empty_like(dv)
        state = 0.0
        for index, (interval, value) in enumerate(zip(steps, dv)):
            state += (1.0 - math.exp(-interval / tau)) * (value - state)
            slow[index] = state
        basis = np.column_stack([dv, slow])
        solution, *_ = np.linalg.lstsq(basis, df, rcond=None)
        residual = float(np.sum((basis @ solution - df) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, solution)
    _, tau, (immediate, slow_gain) = best
    settled = immediate + slow_gain
    if abs(slow_gain) < 0.02 * abs(settled):
        tau = None
    return f_before, float(immediate), float(settled), tau, change


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def mos_devices(text, cell="rq_qvco"):
    """The 1.8 V MOS devices of a cell: [(name, drain, gate, source, bulk)] in its own nets.

    Every instance must be a kit MOS, MIM or resistor, so that no device hides below it.
    """
    found = cells.subcircuits(text)
    if cell not in found:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    devices = []
    for line in logical_lines(found[cell])[1:-1]:
        fields = line.split()
        if fields[0][0] not in "Xx":
            continue
        models = [field for field in fields[1:] if "=" not in field]
        model = models[-1]
        if LOW_VOLTAGE.match(model):
            if len(models) != 5:
                raise ValueError(f"{fields[0]}: a MOS device needs four nets, not {models[:-1]}")
            devices.append((fields[0].lower(), *[net.lower() for net in models[:4]]))
        elif not PASSIVE.match(model):
            raise ValueError(f"{fields[0]}: {model} is neither a 1.8 V MOS nor a kit passive")
    if not devices:
        raise ValueError(f"{cell} has no 1.8 V MOS device")
    return devices


def vector_name(net, ports=DECK_NETS, instance=INSTANCE):
    """The saved vector of one of the cell's nets in the deck: a port's outer net or instance.net."""
    outer = {port.lower(): deck for port, deck in ports.items()}
    return outer.get(net, f"{instance}.{net}")


def device_stress(devices, vectors, keep):
    """Largest |Vgs|, |Vgd| and |Vds| of each device over the samples in keep.

    vectors maps a vector name to its values; the net "0" is ground. Returns
    [(volts, device, pair)] for every device and pair, largest first.
    """
    def voltage(net):
        name = vector_name(net)
        if name == "0":
            return np.zeros(int(np.count_nonzero(keep)))
        if name not in vectors:
            raise ValueError(f"the run did not save {name}, a terminal of a 1.8 V device")
        return vectors[name][keep]

    result = []
    for name, drain, gate, source, _ in devices:
        vd, vg, vs = voltage(drain), voltage(gate), voltage(source)
        for pair, difference in (("vgs", vg - vs), ("vgd", vg - vd), ("vds", vd - vs)):
            result.append((float(np.max(np.abs(difference))), name, pair))
    return sorted(result, reverse=True)


def single_ended_swing(vectors, start):
    """Smallest half peak-to-peak swing of the tank nodes ip and in after start."""
    t = vectors["time"]
    return min(half_swing(t, vectors[name], start, float(t[-1])) for name in ("ip", "in"))


def weakest(swings):
    """The smallest swing of {(band, vctrl): swing}, with its band and control voltage."""
    if not swings:
        raise ValueError("no swing was read")
    key = min(swings, key=swings.get)
    return swings[key], key


def circuit(deck_text):
    """The deck's circuit, its title and its own model and cell lines dropped, before .control."""
    lines = deck_text.split(".control", 1)[0].splitlines()[1:]
    return "\n".join(line for line in lines if not re.match(r"^\s*\.(lib|include)\b", line, re.IGNORECASE))


def terminal_vectors(devices):
    """The saved vectors of every terminal of the oscillator's 1.8 V devices, each once."""
    names = []
    for _, *nets in devices:
        for net in nets:
            name = vector_name(net)
            if name != "0" and f"v({name})" not in names:
                names.append(f"v({name})")
    return names


def trial_setup(vdd):
    """Session commands that hold VCTRL at the window's centre and HOLD high for the trials."""
    return ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op", "let vcentre = v(vmid)",
            "set centre = $&vcentre", "alter @vctl[pulse] = [ $centre $centre 8n 100p 100p 1 2 ]",
            f"alter vhold dc = {vdd}", "destroy all"]


def trial_commands(codes, vdd):
    """Session commands that run each band at its trial code, kicked from the operating point."""
    commands = []
    for band, code in sorted(codes.items()):
        levels = [vdd * (band >> bit & 1) for bit in range(3)]
        commands += [f"alter vb{bit} dc = {level:g}" for bit, level in enumerate(levels)]
        commands += [f"alter va{bit} dc = {level:g}" for bit, level in enumerate(amplitude.code_levels(code, vdd))]
        commands += [f"tran {FIRST_STEP_S:g} {TRIAL_STOP_S:g} 0 {TRIAL_STEP_S:g}",
                     f"wrdata trial_{band:03b} v(ip) v(in) v(qp) v(qn)", "destroy all"]
    return commands


def trial_body(body):
    """The bench's circuit for the trials: the tank nodes saved, and the start by the oscillator
    bench's kicks in place of the coil currents that .ic sets."""
    if not re.search(r"^\.ic ", body, flags=re.MULTILINE):
        raise ValueError("the deck has no .ic line to replace")
    body = re.sub(r"^\.ic .*$", "* start\n" + start_sources(90, amplitude_v=TRIAL_KICK_V).rstrip("\n"),
                  body.replace("@TERMINALS@", "v(ip) v(in) v(qp) v(qn)"), flags=re.MULTILINE)
    return body


def rails_text(preamble, vdd, netlist):
    """The pump's rails deck, with rq_cp and the kit cells it uses where the netlist lacks them."""
    text = RAILS_DECK.format(vdd=f"{vdd:g}", share=f"{RAIL_SHARE:g}")
    held = {name.lower() for name in cells.subcircuits(netlist)}
    extra = ""
    if "rq_cp" not in held:
        path = ROOT / "spice" / "rq_cp.spice"
        extra = f".include {path}\n"
        netlist += "\n" + path.read_text()
    return (f"Rhizo-Quad pump rails\n{preamble}{extra}{cells.kit_cells_for(netlist + text)}\n{text}")


def pump_rails(log, vdd):
    """The pump's low and high rail from the rails deck's log, each checked against VMID."""
    values = {}
    for name in ("pump_vmid", "pump_up", "pump_down", "rail_low", "rail_high"):
        found = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
        if not found:
            raise ValueError(f"the rails run printed no {name}")
        values[name] = float(found.group(1))
    if not (values["pump_up"] > 0 and values["pump_down"] > 0):
        raise ValueError(f"pump currents {values['pump_up']:g} and {values['pump_down']:g} A at VMID are not both positive")
    if not 0 <= values["rail_low"] < values["pump_vmid"] < values["rail_high"] <= vdd + 1e-3:
        raise ValueError(f"rails {values['rail_low']:g} and {values['rail_high']:g} V do not lie either side of "
                         f"VMID {values['pump_vmid']:g} V inside the supply")
    return values


def startup_control(vdd, terminals, code=amplitude.START_CODE):
    """A .control block: band 000 at the start code at the window's centre with HOLD high, as the
    sequence starts the oscillator, then the same with EN low."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "op", "let vcentre = v(vmid)",
             "set centre = $&vcentre", "alter @vctl[pulse] = [ $centre $centre 8n 100p 100p 1 2 ]",
             f"alter vhold dc = {vdd}"]
    lines += [f"alter vb{bit} dc = 0" for bit in range(3)]
    lines += [f"alter va{bit} dc = {level}" for bit, level in enumerate(amplitude.code_levels(code, vdd))]
    step = 1 / (100 * 3.9e9)
    lines += [f"tran {step:.4g} {STARTUP_ON_S:.4g} 0 {step:.4g}", f"wrdata startup_on {' '.join(terminals)}",
              "alter ven dc = 0", f"tran {step:.4g} {STARTUP_OFF_S:.4g} 0 {step:.4g}", "wrdata startup_off v(ip) v(in)"]
    return "\n".join(lines + ["rusage time", ".endc", ".end", ""])


def startup_rates(folder):
    """The envelope's growth with the cores on and its decay with them off, 1/s."""
    rates = []
    for name, (low, high) in (("startup_on", GROWTH_SPAN_V), ("startup_off", DECAY_SPAN_V)):
        vectors = read_named(os.path.join(folder, name))
        for node in ("ip", "in"):
            if node not in vectors:
                raise ValueError(f"{name}: no vector {node}")
        rates.append(envelope_rate(vectors["time"], vectors["ip"] - vectors["in"], low, high, 0.5e-9))
    return rates


def trial_swing(path):
    """Mean single-ended swing of the four tank nodes over a trial's last TRIAL_READ_S."""
    vectors = read_named(path)
    for name in ("ip", "in", "qp", "qn"):
        if name not in vectors:
            raise ValueError(f"{path}: no vector {name}")
    t = vectors["time"]
    return amplitude.mean_swing(t, [vectors[name] for name in ("ip", "in", "qp", "qn")], t[-1] - TRIAL_READ_S)


def main():
    try:
        fref = float(os.environ["SIGNOFF_FREF_MHZ"]) * 1e6
    except (KeyError, ValueError):
        print("qvco_tune: SIGNOFF_FREF_MHZ is not set to a number", file=sys.stderr)
        return 1
    folder, preamble, vdd, netlist = setting("qvco_tune")
    devices = mos_devices(netlist)
    template = DECK.read_text()
    # the kit's standard cells that the deck uses beside the netlist's
    body = circuit(template) + "\n" + cells.kit_cells_for(circuit(template) + netlist) + "\n"
    terminals = terminal_vectors(devices)
    began = child_cpu_s()

    # Two ngspice processes run side by side from here on: rq_amp's threshold and the pump's rails
    # beside the start-up runs, then the search's trials, then the tuning runs, each split in two.
    with ThreadPoolExecutor(max_workers=2) as pool:
        # rq_amp's threshold and the pump's rails, beside the start-up gain at the start code
        def threshold_and_rails():
            value = detector.threshold_v(folder, preamble, vdd, fref)
            log = run_ngspice(folder, "rails", rails_text(preamble, vdd, netlist))
            return value, pump_rails(log, vdd)

        kicked = re.sub(r"^\.ic .*$", f".ic v(IP)={{vdd+{STARTUP_KICK_V:g}}} v(IN)={{vdd-{STARTUP_KICK_V:g}}}",
                        body.replace("@TERMINALS@", " ".join(terminals)), flags=re.MULTILINE)
        first = pool.submit(threshold_and_rails)
        startup = pool.submit(run_ngspice, folder, "startup",
                              f"Rhizo-Quad QVCO start-up\n{preamble}{kicked}\n{startup_control(vdd, terminals)}")
        threshold, rails = first.result()
        startup.result()
        print(f"qvco_tune: rq_amp's threshold {threshold:.4f} V a side")
        print(f"qvco_tune: the pump gives {rails['pump_up'] * 1e6:.1f} uA up and {rails['pump_down'] * 1e6:.1f} uA down "
              f"at VMID {rails['pump_vmid']:.3f} V, and a tenth of them at {rails['rail_low']:.4f} and "
              f"{rails['rail_high']:.4f} V")
        print(f"rail_low_v = {rails['rail_low']:.4f}")
        print(f"rail_high_v = {rails['rail_high']:.4f}")

        # the code that the calibration reaches in each band, the bands in two sessions
        halves = ({band: "a" for band in range(4)} | {band: "b" for band in range(4, 8)})
        deck = f"Rhizo-Quad QVCO amplitude trials\n{preamble}{trial_body(body)}\n.end\n"
        sessions = {half: Session(folder, f"trials_{half}", deck) for half in "ab"}
        try:
            list(pool.map(lambda session: session.send(trial_setup(vdd)), sessions.values()))

            def trial_all(codes):
                def run(half):
                    mine = {band: code for band, code in codes.items() if halves[band] == half}
                    sessions[half].send(trial_commands(mine, vdd))
                list(pool.map(run, "ab"))
                return {band: trial_swing(folder / f"trial_{band:03b}") for band in codes}

            codes, trials = amplitude.search_all(trial_all, range(8), threshold)
        finally:
            for session in sessions.values():
                session.close()
        for band in range(8):
            tried = ", ".join(f"{code}: {swing:.4f} V" for code, swing in trials[band])
            print(f"qvco_tune: band {band:03b} code {codes[band]:04b} ({tried})")
            print(f"amp_code_b{band} = {codes[band]}")

        # the tuning runs at those codes: bands 000 to 011 with the VCTRL step, and 100 to 111
        deck = template.split("\n", 1)[1]
        deck = "\n".join(line for line in deck.splitlines() if not re.match(r"^\s*\.(lib|include)\b", line, re.IGNORECASE))
        deck = cells.kit_cells_for(deck + netlist) + "\n" + deck
        deck = deck.replace("@CODES@", " ".join(str(codes[band]) for band in range(8)))
        deck = deck.replace("@TERMINALS@", " ".join(terminals))
        deck = deck.replace("@RAILS@", f"{rails['rail_low']:.4f} {rails['rail_high']:.4f}")
        runs = [pool.submit(run_ngspice, folder, f"tuning_{half}",
                            f"Rhizo-Quad QVCO tuning bench\n{preamble}"
                            + deck.replace("@B2@", str(high)).replace("@STEP@", str(1 - high)))
                for high, half in enumerate("ab")]
        for run in runs:
            run.result()
    print(f"qvco_tune: ngspice CPU {(child_cpu_s() - began) / 60:.2f} minutes in all")

    # the start-up gain at the start code in the band the sequence starts in
    growth, decay = startup_rates(folder)
    print(f"qvco_tune: band 000 at code {amplitude.START_CODE:04b}: envelope {growth / 1e9:+.3f} /ns with the cores on, "
          f"{decay / 1e9:+.3f} /ns with EN low")
    print(f"startup_gain = {startup_gain(growth, decay):.3f}")
    # the start code's stress once the swing has grown, where it grows within the run (fast corners)
    vectors = read_named(os.path.join(folder, "startup_on"))
    last = vectors["time"] >= STARTUP_ON_S - 4e-9
    volts, device, pair = device_stress(devices, vectors, last)[0]
    print(f"qvco_tune: at the start code, {single_ended_swing(vectors, STARTUP_ON_S - 4e-9):.3f} V a side over the "
          f"run's last 4 ns, largest {pair} {volts:.3f} V on {device}")
    print(f"startup_stress_v = {volts:.3f}")
    return figures(folder, devices, fref)


def rails_stress(folder, devices):
    """The largest device voltage with VCTRL at the pump's rails, every band at both, from the
    runs rails_<B2B1B0>_<1 low, 2 high> in folder."""
    worst = {}
    for code in range(8):
        for index in (1, 2):
            path = os.path.join(folder, f"rails_{code:03b}_{index}")
            vectors = read_named(path)
            for name in ("ip", "in", "vctrl"):
                if name not in vectors:
                    raise ValueError(f"{path}: no vector {name}")
            t = vectors["time"]
            if t[-1] < SETTLE_S + 2e-9:
                raise ValueError(f"{path}: the run ends at {t[-1]:g} s, before its reading window")
            keep = t >= SETTLE_S
            volts, device, pair = device_stress(devices, vectors, keep)[0]
            vctrl = float(np.mean(vectors["vctrl"][keep]))
            swing = single_ended_swing(vectors, SETTLE_S)
            print(f"qvco_tune: band {code:03b} at the pump's rail {vctrl:.3f} V: {swing:.3f} V a side, largest {pair} "
                  f"{volts:.3f} V on {device}")
            worst[(code, index)] = (volts, vctrl, device, pair)
    for code in range(8):
        print(f"stress_rails_b{code}_v = {max(worst[(code, 1)][0], worst[(code, 2)][0]):.3f}")
    volts, vctrl, device, pair = max(worst.values())
    print(f"qvco_tune: with VCTRL at the pump's rails, largest {pair} {volts:.3f} V on {device} at {vctrl:.3f} V")
    return volts


def figures(folder, devices, fref):
    """The tuning figures from the runs in folder."""
    folder = str(folder)
    # read every run
    bands = {}
    stress = {}
    swings = {}
    centre = {}
    paths = sorted(glob.glob(os.path.join(folder, "tune_*")))
    for path in paths:
        code, point = parse_name(path)
        vectors = read_named(path)
        t = vectors["time"]
        for name in ("ip", "in", "vctrl"):
            if name not in vectors:
                raise ValueError(f"{path}: no vector {name}")
        frequency = run_frequency(t, vectors["ip"] - vectors["in"])
        keep = t >= SETTLE_S
        vctrl = float(np.mean(vectors["vctrl"][keep]))
        bands.setdefault(code, {})[point] = (vctrl, frequency)
        worst = device_stress(devices, vectors, keep)
        for volts, device, pair in worst:
            if volts > stress.get((device, pair), (0.0,))[0]:
                stress[(device, pair)] = (volts, code, vctrl)
        volts, device, pair = worst[0]
        swing = 0.5 * float(np.ptp((vectors["ip"] - vectors["in"])[keep]))
        swings[(code, vctrl)] = single_ended_swing(vectors, SETTLE_S)
        if point == 3:
            if "i(vqvco)" not in vectors:
                raise ValueError(f"{path}: no vector i(vqvco)")
            centre[code] = (swings[(code, vctrl)], float(np.mean(vectors["i(vqvco)"][keep])))
        print(f"qvco_tune: band {code:03b} at {vctrl:.3f} V runs at {frequency / 1e9:.4f} GHz, "
              f"{swing:.3f} V differential peak, largest {pair} {volts:.3f} V on {device}")
    if sorted(bands) != list(range(8)):
        print(f"qvco_tune: bands {sorted(bands)} were run, need 0 to 7", file=sys.stderr)
        return 1
    for code, points in bands.items():
        if not {1, 3, 5} <= set(points):
            print(f"qvco_tune: band {code:03b} lacks a window end or its centre", file=sys.stderr)
            return 1

    # range and overlap
    limits = {code: band_limits(list(points.values())) for code, points in bands.items()}
    low, high = range_limits(limits)
    overlaps = overlaps_pct(limits)
    print(f"f_low_ghz = {low / 1e9:.4f}")
    print(f"f_high_ghz = {high / 1e9:.4f}")
    print(f"overlap_pct = {min(overlaps.values()):.1f}")
    for (upper, lower), overlap in overlaps.items():
        print(f"qvco_tune: bands {upper:03b} and {lower:03b} overlap by {overlap:.1f} %")

    # each band's swing and the oscillator's current at the window's centre
    for code, (swing, current) in sorted(centre.items()):
        print(f"swing_b{code}_v = {swing:.3f}")
        print(f"qvco_ma_b{code} = {current * 1e3:.3f}")

    # the weakest single-ended tank swing
    swing, (code, vctrl) = weakest(swings)
    print(f"qvco_tune: weakest tank swing in band {code:03b} at {vctrl:.3f} V")
    print(f"swing_min_v = {swing:.3f}")

    # device stress: the worst device of each kind (the name less its side and bit)
    ranked = sorted(((volts, device, pair, code, vctrl) for (device, pair), (volts, code, vctrl) in stress.items()),
                    reverse=True)
    kinds = set()
    for volts, device, pair, code, vctrl in ranked:
        kind = re.sub(r"[iq]?[pn]?\d*$", "", device)
        if kind not in kinds:
            kinds.add(kind)
            print(f"qvco_tune: stress {volts:.3f} V {pair} on {device} (band {code:03b}, VCTRL {vctrl:.3f} V)")
    print(f"stress_v = {ranked[0][0]:.3f}")
    print(f"stress_rails_v = {rails_stress(folder, devices):.3f}")

    # centre of each band, step and span at the target
    centres = {code: points[3][1] for code, points in bands.items()}
    for code in range(8):
        print(f"f_vmid_b{code}_ghz = {centres[code] / 1e9:.4f}")
    target = min(centres, key=lambda code: abs(centres[code] - RATIO * fref))
    print(f"target_band = {target}")
    neighbour = target + 1 if target < 7 else target - 1
    step = abs(centres[target] - centres[neighbour]) / centres[target]
    low, high = limits[target]
    print(f"band_step_pct = {100 * step:.2f}")
    print(f"band_span_pct = {100 * (high - low) / centres[target]:.2f}")

    # gain along the window
    gains = []
    for code, points in sorted(bands.items()):
        segment = slopes(list(points.values()))
        gains += segment
        if len(segment) == 4:
            for index, gain in enumerate(segment, start=1):
                print(f"kvco_b{code}_{index}_mhz_v = {gain / 1e6:.1f}")
    print(f"kvco_min_mhz_v = {min(gains) / 1e6:.1f}")
    print(f"kvco_max_mhz_v = {max(gains) / 1e6:.1f}")

    # control input: capacitance and the step's immediate and settled gain
    vectors = read_named(os.path.join(folder, "step_011"))
    for name in ("ip", "in", "vctrl", "i(vprobe)"):
        if name not in vectors:
            raise ValueError(f"step_011: no vector {name}")
    t = vectors["time"]
    capacitance = step_capacitance(t, vectors["i(vprobe)"], vectors["vctrl"])
    print(f"cvctrl_pf = {capacitance * 1e12:.3f}")
    f_before, immediate, settled, tau, change = step_response(t, vectors["ip"] - vectors["in"], vectors["vctrl"])
    print(f"qvco_tune: step of {change * 1e3:.1f} mV at {f_before / 1e9:.4f} GHz")
    print(f"kvco_step_immediate_mhz_v = {immediate / 1e6:.1f}")
    print(f"kvco_step_settled_mhz_v = {settled / 1e6:.1f}")
    print(f"step_gain_ratio = {immediate / settled:.3f}")
    # the slices' bias nodes take the gates' charge and return over microseconds
    early = (t >= STEP_AT_S - AVERAGE_S) & (t < STEP_AT_S)
    late = t >= t[-1] - AVERAGE_S
    for name in ("vb_var", "xvco.vbv2", "xvco.vbv3"):
        if name in vectors:
            moved = np.mean(vectors[name][late]) - np.mean(vectors[name][early])
            print(f"qvco_tune: {name} moved {moved * 1e3:.2f} mV with the step")
    if tau is None:
        print("qvco_tune: the step has no slow part, so its pole is above the control node's own settling")
    else:
        print(f"step_pole_mhz = {1 / (2 * math.pi * tau) / 1e6:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"qvco_tune: {error}", file=sys.stderr)
        sys.exit(1)
