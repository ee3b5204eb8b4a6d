"""QVCO phase noise from impulse sensitivity and device noise"""

# ngspice has no periodic noise analysis and its devices are silent in transient, so the phase
# noise here is an estimate from simulated parts: the impulse sensitivity function (ISF) of the
# running oscillator, from small charge kicks in one transient, and the noise of every device of
# rq_qvco and of the coils, from .noise with each device held at its bias at 16 points of the
# cycle, joined as in Hajimiri and Lee, "A general theory of phase noise in electrical
# oscillators". Slow noise on the varactor gates tunes the oscillator as VCTRL does, so it is
# added through the measured tuning gain. Noise of the biases from rq_bias is not included.
# The bench around the oscillator (its loads, its control voltage, its start) is the caller's.
# The kick run takes 200 steps a cycle; its first copy gives the snapshots before its first kick.

import math
import re
from concurrent import futures

import numpy as np

from . import isf as isf_measure
from . import waveform

# kick run, once the amplitude is within 0.5 % of its final value: kicks KICK_CYCLES apart (the
# copies' offset settles within two cycles), each port's a tenth of a cycle further on, the
# phase step read over LEVEL_CYCLES before each kick and before the next
KICK_START_S = 6e-9
KICK_CYCLES = 3
LEVEL_CYCLES = 1.1
STEPS_PER_CYCLE = 200
PULSE_S = 5e-12
PORTS = ("tank", "source")
KICKS_PER_PORT = 10
CHARGE_C = {"tank": 40e-15, "source": 15e-15}
TUNE_CURRENT_A = 2e-6
TUNE_STOP_S = 12e-9
TUNE_STEPS_PER_CYCLE = 50
F_NOMINAL_HZ = 3.2e9
START_V = 0.3
START_AT_S = 50e-12

# noise: .noise at two low frequencies and the carrier, each device's flicker carried between
# them and past them along its own slope to the offsets, two a decade over the jitter band and
# past it (a noise analysis of every snapshot costs about 7 s)
SNAPSHOTS = 16
OFFSET_HZ = 1e6
NOISE_FREQUENCIES_HZ = (1e4, 1e6)
LOW_FREQUENCIES_HZ = tuple(float(f"{10 ** (4 + half / 2):.6g}") for half in range(9))
L_HALF_H = 1e-9
GROUPS = ("tail", "core", "coil", "varactor", "other")

# nets that are AC ground for the tank: supplies, biases, codes, HOLD and the control voltage
QUIET = {"vdd", "vss", "0", "nb_tail", "vb_var", "vptat", "vctrl", "b0", "b1", "b2", "en",
         "a0", "a1", "a2", "a3", "hold"}
TANK_OFFSETS = {"ip": 0.0, "qp": -math.pi / 2, "in": -math.pi, "qn": math.pi / 2}
KIT_FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
KIT_RESISTOR = "sky130_fd_pr__res_high_po"
KIT_MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_F_PER_UM2 = 2e-15
SHEET_OHMS = 325.0
SHARED = {"VDD", "VSS", "HIGH", "0"}
TANKS = ("ip", "in", "qp", "qn")

