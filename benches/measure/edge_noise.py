"""Edge jitter of switching stages from .noise at their crossings"""

# ngspice has no periodic noise analysis and its devices are silent in transient, so the edge
# jitter here is an estimate. Each node that carries the edge is frozen at the instant it
# crosses: every net of the chain is held at its value in the transient, the chain's own nets
# through 1 GH, which carries their DC current and leaves them free at the offsets of .noise,
# and inputs, supplies and biases directly. .noise then gives the node's voltage noise from
# every device, and the node's slope at the crossing turns it into time.
# A node held by conductance g with capacitance C settles with tau = C / g, read off its white
# spectrum S as tau = 4 (integral of S) / max((2 pi f)^2 S). Over its transition T (from 10 % of
# its swing to the crossing) it gathers 1 - exp(-2 T / tau) of its stationary white variance, and
# (1 - exp(-T / tau))^2 of a slow offset, whose frozen density is first taken back to DC through
# the node's pole. Each device counts once, at the node where its white noise moves the edge most.

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import qvco_noise, waveform

HOLD_H = 1e9
SWEEP = (1e4, 1e12, 4)
OFFSETS = (1e4, 1e8)
RISE_SHARE = 0.1
LEAD = 5e-12
SUPPLIES = {"0", "vdd", "vss", "high"}
NOISE_SUM_TOLERANCE = 0.02


@dataclass
class Device:
    name: str
    model: str
    nets: list
    kind: str


@dataclass
class Item:
    """A node (or a differential pair) as it carries the edge."""
    nets: tuple
    time: float
    slope: float
    transition: float
    group: str = ""
    tau: float = 0.0
    white_v2: float = 0.0
    devices: dict = field(default_factory=dict)

    @property
    def label(self):
        return "-".join(self.nets)


# ---- netlist

def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in the text, names and ports in lower case."""
    return {name: ([port.lower() for port in ports], body)
            for name, (ports, body) in qvco_noise.subcircuits(text).items()}


def kind_of(model):
    model = model.lower()
    if "fet" in model:
        return "fet"
    if "res" in model:
        return "res"
    if "cap" in model:
        return "cap"
    return "other"


def flatten(library, lines, path="", mapping=None):
    """Kit devices, resistors and capacitors of element lines, nets in ngspice's flat names."""
    mapping = mapping or {}

    def net(name):
        name = name.lower()
        if name == "0" or not path:
            return mapping.get(name, name)
        return mapping.get(name, f"{path}.{name}")

    devices = []
    for line in lines:
        words = line.split()
        letter = words[0][0].lower()
        name = f"{path}.{words[0].lower()}" if path else words[0].lower()
        if letter == "x":
            plain = [word for word in words[1:] if "=" not in word]
            model, terminals = plain[-1].lower(), [net(word) for word in plain[:-1]]
            if model in library:
                ports, body = library[model]
                if len(ports) != len(terminals):
                    raise ValueError(f"{name}: {len(terminals)} nets for {model}'s {len(ports)} ports")
                devices += flatten(library, body, name, dict(zip(ports, terminals)))
            else:
                devices.append(Device(name, model, terminals, kind_of(model)))
        elif letter in "cr":
            devices.append(Device(name, "capacitor" if letter == "c" else "resistor",
                                  [net(words[1]), net(words[2])], "cap" if letter == "c" else "res"))
    return devices