# ---- netlist

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in the text."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends" and current:
            found[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(line)
    return found


def flatten(library, cell, nets, path):
    """Kit devices of a cell as (name, model, nets, params), nets in the bench's names."""
    ports, body = library[cell]
    mapping = {port.lower(): net for port, net in zip(ports, nets)}
    devices = []
    for line in body:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        params = " ".join(word for word in words[1:] if "=" in word)
        model, terminals = plain[-1].lower(), plain[:-1]
        local = [net if net == "0" else mapping.get(net.lower(), f"{path}.{net.lower()}") for net in terminals]
        name = f"{path}.{words[0].lower()}"
        if model in library:
            devices += flatten(library, model, local, name)
        else:
            devices.append((name, model, local, params))
    return devices


def reference_copy(text, suffix, shared=SHARED):
    """A second, independent copy of the bench's instances, sharing only the supply."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0][0] in "Vv":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        count = len(plain) - 1 if words[0][0] in "Xx" else 2
        renamed = [words[0] + suffix]
        for index, word in enumerate(words[1:]):
            is_net = index < count and "=" not in word and word.upper() not in shared
            renamed.append(word + suffix if is_net else word)
        lines.append(" ".join(renamed))
    return "\n".join(lines) + "\n"


# ---- roles of the devices

def mim_area(params):
    values = dict(word.split("=", 1) for word in params.split())
    try:
        return float(values.get("w", 1)) * float(values.get("l", 1)) * float(values.get("m", values.get("mult", 1)))
    except ValueError:
        return 1.0


class Roles:
    """Ports of the kick run, node sensitivities and source groups, from the QVCO's devices."""

    def __init__(self, devices):
        self.devices = devices
        self.fets = [device for device in devices if device[1] in KIT_FETS]
        self.source, self.gate = {}, {}
        for tank in TANK_OFFSETS:
            core = [device for device in self.fets if device[2][0] == tank]
            if not core:
                raise RuntimeError(f"no transistor drains tank node {tank}")
            self.gate[tank], self.source[tank] = core[0][2][1], core[0][2][2]
        self.core_gates = set(self.gate.values())
        self.sources = set(self.source.values())
        self.varactor_gates = {device[2][1] for device in self.fets if "vctrl" in device[2]}
        self.mims = [device for device in devices if device[1] == KIT_MIM]


    def port_nodes(self, port, tank):
        return {"tank": tank, "source": self.source[tank]}[port]

    def direct(self, node):
        """Kicked port and phase offset of a node, or None."""
        if node in TANK_OFFSETS:
            return "tank", TANK_OFFSETS[node]
        for tank in TANK_OFFSETS:
            if self.source[tank] == node:
                return "source", TANK_OFFSETS[tank]
        return None

    def sensitivity(self, node):
        """[(port, offset, weight)] of a node; [] for a net that is AC ground to the tank.

        A node joined by MIM capacitors to kicked nodes takes their sensitivities weighted by
        capacitor area; the charge it gets divides across those capacitors, so this reads high.
        Any other net (supplies, biases with their decoupling, logic) counts as AC ground.
        """
        if node in QUIET:
            return []
        found = self.direct(node)
        if found:
            return [(found[0], found[1], 1.0)]
        links = []
        for _, _, (top, bottom), params in self.mims:
            other = bottom if top == node else top if bottom == node else None
            if other is not None and self.direct(other):
                links.append((*self.direct(other), mim_area(params)))
        total = sum(link[2] for link in links)
        return [(port, offset, area / total) for port, offset, area in links]

    def coupling(self, node):
        """MIM capacitance that joins a node to kicked nodes, or 0 for a kicked or quiet net."""
        if node in QUIET or self.direct(node):
            return 0.0
        area = 0.0
        for _, _, (top, bottom), params in self.mims:
            other = bottom if top == node else top if bottom == node else None
            if other is not None and self.direct(other):
                area += mim_area(params)
        return MIM_F_PER_UM2 * area

    def group(self, device):
        _, model, nets, _ = device
        if model in KIT_FETS:
            if nets[0] in self.sources:
                return "tail"
            if nets[0] in TANK_OFFSETS:
                return "core"
            if "vctrl" in nets:
                return "varactor"
            return "other"
        if any(net in self.core_gates for net in nets):
            return "core"
        if "vb_var" in nets or any(net in self.varactor_gates for net in nets):
            return "varactor"
        return "other"

    @staticmethod
    def noise_port(device):
        """Terminal index whose current is sensed, and the two nets the noise flows between."""
        _, model, nets, _ = device
        if model in KIT_FETS:
            if nets[0] == nets[2]:
                return 1, (nets[1], nets[0])
            return 0, (nets[0], nets[2])
        return 0, (nets[0], nets[1])



# ---- runs

class Oscillator:
    """The caller's bench around rq_qvco: its instances, its start and how to run a deck.

    text holds the instances (the QVCO as XVCO on nets named as its ports, IP IN QP QN for the
    tanks, VCTRL for the control voltage); start(suffix) gives the sources that start a copy in
    the wanted mode; run(folder, name, deck) runs ngspice and returns the log; shared names the
    nets that a second copy of the bench keeps (supplies and stiff sources).
    """

    def __init__(self, folder, preamble, text, start, run, first_step, say, shared=SHARED):
        self.folder = folder
        self.preamble = preamble
        self.text = text
        self.start = start
        self.run = run
        self.first_step = first_step
        self.say = say
        self.shared = {net.upper() for net in shared}

    def ports(self):
        """Nets of the XVCO instance in the bench, in lower case."""
        for line in self.text.splitlines():
            words = line.split()
            if words and words[0].upper() == "XVCO":
                return [word.lower() for word in words[1:-1] if "=" not in word]
        raise RuntimeError("the bench has no XVCO instance")


def unkicked(oscillator, probes, stop, name, step, extra=""):
    """One copy of the bench started in the wanted mode, its probes written to a file."""
    data_path = oscillator.folder / f"{name}.txt"
    deck = (f"qvco {name} run\n{oscillator.preamble}{oscillator.text}{extra}\n{oscillator.start('')}"
            ".control\nset num_threads=1\nset wr_singlescale\n"
            f"tran {oscillator.first_step:g} {stop:g} 0 {step:g}\n"
            f"wrdata {data_path} {' '.join(f'v({net})' for net in probes)}\n.endc\n.end\n")
    oscillator.say(f"{name} run: {stop * 1e9:.0f} ns, one copy of the bench")
    oscillator.run(oscillator.folder, name, deck)
    return waveform.read_wrdata(str(data_path), probes)


def window_mean(waves, net, start, stop):
    t, v = waves[net]
    inside = (t >= start) & (t <= stop)
    return float(np.mean(v[inside]))


def window_frequency(waves, start, stop):
    t = waves["ip"][0]
    inside = (t >= start) & (t <= stop)
    return waveform.frequency(t[inside], (waves["ip"][1] - waves["in"][1])[inside], 0.0)


def coarse_step():
    """A time step for runs that read a frequency alone: TUNE_STEPS_PER_CYCLE of the fastest band."""
    return 1 / (TUNE_STEPS_PER_CYCLE * 1.15 * F_NOMINAL_HZ)


def tuning_gain(oscillator):
    """Gain from VCTRL to frequency, from two short runs, one with VCTRL raised by a small DC
    current: the varactor gates see the same gain with the opposite sign."""
    probes = list(TANKS) + ["vctrl"]
    base = unkicked(oscillator, probes, TUNE_STOP_S, "tuning_reference", coarse_step())
    waves = unkicked(oscillator, probes, TUNE_STOP_S, "tuning", coarse_step(),
                     f"\n* raise VCTRL\nITUNE 0 VCTRL DC {TUNE_CURRENT_A:g}\n")
    window = (TUNE_STOP_S - 5e-9, TUNE_STOP_S)
    shift = window_mean(waves, "vctrl", *window) - window_mean(base, "vctrl", *window)
    gain = (window_frequency(waves, *window) - window_frequency(base, *window)) / shift
    oscillator.say(f"VCTRL up {shift * 1e3:.1f} mV: {gain / 1e6:.0f} MHz/V")
    return gain


def free_run(oscillator, stop=KICK_START_S):
    """The running frequency (Hz) from a short unkicked run, read over its last 2 ns."""
    waves = unkicked(oscillator, list(TANKS), stop, "free", coarse_step())
    t = waves["ip"][0]
    if t[-1] < 0.999 * stop:
        raise RuntimeError(f"the free run stops at {t[-1]:.3e} s, before {stop:.3e} s")
    wave_i = waves["ip"][1] - waves["in"][1]
    edges = waveform.crossings(t, wave_i, 0.0, "rise")
    edges = edges[edges >= stop - 2e-9]
    if len(edges) < 3:
        raise RuntimeError("the oscillator does not run in the free run")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def start_kicks(frequency, capacitance, suffix="", amplitude=START_V, at=START_AT_S):
    """Charge pulses that start both tanks from their operating point at amplitude a side,
    Q a quarter period behind I (the wanted mode), with the tails on."""
    peak = amplitude / 2 * capacitance / PULSE_S
    lines = []
    for core, time in (("I", at), ("Q", at + 0.25 / frequency)):
        shape = f"PWL(0 0 {time:.6e} 0 {time + PULSE_S:.6e} {peak:.6e} {time + 2 * PULSE_S:.6e} 0)"
        lines.append(f"IS{core}P{suffix} 0 {core}P{suffix} {shape}")
        lines.append(f"IS{core}N{suffix} {core}N{suffix} 0 {shape}")
    return "\n".join(lines) + "\n"


def kick_schedule(period, start=KICK_START_S):
    """Kick times KICK_CYCLES apart, ports in turn, each port's phases a tenth of a cycle apart,
    as (time, port, period). The phase that each kick lands on is read from the run itself, so
    the schedule needs only the period."""
    if not period > 0:
        raise ValueError(f"period {period!r} is not positive")
    schedule = []
    for index in range(KICKS_PER_PORT * len(PORTS)):
        port = PORTS[index % len(PORTS)]
        phase = ((index // len(PORTS)) + 0.5 * (index % len(PORTS))) / KICKS_PER_PORT
        schedule.append((start + (index * KICK_CYCLES + phase) * period - PULSE_S, port, period))
    return schedule


def snapshot_commands(nets, period):
    """meas lines that sample every net at SNAPSHOTS phases of one I cycle before the first kick,
    the cycle found from the first copy's own crossings."""
    lines = [f"meas tran snap_first when v(ip)=v(in) rise=1 td={KICK_START_S - 3 * period:.6e}",
             f"meas tran snap_next when v(ip)=v(in) rise=2 td={KICK_START_S - 3 * period:.6e}",
             "let snap_period = snap_next - snap_first"]
    for phase in range(SNAPSHOTS):
        lines.append(f"let snap_{phase} = snap_first + {phase} * snap_period / {SNAPSHOTS}")
    for number, net in enumerate(nets):
        for phase in range(SNAPSHOTS):
            lines.append(f"meas tran s{number}_{phase} find v({net}) at=$&snap_{phase}")
    return lines


def parse_snapshots(log, nets):
    """{net: values at the SNAPSHOTS phases} from the kick run's log."""
    found = {(int(a), int(b)): float(value) for a, b, value in
             re.findall(r"^\s*s(\d+)_(\d+)\s*=\s*([-+0-9.eE]+)", log, re.M)}
    table = {}
    for number, net in enumerate(nets):
        values = [found.get((number, phase)) for phase in range(SNAPSHOTS)]
        if any(value is None for value in values):
            raise RuntimeError(f"the kick run gave no snapshot of {net}")
        table[net] = np.array(values)
    return table


def pulses(times, charge):
    points = ["0 0"]
    peak = charge / PULSE_S
    for time in times:
        points += [f"{time:.6e} 0", f"{time + PULSE_S:.6e} {peak:.6e}", f"{time + 2 * PULSE_S:.6e} 0"]
    return "PWL(" + " ".join(points) + ")"


def kick_run(oscillator, roles, schedule, stop, step, nets):
    """Two copies of the bench in one transient, kicked with opposite charges at the same
    times: they take the same steps, so the difference holds the kicks alone, twice over. The
    first copy's nets are sampled before the first kick for the noise snapshots. Returns the
    tank waves and the snapshots."""
    bench = oscillator.text
    starts = oscillator.start("") + oscillator.start("_r")

    # pulse pairs: I side, then the Q side a quarter period later, so the I-Q mode stays quiet
    sources = []
    for suffix, sign in (("", 1.0), ("_r", -1.0)):
        for port in PORTS:
            kicks = [(time, period) for time, kicked, period in schedule if kicked == port]
            for side, share in (("ip", 0.0), ("qp", 0.25)):
                node = roles.port_nodes(port, side)
                head, dot, tail = node.partition(".")
                node = head + suffix + dot + tail
                times = [time + share * period for time, period in kicks]
                sources.append(f"IK{port.upper()}{side.upper()}{suffix.upper()} 0 {node} "
                               f"{pulses(times, sign * CHARGE_C[port])}")

    data_path = oscillator.folder / "kicks.txt"
    probes = ["ip", "in", "qp", "qn", "ip_r", "in_r", "qp_r", "qn_r"]
    copy = reference_copy(bench, "_r", oscillator.shared)
    deck = (f"qvco kicks\n{oscillator.preamble}{bench}\n* copy kicked the other way\n{copy}\n"
            f"* start\n{starts}* kicks\n" + "\n".join(sources) + "\n"
            ".control\nset num_threads=1\nset wr_singlescale\n"
            f"tran {oscillator.first_step:g} {stop:g} 0 {step:g}\n"
            f"wrdata {data_path} {' '.join(f'v({net})' for net in probes)}\n"
            + "\n".join(snapshot_commands(nets, schedule[0][2])) + "\n.endc\n.end\n")
    oscillator.say(f"kick run: {len(schedule)} kicks, {stop * 1e9:.0f} ns at {step * 1e12:.3f} ps steps, "
                   f"two copies of the bench")
    log = oscillator.run(oscillator.folder, "kicks", deck)
    return waveform.read_wrdata(str(data_path), probes), parse_snapshots(log, nets)


def isf_from_run(waves, schedule, qmax):
    """ISF of each port from the edge offsets between the two oppositely kicked copies."""
    t = waves["ip"][0]
    offsets = []
    for plus, minus in (("ip", "in"), ("qp", "qn")):
        first = waveform.crossings(t, waves[plus][1] - waves[minus][1], 0.0, "rise")
        second = waveform.crossings(t, waves[plus + "_r"][1] - waves[minus + "_r"][1], 0.0, "rise")
        index = np.clip(np.searchsorted(first, second), 1, len(first) - 1)
        nearest = np.where(np.abs(first[index] - second) < np.abs(first[index - 1] - second),
                           first[index], first[index - 1])
        offsets.append((second, nearest - second))

    # the copies' mean edge is the unkicked one to first order
    reference, offset = offsets[0]
    middle = reference + offset / 2

    def level(start, stop):
        means = []
        for edges, offset in offsets:
            inside = (edges >= start) & (edges < stop)
            if np.count_nonzero(inside) < 1:
                raise RuntimeError(f"no edge between {start:.3e} and {stop:.3e} s")
            means.append(np.mean(offset[inside]))
        return float(np.mean(means))

    # phase and phase step of each kick, the step read late in the gap before the next kick
    results = {port: ([], []) for port in PORTS}
    ends = [entry[0] for entry in schedule[1:]] + [t[-1]]
    for (time, port, _), end in zip(schedule, ends):
        centre = time + PULSE_S
        last = middle[middle <= centre][-1]
        period = middle[middle > centre][0] - last
        before = level(time - LEVEL_CYCLES * period, time)
        after = level(end - LEVEL_CYCLES * period, end)
        # the copies moved apart by two kicks, and each kick is a pair of pulses
        shift = -2 * math.pi * (after - before) / period / 4
        results[port][0].append(2 * math.pi * (centre - last) / period)
        results[port][1].append(shift)

    # one ISF per port
    isf = {}
    for port, (phases, shifts) in results.items():
        values, rms, dc = isf_measure.isf_from_kicks(np.array(phases), np.array(shifts),
                                                     CHARGE_C[port], qmax)
        order = np.argsort(phases)
        isf[port] = (np.array(phases)[order], values[order], rms, dc)
    return isf


def device_weights(roles, isf, device, phases):
    """ISF of a device's noise current: that of the net it enters less that of the net it leaves."""
    _, (plus, minus) = Roles.noise_port(device)
    weights = np.zeros(len(phases))
    for node, sign in ((plus, 1.0), (minus, -1.0)):
        for port, offset, share in roles.sensitivity(node):
            weights = weights + sign * share * gamma(isf, port, phases + offset)
    return weights


def gamma(isf, port, phases):
    """Periodic linear interpolation of a port's ISF."""
    grid, values, _, _ = isf[port]
    return np.interp(np.mod(phases, 2 * math.pi), grid, values, period=2 * math.pi)


# ---- device noise

def noise_deck(preamble, devices, table, coil_dc, frequency, coupled):
    """Each device held at each snapshot's bias, its sensed current summed into one output."""
    lines = [f"qvco device noise\n{preamble}", "VIN NIN 0 0 ac 1", "RIN NIN 0 1", "ROUT OUT 0 1"]
    for number, device in enumerate(devices):
        _, model, nets, params = device
        sensed, _ = Roles.noise_port(device)
        for phase in range(SNAPSHOTS):
            tag = f"D{number}K{phase}"
            terminals = []
            for index, net in enumerate(nets):
                node = f"N{tag}T{index}"
                terminals.append(node)
                value = table[net][phase]
                if index == sensed:
                    lines.append(f"VS{tag}T{index} H{tag} 0 {value:.6f}")
                    lines.append(f"VA{tag} H{tag} {node} 0")
                    lines.append(f"F{tag} 0 OUT VA{tag} 1")
                else:
                    lines.append(f"VS{tag}T{index} {node} 0 {value:.6f}")
            lines.append(f"X{tag} {' '.join(terminals)} {model} {params}")

    # coil: the current of one half into its end node
    lines += [f"VCA CA 0 {coil_dc:.6f}", "VACOIL CA COILA 0", "FCOIL 0 OUT VACOIL 1",
              f"VCB COILB 0 {coil_dc:.6f}", f"VCT COILT 0 {coil_dc:.6f}", "XCOIL COILA COILB COILT rq_coil"]

    # one analysis per frequency, each leaving one plot of densities
    control = [".control", "set num_threads=1", "set sqrnoise", "option klu=0"]
    for index, value in enumerate(NOISE_FREQUENCIES_HZ + (frequency,)):
        control += [f"noise v(OUT) VIN lin 1 {value:.6e} {value:.6e} 1", f"echo @frequency {index}", "print all"]

    # small-signal admittance of transistors behind a MIM: gds across a channel, cgg at a gate
    control += ["op", "echo @admittance"]
    for number in coupled:
        _, model, nets, _ = devices[number]
        name = "m" + model
        value = "cgg" if nets[0] == nets[2] else "gds"
        control += [f"print @m.xd{number}k{phase}.{name}[{value}]" for phase in range(SNAPSHOTS)]
    return "\n".join(lines + control + [".endc", ".end", ""])


def parse_admittance(log):
    """{(device, snapshot): value} of the gds and cgg printed after the noise analyses."""
    found = {}
    tail = log.split("@admittance", 1)
    if len(tail) != 2:
        raise RuntimeError("the noise log holds no admittances")
    for match in re.finditer(r"@m\.xd(\d+)k(\d+)\.\S+\[(gds|cgg)\]\s*=\s*([-+0-9.eE]+)", tail[1]):
        found[(int(match.group(1)), int(match.group(2)))] = (match.group(3), float(match.group(4)))
    return found


def coupling_factor(roles, device, admittance, omega, resistance):
    """Share of a device's short-circuit noise power that reaches the tank through the MIM
    capacitors of its nets: 1 / |1 + y Z|^2, y its own admittance, Z the capacitors in series."""
    _, (plus, minus) = Roles.noise_port(device)
    capacitances = [roles.coupling(net) for net in (plus, minus)]
    impedance = sum(1 / (1j * omega * c) for c in capacitances if c > 0)
    if impedance == 0:
        return 1.0
    if admittance is None:
        value = 1 / resistance
    elif admittance[0] == "cgg":
        value = 1j * omega * admittance[1]
    else:
        value = admittance[1]
    return 1 / abs(1 + value * impedance) ** 2


def parse_noise(log, count):
    """{(device, snapshot) or 'coil': ([density at each analysed frequency], [its flicker part])}
    in A^2/Hz."""
    blocks = log.split("@frequency ")[1:]
    if len(blocks) != len(NOISE_FREQUENCIES_HZ) + 1:
        raise RuntimeError(f"{len(blocks)} noise analyses in the log")
    densities = {}
    for index, block in enumerate(blocks):
        values = {}
        for line in block.splitlines()[1:]:
            match = re.match(r"^\s*(onoise\S*)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                values[match.group(1)] = float(match.group(2))
        # a component's name is its element's name and a suffix
        names = set(values)
        parts = {name for name in names
                 if name.rsplit(".", 1)[0] in names or name.rsplit("_", 1)[0] in names}
        flickers = {}
        for part in parts:
            if part.endswith("1overf"):
                base = part[:-len("1overf") - 1]
                flickers[base] = flickers.get(base, 0.0) + values[part]
        for name in names - parts:
            match = re.search(r"\.(xd(\d+)k(\d+)|xcoil)\.", name)
            if not match:
                continue
            key = "coil" if match.group(1) == "xcoil" else (int(match.group(2)), int(match.group(3)))
            if key == "coil" and not re.search(r"\.xcoil\.ra$", name):
                continue
            flicker = flickers.get(name, 0.0)
            total, slow = densities.setdefault(key, ([0.0] * len(blocks), [0.0] * len(blocks)))
            total[index] += values[name]
            slow[index] += flicker
    expected = count * SNAPSHOTS + 1
    if len(densities) != expected:
        raise RuntimeError(f"noise of {len(densities)} device states read, {expected} expected")
    return densities


def at_offsets(entry, offsets=LOW_FREQUENCIES_HZ):
    """A device state's density at the offsets and the carrier: its white part at the lowest
    analysed frequency and its flicker along the slope between the two analysed ones (1/f where
    either is zero), the carrier's as analysed."""
    total, slow = entry
    low, high = NOISE_FREQUENCIES_HZ
    white = max(total[0] - slow[0], 0.0)
    slope = math.log(slow[0] / slow[1]) / math.log(high / low) if slow[0] > 0 and slow[1] > 0 else 1.0
    return [white + slow[0] * (low / offset) ** slope for offset in offsets] + [total[-1]]


def resistor_ohms(device):
    """Resistance of a kit poly resistor from its squares; None for other devices."""
    if device[1] != KIT_RESISTOR:
        return None
    values = dict(word.split("=", 1) for word in device[3].split())
    return SHEET_OHMS * float(values.get("l", 1)) / float(values.get("w", 1))


def varactor_feeds(roles, devices):
    """{bias net inside rq_qvco: varactor gates it feeds through their resistors}."""
    feeds = {}
    for name, model, nets, _ in devices:
        if model != KIT_RESISTOR:
            continue
        gates = [net for net in nets[:2] if net in roles.varactor_gates]
        others = [net for net in nets[:2] if net not in roles.varactor_gates]
        if len(gates) == 1 and others and others[0] not in QUIET:
            feeds.setdefault(others[0], set()).add(gates[0])
    return feeds


def varactor_fm(roles, noisy, densities, feeds, gain, offsets):
    """Phase noise from slow noise voltage on the varactor gates, which tunes like VCTRL.

    Each gate is given an equal share of the tuning gain. Its own bias resistor's noise is
    filtered by the resistor and the gate's MIM; a bias net inside rq_qvco (with its own
    decoupling) adds noise common to every gate it feeds. L = K^2 S_v / (2 f^2).
    """
    share = gain / len(roles.varactor_gates)
    omega = 2 * math.pi * offsets
    result = np.zeros(len(offsets))
    for number, device in enumerate(noisy):
        if device[1] != KIT_RESISTOR:
            continue
        current = np.mean([densities[(number, phase)][:-1] for phase in range(SNAPSHOTS)], axis=0)
        resistance = resistor_ohms(device)
        gates = [net for net in device[2][:2] if net in roles.varactor_gates]

        # a gate's own resistor
        if gates:
            capacitance = roles.coupling(gates[0])
            voltage = current * np.abs(1 / (1 / resistance + 1j * omega * capacitance)) ** 2
            result += share**2 * voltage / (2 * offsets**2)
            continue

        # a bias net's resistors, common to the gates that it feeds
        for net in set(device[2][:2]) & set(feeds):
            loads = [other for other in roles.devices if other[1] == KIT_RESISTOR and net in other[2][:2]]
            # the gate resistors end on capacitors, so they carry no current at these offsets
            conductance = sum(1 / resistor_ohms(other) for other in loads
                              if not set(other[2][:2]) & roles.varactor_gates)
            decoupling = MIM_F_PER_UM2 * sum(mim_area(mim[3]) for mim in roles.mims if net in mim[2])
            voltage = current * np.abs(1 / (conductance + 1j * omega * decoupling)) ** 2
            gate = next(iter(feeds[net]))
            gate_resistance = next(resistor_ohms(other) for other in loads if gate in other[2][:2])
            lowpass = np.abs(1 / (1 + 1j * omega * gate_resistance * roles.coupling(gate))) ** 2
            result += (share * len(feeds[net])) ** 2 * voltage * lowpass / (2 * offsets**2)
    return result



# ---- main

def estimate(oscillator, netlist, gain=None, frequency=None, steps=STEPS_PER_CYCLE):
    """Phase noise by source group over LOW_FREQUENCIES_HZ, the ISF of each port, the offsets,
    the running frequency and the kick run's time step. gain is the tuning gain in Hz/V for the
    varactor gates' own noise, or a function that gives it once the noise runs are done; None
    measures it with two short runs. frequency is where the oscillator runs, which places the
    kicks and sets the step (steps a cycle); None measures it with a short run."""
    say = oscillator.say
    library = subcircuits(netlist)
    if "rq_qvco" not in library:
        raise RuntimeError("rq_qvco is not in the netlist")
    top = "xvco"
    ports = oscillator.ports()
    devices = flatten(library, "rq_qvco", ports, top)
    roles = Roles(devices)
    feeds = varactor_feeds(roles, devices)
    noisy = [device for device in devices if device[1] in KIT_FETS + (KIT_RESISTOR,)
             and (any(roles.sensitivity(net) for net in Roles.noise_port(device)[1])
                  or device[1] == KIT_RESISTOR and set(device[2]) & set(feeds))]
    say(f"{len(devices)} kit devices in rq_qvco, {len(noisy)} of them noisy and seen by the tank; "
        f"kicks on the tank and on {roles.source['ip']}")

    # kicks and snapshots in one run at the running frequency
    if frequency is None:
        frequency = free_run(oscillator)
        say(f"the free run runs at {frequency / 1e9:.4f} GHz")
    period = 1 / frequency
    step = period / steps
    nets = sorted({net for device in devices for net in device[2]} - {"vss", "0"} | set(TANKS))
    schedule = kick_schedule(period)
    stop = schedule[-1][0] + KICK_CYCLES * period
    waves, table = kick_run(oscillator, roles, schedule, stop, step, nets)
    table["vss"] = table["0"] = np.zeros(SNAPSHOTS)

    # the running cycle before the first kick: frequency and amplitude
    t = waves["ip"][0]
    wave_i = waves["ip"][1] - waves["in"][1]
    edges = waveform.crossings(t, wave_i, 0.0, "rise")
    edges = edges[(edges >= KICK_START_S - 2e-9) & (edges < schedule[0][0])]
    if len(edges) < 3:
        raise RuntimeError("the oscillator does not run before the first kick")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    near = (t >= edges[0]) & (t <= edges[-1])
    amplitude = 0.25 * (wave_i[near].max() - wave_i[near].min())
    capacitance = 1 / ((2 * math.pi * frequency) ** 2 * L_HALF_H)
    qmax = capacitance * amplitude
    say(f"running at {frequency / 1e9:.4f} GHz ({period / step:.0f} steps a cycle at "
        f"{step * 1e12:.3f} ps), {amplitude:.3f} V a tank node, qmax {qmax * 1e12:.3f} pC")
    isf = isf_from_run(waves, schedule, qmax)
    for port in PORTS:
        say(f"ISF at the {port} node: rms {isf[port][2]:.3f}, mean {isf[port][3]:+.3f}")

    # device noise and admittance at the snapshots
    coil_dc = float(np.mean(table["ip"]))
    coupled = [number for number, device in enumerate(noisy) if device[1] in KIT_FETS
               and any(roles.coupling(net) > 0 for net in Roles.noise_port(device)[1])]
    deck = noise_deck(oscillator.preamble, noisy, table, coil_dc, frequency, coupled)
    log = oscillator.run(oscillator.folder, "noise", deck)

    # tuning gain for the varactor gates' own noise
    if gain is None:
        gain = tuning_gain(oscillator)
    elif callable(gain):
        gain = gain()
    densities = {key: at_offsets(entry) for key, entry in parse_noise(log, len(noisy)).items()}
    admittances = parse_admittance(log)
    if len(admittances) != len(coupled) * SNAPSHOTS:
        raise RuntimeError(f"{len(admittances)} admittances read, {len(coupled) * SNAPSHOTS} expected")

    # join: white noise through Gamma rms, flicker through Gamma dc
    phases = 2 * math.pi * np.arange(SNAPSHOTS) / SNAPSHOTS
    offsets = np.array(LOW_FREQUENCIES_HZ)
    power = {group: np.zeros(len(offsets)) for group in GROUPS}
    omega = 2 * math.pi * frequency
    for number, device in enumerate(noisy):
        weights = device_weights(roles, isf, device, phases)
        if not np.any(weights):
            continue
        spectra = np.array([densities[(number, phase)] for phase in range(SNAPSHOTS)])
        resistance = resistor_ohms(device)
        white, flicker = np.zeros(SNAPSHOTS), np.zeros((SNAPSHOTS, len(offsets)))
        for phase in range(SNAPSHOTS):
            admittance = admittances.get((number, phase))
            white[phase] = spectra[phase, -1] * coupling_factor(roles, device, admittance, omega, resistance)
            for index, offset in enumerate(offsets):
                low = max(spectra[phase, index] - spectra[phase, -1], 0.0)
                flicker[phase, index] = low * coupling_factor(roles, device, admittance, 2 * math.pi * offset,
                                                              resistance)
        total = np.mean(weights**2 * white) + np.mean(weights[:, None] * np.sqrt(flicker), axis=0) ** 2
        power[roles.group(device)] += total
    tank_weights = gamma(isf, "tank", phases)
    power["coil"] += 4 * np.mean(tank_weights**2) * densities["coil"][-1]

    scale = 1 / (2 * qmax**2 * (2 * math.pi * offsets) ** 2)
    phase_noise = {group: power[group] * scale for group in GROUPS}
    phase_noise["varactor"] = phase_noise["varactor"] + varactor_fm(roles, noisy, densities, feeds, gain, offsets)
    return phase_noise, isf, offsets, frequency, step