class Chain:
    """A chain of stages in a bench, the loads that its last nets drive, and passives on its nets.

    lines are the bench's element lines of all these; stages are the top-level instances whose
    devices' noise counts; loads only load; released are the top-level nets that the stages
    drive. Every other net is an input, a supply or a bias, held at its value.
    """

    def __init__(self, lines, library_text, stages, released, loads=()):
        self.lines = list(lines)
        self.library = subcircuits(library_text)
        self.devices = flatten(self.library, self.lines)
        self.stages = tuple(stage.lower() for stage in stages)
        self.loads = tuple(load.lower() for load in loads)
        self.nets = sorted({net for device in self.devices for net in device.nets} - {"0"})
        released = {net.lower() for net in released}
        missing = released - set(self.nets)
        if missing:
            raise ValueError(f"released nets {sorted(missing)} are not in the chain")
        self.free = {net for net in self.nets if net in released
                     or any(net.startswith(stage + ".") for stage in self.stages)}
        if not self.free:
            raise ValueError("the chain has no net of its own")

    def counted(self, device):
        """True for a device of a stage (not of a load or a passive outside them)."""
        return any(device.name.startswith(stage + ".") for stage in self.stages)

    def causes(self, net):
        """What can move this net: for each path of transistors in series from it to a held net
        (through nets of the chain that drive no gate), the gates along the path, and for a pass
        transistor straight to another net of the chain, its gate; and the far ends of resistors
        and capacitors on it. A path that turns back up through a pair's shared source is none.
        Returns (paths, far ends)."""
        gates = self.gates()
        paths, ends = [], set()

        def walk(node, path, used):
            for device in self.devices:
                if device.kind != "fet" or device.name in used or node not in self.channels(device):
                    continue
                far = [each for each in self.channels(device) if each != node]
                along = path + [device.nets[1]]
                if not far or far[0] == net:
                    continue
                if far[0] in self.free and far[0] not in gates:
                    walk(far[0], along, used | {device.name})
                elif far[0] not in self.free or len(along) == 1:
                    paths.append(along)

        walk(net, [], frozenset())
        for device in self.devices:
            if device.kind in ("res", "cap") and net in device.nets[:2]:
                ends |= set(device.nets[:2])
        ends.discard(net)
        return paths, ends

    def gates(self):
        """Nets that drive a transistor's gate."""
        return {device.nets[1] for device in self.devices if device.kind == "fet"}

    def channels(self, device):
        """The nets that a device's current flows between."""
        return device.nets[0:3:2] if device.kind == "fet" else device.nets[:2]

    def local(self, nets, items):
        """Names of the devices whose current reaches these nets directly or through nets of the
        chain that carry no edge of their own (a shared source, a stack, a coupling capacitor's
        far end, a mirror's diode): the stage that drives them."""
        frontier, seen, found = list(nets), set(nets), set()
        while frontier:
            net = frontier.pop()
            for device in self.devices:
                ends = self.channels(device)
                if net not in ends:
                    continue
                found.add(device.name)
                for other in ends:
                    if other in self.free and other not in items and other not in seen:
                        seen.add(other)
                        frontier.append(other)
        return found

    def diodes(self):
        """Nets with a diode-connected transistor (a mirror's input): analog nodes that only
        pass an edge on."""
        return {device.nets[0] for device in self.devices if device.kind == "fet" and device.nets[0] == device.nets[1]}

    def signature(self, net):
        return sorted((device.model, tuple(index for index, each in enumerate(device.nets) if each == net))
                      for device in self.devices if net in device.nets)

    def partner(self, net):
        """The other side of a differential pair: the drain or gate of a transistor of the same
        model that shares this one's source on a net of the chain, both drains on distinct nets
        of the chain, with the same load."""
        found = set()
        for device in self.devices:
            if device.kind != "fet" or device.nets[2] not in self.free or device.nets[0] not in self.free:
                continue
            for role in (0, 1):
                if device.nets[role] != net:
                    continue
                for other in self.devices:
                    if (other is not device and other.kind == "fet" and other.model == device.model
                            and other.nets[2] == device.nets[2] and other.nets[0] in self.free
                            and other.nets[0] != device.nets[0] and other.nets[1] != device.nets[1]):
                        found.add(other.nets[role])
        found = {other for other in found if other in self.free and other != net
                 and self.signature(other) == self.signature(net)}
        return found.pop() if len(found) == 1 else None


# ---- the edge through the chain

def signal(waves, nets):
    """A net's waveform, or a pair's difference."""
    t, v = waves[nets[0]]
    if len(nets) == 2:
        v = v - np.interp(t, *waves[nets[1]])
    return np.asarray(t, dtype=float), np.asarray(v, dtype=float)


def level_of(t, v, nets, start, stop):
    """The crossing level: zero for a pair, the middle of the swing for a net."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"{'-'.join(nets)}: no record between {start:g} and {stop:g} s")
    low, high = float(np.min(v[inside])), float(np.max(v[inside]))
    return (0.0 if len(nets) == 2 else 0.5 * (low + high)), low, high


def last_crossing(t, v, level, before, after):
    """The latest crossing of level in either direction within (after, before]: a node behind a
    coupling capacitor's high-pass may cross a little before the node that drives it."""
    times = np.concatenate([waveform.crossings(t, v, level, "rise"), waveform.crossings(t, v, level, "fall")])
    times = times[(times > after) & (times <= before)]
    return float(np.max(times)) if len(times) else None


def describe(waves, nets, time, start):
    """Slope at the crossing and the transition from 10 % of the swing to it, the swing taken
    from start to a quarter of that span past the crossing."""
    t, v = signal(waves, nets)
    level, low, high = level_of(t, v, nets, start, min(time + 0.25 * (time - start), t[-1]))
    slope = float(np.interp(time, t, np.gradient(v, t)))
    if slope == 0 or high - low <= 0:
        raise ValueError(f"{'-'.join(nets)} does not move at {time:g} s")
    swing = high - low
    begin = (low + RISE_SHARE * swing) if slope > 0 else (high - RISE_SHARE * swing)
    earlier = waveform.crossings(t, v, begin, "rise" if slope > 0 else "fall")
    earlier = earlier[earlier < time]
    if not len(earlier):
        raise ValueError(f"{'-'.join(nets)}: no start of its transition before {time:g} s")
    return abs(slope), float(time - earlier[-1])


def trace(waves, chain, output, time, lag, span, stops=()):
    """Items that carry an edge of output at time back to the chain's inputs, pairs taken
    together. A net moves another with its latest crossing within lag before the other's (or
    LEAD after it: a node behind a coupling capacitor's high-pass crosses a little early). Of the
    gates along a path of transistors in series, only the one that crossed last moves the node:
    the others (a latch's data behind its clock, a clocked stack's data) had settled. The walk
    goes through every net of the chain, but only the output and nets that drive a gate (not a
    mirror's diode) carry the edge."""
    stops = {stop.lower() for stop in stops}
    gates = chain.gates() - chain.diodes()

    def unit(net):
        other = chain.partner(net)
        return tuple(sorted((net, other))) if other else (net,)

    def crossing(candidate, moment):
        if any(each not in chain.free for each in candidate):
            return None
        t, v = signal(waves, candidate)
        level, _, _ = level_of(t, v, candidate, moment - span, min(moment + 0.25 * span, t[-1]))
        return last_crossing(t, v, level, moment + LEAD, moment - lag)

    first = unit(output.lower())
    found = {first: time}
    queue = [first]
    while queue:
        nets = queue.pop()
        moment = found[nets]
        causes = set()
        for net in nets:
            paths, ends = chain.causes(net)
            for path in paths:
                timed = [(crossing(unit(gate), moment), unit(gate)) for gate in path if gate not in nets]
                timed = [(when, candidate) for when, candidate in timed if when is not None]
                if timed:
                    causes.add(max(timed)[1])
            causes |= {unit(end) for end in ends if end not in nets}
        for candidate in sorted(causes):
            if candidate in found or any(each in stops for each in candidate):
                continue
            when = crossing(candidate, moment)
            if when is not None:
                found[candidate] = when
                queue.append(candidate)
    items = []
    for nets, moment in found.items():
        if nets != first and not any(net in gates for net in nets):
            continue
        slope, transition = describe(waves, nets, moment, moment - span)
        items.append(Item(nets, moment, slope, transition))
    return sorted(items, key=lambda item: item.time)


# ---- the frozen chain

def probes(chain):
    return [f"v({net})" for net in chain.nets]


def frozen_deck(title, preamble, chain, values, item, table):
    """The chain with every net held at its value at the item's crossing, and .noise of the
    item's node (or pair) over SWEEP, every device's density written to table."""
    lines = [title, preamble.rstrip("\n"), "* the chain", *chain.lines, "* nets held as in the transient"]
    for number, net in enumerate(chain.nets):
        value = values[net]
        if net in chain.free:
            lines += [f"VH{number} NH{number} 0 dc {value:.9g}", f"LH{number} {net} NH{number} {HOLD_H:g}"]
        else:
            lines.append(f"VH{number} {net} 0 dc {value:.9g}")
    output = f"v({item.nets[0]})" if len(item.nets) == 1 else f"v({item.nets[0]},{item.nets[1]})"
    low, high, points = SWEEP
    lines += ["* the analysis's input, not connected to the chain", "VNIN NIN 0 dc 0 ac 1", "RNIN NIN 0 1",
              ".control", "set num_threads=1", "set sqrnoise", "option klu=0", "op",
              f"noise {output} VNIN dec {points} {low:g} {high:g} 1",
              "setplot noise1", "set wr_vecnames", "set wr_singlescale", f"wrdata {table} all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def snapshot(waves, chain, time):
    """Every net of the chain at time."""
    missing = [net for net in chain.nets if net not in waves]
    if missing:
        raise ValueError(f"the transient lacks {len(missing)} nets of the chain, {missing[0]} first")
    return {net: float(np.interp(time, *waves[net])) for net in chain.nets}


def read_table(path):
    """{vector: values} of a .noise run's wrdata table with its names, the frequency first."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise ValueError(f"{path}: fewer than two frequencies")
    names = rows[0]
    if names[0] != "frequency" or any(len(row) != len(names) for row in rows[1:]):
        raise ValueError(f"{path}: not a table of densities by frequency")
    try:
        values = np.array(rows[1:], dtype=float)
    except ValueError:
        raise ValueError(f"{path}: a density is not a number") from None
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a density is not finite")
    return {name: values[:, index] for index, name in enumerate(names)}


def device_noise(columns):
    """Frequencies and {device: (white, flicker)} densities at the output from a .noise table:
    each element's total less its flicker parts, summed over a device's elements (a kit
    resistor's body and heads), which must add up to the whole."""
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise ValueError("the noise table has no frequency or onoise_spectrum")
    frequency, whole = columns["frequency"], columns["onoise_spectrum"]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("the noise table's frequencies do not rise")
    names = {name for name in columns if name.startswith("onoise") and name != "onoise_spectrum"}
    parts = {name for name in names if any(base != name and base in names
                                           for base in (name.rsplit(".", 1)[0], name.rsplit("_", 1)[0]))}
    totals = names - parts
    if not totals:
        raise ValueError("the noise table holds no device's noise")
    summed = sum(columns[name] for name in totals)
    if np.any(np.abs(summed - whole) > NOISE_SUM_TOLERANCE * np.maximum(whole, 1e-300)):
        raise ValueError("the devices' noise does not add up to the output's")
    devices = {}
    for name in totals:
        body = re.sub(r"^onoise[._][a-z]\.", "", name)
        device = body.rsplit(".", 1)[0]
        flicker = sum((columns[part] for part in parts if part.startswith(name) and part.endswith("1overf")),
                      np.zeros(len(frequency)))
        white, slow = devices.get(device, (np.zeros(len(frequency)), np.zeros(len(frequency))))
        devices[device] = (white + np.maximum(columns[name] - flicker, 0.0), slow + flicker)
    return frequency, devices


def area(frequency, density):
    """Integral of a density over the log grid, trapezoids in log f."""
    weighted = np.asarray(density) * frequency
    return float(np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(np.log(frequency))))


def node_time_constant(frequency, white):
    """tau = 4 sigma^2 / max((2 pi f)^2 S) of a white spectrum: C / g for a single pole."""
    variance = area(frequency, white)
    ceiling = float(np.max((2 * math.pi * frequency) ** 2 * white))
    if not (variance > 0 and ceiling > 0):
        raise ValueError("the node's white noise is zero")
    return 4 * variance / ceiling, variance


def white_share(transition, tau):
    """Share of the stationary white variance that a transition of this length gathers."""
    return -math.expm1(-2 * transition / tau)


def slow_share(transition, tau):
    """Share of a slow offset's DC voltage that a transition of this length gathers, squared."""
    return math.expm1(-transition / tau) ** 2


def item_noise(item, frequency, devices, local=None):
    """Fill an item's tau and, per device of its own stage (local, or all), its white timing
    variance (s^2) and flicker timing density (s^2/Hz) over frequency. tau comes from every
    device's white noise at the node."""
    white = sum(entry[0] for entry in devices.values())
    tau, variance = node_time_constant(frequency, white)
    item.tau, item.white_v2 = tau, variance
    share, slow = white_share(item.transition, tau), slow_share(item.transition, tau)
    back = 1 + (2 * math.pi * frequency * tau) ** 2
    item.devices = {name: (area(frequency, entry[0]) * share / item.slope ** 2,
                           entry[1] * back * slow / item.slope ** 2)
                    for name, entry in devices.items() if local is None or name in local}
    return item


def assign(items, counted):
    """{group: (white variance s^2, flicker density s^2/Hz)}: each counted device at the item
    where its white variance is largest, summed by the items' groups."""
    totals = {}
    names = {name for item in items for name in item.devices if counted(name)}
    for name in sorted(names):
        best = max((item for item in items if name in item.devices), key=lambda item: item.devices[name][0])
        white, slow = best.devices[name]
        group_white, group_slow = totals.get(best.group, (0.0, 0.0))
        totals[best.group] = (group_white + white, group_slow + slow)
    return totals


def offsets_of(frequency):
    """The grid's points over the offsets that the model integrates."""
    return (frequency >= OFFSETS[0] * (1 - 1e-9)) & (frequency <= OFFSETS[1] * (1 + 1e-9))
