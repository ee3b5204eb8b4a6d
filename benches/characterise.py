"""Loop parameters measured at one corner"""

# Each block is measured through signoff's header and netlist with its next stage as load:
# the oscillator with its buffers, divider, dummy and rq_lpf on VCTRL; the PFD driving the pump
# through rq_pll's reference buffer; rq_div2 and rq_div16 from the running tank. The VCTRL step
# is taken against an unstepped twin run, since both relax through the varactor bias. Noise
# figures are estimates from .noise and impulse sensitivity, since ngspice has no periodic
# noise analysis. Full tuning curves and the amplitude search run only in the bands that the
# band search can pick over the reference range; every other band is measured at the window's
# ends and VMID at band 000's code, which the search runs at.

import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cells as kit  # noqa: E402
from measure import amplitude, detector, edge_noise, qvco_noise, waveform  # noqa: E402
from measure.corner import Corner  # noqa: E402

BANDS = range(8)

# oscillator runs
STEPS_PER_CYCLE = 50
TOP_SHARE = 1.15
# a tuning point reads 5 to 8 ns after its start: its frequency still falls about 1e-4 after that,
# alike at every point, as the varactor gates settle
TUNE_STOP_S = 8e-9
TUNE_SETTLE_S = 5e-9
# the amplitude search's trials: 9 ns at VMID with HOLD high, the swing read over the last 1.5 ns
# (within 0.5 mV of a 12 ns trial's at tt on every band)
AMPLITUDE_STOP_S = 9e-9
AMPLITUDE_READ_S = 1.5e-9
# a band gets its full curve when the targets for which its f(VMID) is the nearest, widened by
# this share each way (the logic's 256-cycle count resolves 0.4 %), meet 32 x the reference range
PICK_MARGIN = 0.005
REFERENCE_RANGE_HZ = (98e6, 102e6)
# points over the control window, VMID in the middle: every band's for the model, the lock band's for the loop
MODEL_POINTS = 9
LOOP_POINTS = 5
CHECK_STOP_S = 6e-9
CHECK_READ_S = 3e-9
START_CAPACITANCE_F = 2.5e-12
STEP_V = 0.05
STEP_AT_S = 10e-9
STEP_AFTER_S = 50e-9
STEP_LONGEST_S = 600e-9
POLE_RUN_SHARE = 4
FIT_SKIP_S = 0.3e-9
STATIC_SHARE = 0.02
TEMPERATURE_STEP_K = 10.0
DIVIDER_SETTLE_S = 4e-9

# pump runs
EDGE_S = 50e-12
PUMP_NOISE_SPAN_HZ = (1e4, 1e8)
PUMP_NOISE_POINTS = 4
WARMUP_CYCLES = 3
PUMP_OFFSET_S = 1e-9
PUMP_PATTERN = (0, 0, 1, 0, -1, 0, 1, 0, -1, 0, 0)
HOLD_START_V = 0.3
HOLD_STOP_S = 3e-6
HOLD_LEVELS = (0.5, 0.05)
NOISE_OFFSET_HZ = 1e6

# rq_bias's noise on VB_VAR, four points a decade over the model's offsets and past them
VB_VAR_NOISE_SPAN_HZ = (1e4, 1e8)
VB_VAR_NOISE_POINTS = 4
BIAS_INSTANCE = "xbias"
VARACTOR_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
VB_VAR_LOAD_A = 150e-6
VB_VAR_SHIFT_V = 5e-3
# a stiff VB_VAR driver moves less than VB_VAR_SHIFT_V under the first load, and its output
# stage runs out near VDD: the loaded run is repeated, the load found by halving its log range,
# until the mean gate moves VB_VAR_SHIFT_V to VB_VAR_SHIFT_MOST_V, within VB_VAR_LOAD_TRIES runs
VB_VAR_SHIFT_WANTED_V = 20e-3
VB_VAR_SHIFT_MOST_V = 40e-3
VB_VAR_LOAD_MOST_A = 2e-3
VB_VAR_LOAD_TRIES = 6
NOISE_SUM_TOLERANCE = 0.01
# bias nodes that push the oscillator, besides VB_VAR: the net a twin run loads, the node inside
# rq_qvco that the oscillator sees, the wanted shift's range and the first load
PUSHED = {
    "nb_tail": {"net": "NB_TAIL", "node": "xvco.ntf", "shifts": (2e-3, 8e-3, 4e-3), "load": 2e-6},
    "vptat": {"net": "VPTAT", "node": "xvco.vpt2", "shifts": (5e-3, 40e-3, 20e-3), "load": 0.5e-6},
}

# monitor ramp and filter
RAMP_S = 10e-6
FILTER_FREQUENCIES_HZ = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)

# reference crystal, as the architecture states it (Loop section, jitter budget)
REFERENCE_DBC = {"1e3": -130.0, "1e4": -150.0, "1e8": -155.0}

# edge jitter: each chain's elements, the instances whose noise counts, the nets they drive and
# the instances that only load them; a net's cause lies at most EDGE_LAG before it
DIVIDER_CHAIN = {"names": ("XD2", "XD16", "XLOAD", "CWDIV2", "CWDIVCK"), "stages": ("xd2", "xd16"),
                 "released": ("div2", "divck"), "loads": ("xload",)}
BUFFER_CHAIN = {"names": ("XB0", "XSCK0"), "stages": ("xb0",), "released": ("ck0",), "loads": ()}
PFD_CHAIN = {"names": ("XREF1", "XREF2", "XPFD", "XCP", "CWREFI", "CWUP", "CWDN", "CWUPB", "CWDNB"),
             "stages": ("xref1", "xref2", "xpfd"), "released": ("refb", "refi", "up", "upb", "dn", "dnb"),
             "loads": ("xcp",)}
EDGE_LAG_S = 250e-12
DIVIDER_STAGES = (("xd16.c2", "tspc1"), ("xd16.c3", "tspc2"), ("xd16.c4", "tspc3"), ("divck", "tspc4"))
PFD_CELLS = ("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__nand2_2")

# gmin stepping may fail on the way to an operating point that source stepping then finds
FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|singular matrix"
                     r"|source stepping failed", re.IGNORECASE | re.MULTILINE)
MIM_F_PER_UM2 = 2e-15
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]


def say(text):
    print(f"characterise: {text}", flush=True)


# ---- corner and netlist

def subcircuit_ports(text):
    """{name in lower case: [ports in upper case]} of every .subckt in a netlist text."""
    ports = {}
    for line in qvco_noise.logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word.upper() for word in words[2:] if "=" not in word]
    return ports


class Netlist:
    """The cells that signoff gives, instantiated by port name."""

    def __init__(self, corner):
        self.corner = corner
        # what ngspice simulates: the kit's standard cells as laid out
        self.text = kit.laid_out(corner.netlist.read_text())
        self.ports = subcircuit_ports(self.text)
        # {band: amplitude code}, once the search has found them
        self.amplitude_codes = None

    def amplitude_code(self, band):
        """The amplitude code that the calibration reaches in band."""
        if self.amplitude_codes is None or band not in self.amplitude_codes:
            raise RuntimeError(f"no amplitude code for band {band}: the search has not run")
        return self.amplitude_codes[band]

    def instance(self, name, cell, nets, parameters=""):
        """An X line for a cell, each port on the net that nets names for it (default: the port's
        own name for supplies and biases listed in nets' keys only)."""
        if cell not in self.ports:
            raise RuntimeError(f"{cell} is not in {self.corner.netlist}")
        missing = [port for port in self.ports[cell] if port not in nets]
        if missing:
            raise RuntimeError(f"no net given for {cell}'s ports {missing}")
        return f"{name} {' '.join(nets[port] for port in self.ports[cell])} {cell} {parameters}".rstrip()

    def preamble(self, used=()):
        """Header, cells and the kit's standard cells that the deck uses and the cells lack."""
        lines = [f".include {self.corner.header}", f".include {self.corner.netlist}"]
        standard = kit.kit_cells_for(self.text, used)
        if standard:
            lines.append(standard)
        return "\n".join(lines) + "\n"


class Runner:
    """ngspice in batch mode, one thread a run, in the run folder; counts each run's CPU seconds,
    so that runs may go side by side from several threads, at most `limit` at once."""

    def __init__(self, folder, limit=2):
        self.folder = Path(folder)
        self.cpu = 0.0
        self.lock = threading.Lock()
        self.slots = threading.BoundedSemaphore(limit)
        init = self.folder / ".spiceinit"
        present = init.read_text() if init.is_file() else ""
        missing = [line for line in SPICE_INIT if line.split("=")[0] not in present]
        if missing:
            init.write_text(present + "".join(line + "\n" for line in missing))

    def __call__(self, folder, name, deck):
        return self.run(name, deck)

    def run(self, name, deck):
        path = self.folder / f"{name}.sp"
        log_path = self.folder / f"{name}.log"
        out_path = self.folder / f"{name}.out"
        path.write_text(deck)
        with self.slots, open(out_path, "w") as out:
            process = subprocess.Popen(["ngspice", "-b", "-o", log_path.name, path.name], cwd=self.folder,
                                       stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT)
            # wait4 gives this child's own CPU, which os.times() mixes across threads
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        with self.lock:
            self.cpu += seconds
        log = log_path.read_text() if log_path.is_file() else ""
        output = out_path.read_text()
        if process.returncode != 0 or FAILURE.search(log + output):
            tail = "\n".join((log + output).splitlines()[-12:])
            raise RuntimeError(f"ngspice failed on {name} (exit {process.returncode}); see {log_path}\n{tail}")
        say(f"{name}: {seconds:.0f} s of ngspice CPU")
        return log


def printed(log, name):
    """The number a run echoed or printed as 'name = number'."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M | re.I)
    if not match:
        raise RuntimeError(f"the run printed no {name}")
    return float(match.group(1))


# ---- measurement functions

def settled_frequency(t, difference, settle, stop):
    """Mean frequency over the whole cycles between settle and stop, and the relative change
    between the window's halves (how far from settled the run still was)."""
    t = np.asarray(t, dtype=float)
    if t[-1] < stop * (1 - 1e-6):
        raise ValueError(f"the run stops at {t[-1]:.3e} s, before {stop:.3e} s")
    edges = waveform.crossings(t, np.asarray(difference, dtype=float), 0.0, "rise")
    edges = edges[(edges >= settle) & (edges <= stop)]
    if len(edges) < 8:
        raise ValueError(f"{len(edges)} rising edges between {settle:g} and {stop:g} s: the oscillator is not running")
    middle = len(edges) // 2
    first = middle / (edges[middle] - edges[0])
    second = (len(edges) - 1 - middle) / (edges[-1] - edges[middle])
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    return frequency, (second - first) / frequency


def check_curve(volts, frequencies):
    """Points of one band in rising vctrl; the frequency must rise with vctrl."""
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if volts.shape != frequencies.shape or len(volts) < 2:
        raise ValueError("a band needs two or more (vctrl, frequency) points")
    if np.any(np.diff(volts) <= 0):
        raise ValueError("a band's control voltages do not rise")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("a band's frequency does not rise with vctrl")
    return volts, frequencies


def band_at(curve, vctrl):
    """Frequency of a band at vctrl, linear between its points."""
    volts, frequencies = check_curve(*curve)
    if not volts[0] - 1e-9 <= vctrl <= volts[-1] + 1e-9:
        raise ValueError(f"{vctrl:.3f} V lies outside the band's points")
    return float(np.interp(vctrl, volts, frequencies))


def search_band(centres, target):
    """The band the logic's search picks: binary search over the codes on f(VMID) (a count
    above target raises the code; code 0 is the highest band), then the nearer of the two
    boundary bands."""
    if sorted(centres) != list(BANDS):
        raise ValueError(f"bands {sorted(centres)} given, need 0 to 7")
    code = 0
    for bit in (4, 2, 1):
        if centres[code | bit] > target:
            code |= bit
    if centres[code] <= target or code == 7:
        return code
    below = code + 1
    return code if abs(centres[code] - target) <= abs(centres[below] - target) else below


def lock_vctrl(curve, target):
    """The control voltage at which a band runs at target, or None outside its points."""
    volts, frequencies = check_curve(*curve)
    if not frequencies[0] <= target <= frequencies[-1]:
        return None
    return float(np.interp(target, frequencies, volts))


def find_lock(bands, vmid, target):
    """Band and VCTRL of lock: the searched band, or one band toward the target once when it
    lies outside that band's reach (as the logic steps on VLO or VHI)."""
    centres = {code: band_at(curve, vmid) for code, curve in bands.items()}
    code = search_band(centres, target)
    vctrl = lock_vctrl(bands[code], target)
    if vctrl is None:
        step = -1 if target > bands[code][1][-1] else 1
        if 0 <= code + step <= 7:
            code += step
            vctrl = lock_vctrl(bands[code], target)
    if vctrl is None:
        raise ValueError(f"{target / 1e9:.4f} GHz lies outside the oscillator's reach")
    return code, vctrl


def cycle_frequencies(t, difference):
    """Frequency of each whole cycle of a differential wave, at the cycle's middle."""
    edges = waveform.crossings(np.asarray(t, dtype=float), np.asarray(difference, dtype=float), 0.0, "rise")
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} rising edges, the oscillator is not running")
    return 0.5 * (edges[1:] + edges[:-1]), 1 / np.diff(edges)


def lowpass(times, values, tau):
    """values through a first-order lowpass of time constant tau, exact for values linear
    between the samples, starting settled at the first value."""
    out = np.empty(len(values))
    out[0] = values[0]
    for k in range(1, len(values)):
        h = times[k] - times[k - 1]
        decay = math.exp(-h / tau)
        slope = (values[k] - values[k - 1]) / h
        out[k] = (values[k - 1] + (out[k - 1] - values[k - 1]) * decay
                  + slope * (h - tau * (1 - decay)))
    return out


def step_fit(times, frequencies, change, tau, drift=True):
    """Least-squares f = f0 + d exp(-t / tau) + g_fast dV + g_slow lowpass(dV) for one tau, or
    without the d term for a record that holds no start-up: the coefficients (d 0 then) and the
    residual's sum of squares (Hz^2)."""
    decay = np.exp(-(times - times[0]) / tau) if drift else np.zeros(len(times))
    columns = np.column_stack([np.ones(len(times)), decay, change, lowpass(times, change, tau)])
    scale = np.max(np.abs(columns), axis=0)
    scale[scale == 0] = 1.0
    solution, *_ = np.linalg.lstsq(columns / scale, frequencies - np.mean(frequencies), rcond=None)
    solution = solution / scale
    solution[0] += np.mean(frequencies)
    residual = frequencies - columns @ solution
    return solution, float(np.sum(residual**2))


def step_gain(times, frequencies, vctrl_times, vctrl, at, drift=True):
    """Static gain (Hz/V), immediate share of it, and the varactor bias pole (Hz) from a VCTRL
    step at `at`: the frequency follows Ks (a dV + (1 - a) lowpass(dV)) with dV the control
    voltage's change, on top of the start-up's own decay through the same time constant, or
    (drift False) with no start-up, as in the difference of a stepped run and its unstepped
    twin. The pole is inf and the share 1 when the slow part is under STATIC_SHARE of the gain."""
    times = np.asarray(times, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    before = times < at
    if np.count_nonzero(before) < 5 or np.count_nonzero(times > at) < 20:
        raise ValueError("the record does not hold the step with cycles on both sides")
    v0 = float(np.interp(at, vctrl_times, vctrl))
    change = np.interp(times, vctrl_times, vctrl) - v0
    change[before] = 0.0
    if not abs(change[-1]) > 1e-3:
        raise ValueError(f"the step moved VCTRL by {change[-1] * 1e3:.2f} mV only")
    keep = (times < at) | (times > at + FIT_SKIP_S)
    times, frequencies, change = times[keep], frequencies[keep], change[keep]

    # time constant by a scan and a bounded refinement, the rest linear
    span = times[-1] - times[0]
    grid = np.geomspace(0.2e-9, 3 * span, 60)
    costs = [step_fit(times, frequencies, change, tau, drift)[1] for tau in grid]
    best = int(np.argmin(costs))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    found = optimize.minimize_scalar(lambda x: step_fit(times, frequencies, change, math.exp(x), drift)[1],
                                     bounds=(math.log(low), math.log(high)), method="bounded")
    tau = math.exp(found.x)
    (_, _, fast, slow), _ = step_fit(times, frequencies, change, tau, drift)
    gain = fast + slow
    if not gain > 0:
        raise ValueError(f"the oscillator's gain {gain / 1e6:.1f} MHz/V is not positive")
    if abs(slow) < STATIC_SHARE * gain:
        return float(gain), 1.0, math.inf, tau
    return float(gain), float(fast / gain), 1 / (2 * math.pi * tau), tau


def step_capacitance(t, current, voltage, at, settled, end=None):
    """Capacitance (F) that takes a voltage step's charge: the current's integral from `at` to
    `end` (the record's end by default), less the standing current of the settled tail (from
    `settled` to the record's end), over the voltage's change from before `at` to that tail.
    The tail sets the standing current because the record's start still carries the
    oscillator's start-up."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    before = (t >= at - 2e-9) & (t < at)
    tail = t >= settled
    if np.count_nonzero(before) < 3 or np.count_nonzero(tail) < 3 or not at < settled < t[-1]:
        raise ValueError("the record does not hold the step with time to settle on both sides")
    baseline = np.trapezoid(current[tail], t[tail]) / (t[tail][-1] - t[tail][0])
    end = t[-1] if end is None else end
    after = (t >= at) & (t <= end)
    charge = np.trapezoid(current[after] - baseline, t[after])
    change = np.mean(voltage[tail]) - np.mean(voltage[before])
    if abs(change) < 1e-3:
        raise ValueError(f"the step moved the voltage by {change * 1e3:.2f} mV only")
    return float(charge / change)


def integrate(t, y, start, stop):
    """Integral of y over [start, stop], trapezoidal on the simulator's own points."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def pump_currents(t, current, ref_edges, offsets, period):
    """Up and down currents (magnitudes, A), charge per aligned cycle (C) and the leakage (A,
    + charges VCTRL up) from a pump run whose cycles had DIV after REF by `offsets` (s).

    A cycle's charge runs from half a period before its reference edge to half after; the
    leakage is the mean current in the middle half between the edges of aligned cycles.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if len(ref_edges) != len(offsets):
        raise ValueError(f"{len(ref_edges)} reference edges against {len(offsets)} offsets")
    charges = np.array([integrate(t, current, edge - period / 2, edge + period / 2) for edge in ref_edges])
    zero = np.abs(offsets) < 1e-12
    up = offsets > 0
    down = offsets < 0
    if np.count_nonzero(zero) < 2 or not np.any(up) or not np.any(down):
        raise ValueError("the run needs two aligned cycles and an offset of each sign")
    q0 = float(np.mean(charges[zero]))
    icp_up = float(np.mean((charges[up] - q0) / offsets[up]))
    icp_down = float(np.mean((charges[down] - q0) / offsets[down]))
    if not (icp_up > 0 and icp_down > 0):
        raise ValueError(f"pump currents of the wrong sign: up {icp_up:g} A, down {icp_down:g} A")
    quiet = [integrate(t, current, edge + period / 4, edge + 3 * period / 4) / (period / 2)
             for edge in ref_edges[zero]]
    return icp_up, icp_down, q0, float(np.mean(quiet))


def overlaps(t, up, down, level, ref_edges, period):
    """Time that UP and DN are both high in each reference cycle."""
    t = np.asarray(t, dtype=float)
    both = ((np.asarray(up) > level) & (np.asarray(down) > level)).astype(float)
    return np.array([integrate(t, both, edge - period / 2, edge + period / 2) for edge in ref_edges])


def filter_values(frequencies, admittances):
    """R (Ohm), C1 and C2 (F) of a series R-C1 in parallel with C2, fitted to its admittance."""
    frequencies = np.asarray(frequencies, dtype=float)
    admittances = np.asarray(admittances, dtype=complex)
    if len(frequencies) < 3 or len(frequencies) != len(admittances):
        raise ValueError("three or more admittance points are needed")
    omega = 2 * math.pi * frequencies
    total = admittances[0].imag / omega[0]
    conductance = np.max(admittances.real)
    if not (total > 0 and conductance > 0):
        raise ValueError("the filter's admittance is not that of R, C1 and C2")

    def admittance(parameters):
        r, c1, c2 = np.exp(parameters)
        return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)

    def residual(parameters):
        error = (admittance(parameters) - admittances) / np.abs(admittances)
        return np.concatenate([error.real, error.imag])

    found = optimize.least_squares(residual, np.log([1 / conductance, 0.97 * total, 0.03 * total]))
    r, c1, c2 = np.exp(found.x)
    if np.max(np.abs(residual(found.x))) > 0.02:
        raise ValueError("the filter's admittance does not fit R, C1 and C2 within 2 %")
    return float(r), float(c1), float(c2)


def trip_points(t, vin, vout, level):
    """Input voltages at which vout crosses level rising and falling."""
    rises = waveform.crossings(t, vout, level, "rise")
    falls = waveform.crossings(t, vout, level, "fall")
    if len(rises) != 1 or len(falls) != 1:
        raise ValueError(f"{len(rises)} rising and {len(falls)} falling trips, expected one of each")
    return float(np.interp(rises[0], t, vin)), float(np.interp(falls[0], t, vin))


def monitor_window(t, vin, vlo, vhi, level):
    """Window edges (centre of each comparator's trips) and the mean hysteresis from a ramp
    of VCTRL up and back down: VLO falls as VCTRL rises past the low edge, VHI rises past the
    high edge."""
    vlo_rise, vlo_fall = trip_points(t, vin, vlo, level)
    vhi_rise, vhi_fall = trip_points(t, vin, vhi, level)
    low_width = vlo_fall - vlo_rise
    high_width = vhi_rise - vhi_fall
    if not (low_width > 0 and high_width > 0):
        raise ValueError(f"the monitor shows no hysteresis ({low_width * 1e3:.1f} and {high_width * 1e3:.1f} mV)")
    return (0.5 * (vlo_rise + vlo_fall), 0.5 * (vhi_rise + vhi_fall), 0.5 * (low_width + high_width))


def settling_time_constant(t, v, final, levels=HOLD_LEVELS):
    """Time constant of v's approach to final, from a log-linear fit between the two shares of
    its first distance."""
    t = np.asarray(t, dtype=float)
    distance = np.abs(np.asarray(v, dtype=float) - final)
    first = distance[0]
    if not first > 0:
        raise ValueError("the record starts at its final value")
    inside = (distance <= levels[0] * first) & (distance >= levels[1] * first)
    start = np.argmax(distance <= levels[0] * first)
    inside[:start] = False
    if np.count_nonzero(inside) < 5:
        raise ValueError(f"v does not come within {100 * levels[1]:.0f} % of {final:.3f} V in the record")
    slope = np.polyfit(t[inside], np.log(distance[inside]), 1)[0]
    if not slope < 0:
        raise ValueError("v does not approach its final value")
    return float(-1 / slope)


def read_noise_table(path):
    """{vector name: values} of a .noise run's densities that wrdata wrote with their names, the
    frequency first."""
    if not Path(path).is_file():
        raise RuntimeError(f"{path} is missing")
    return edge_noise.read_table(path)


def instance_noise(columns, instance=BIAS_INSTANCE):
    """Frequencies, and the output noise density (V^2/Hz) of the whole run, of one instance's
    devices and of their flicker parts. An element's total is a name that is no other name with a
    suffix (.id, .1overf, _thermal and so on), and the totals must add up to the whole."""
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise ValueError("the noise table has no frequency or onoise_spectrum")
    frequency, whole = columns["frequency"], columns["onoise_spectrum"]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(whole <= 0):
        raise ValueError("the noise table's frequencies do not rise or its output noise is not positive")
    names = {name for name in columns if name.startswith("onoise") and name != "onoise_spectrum"}
    parts = {name for name in names if name.rsplit(".", 1)[0] in names or name.rsplit("_", 1)[0] in names}
    totals = names - parts
    if not totals:
        raise ValueError("the noise table holds no device's noise")
    summed = sum(columns[name] for name in totals)
    if np.any(np.abs(summed - whole) > NOISE_SUM_TOLERANCE * whole):
        raise ValueError("the devices' noise does not add up to the output's")
    marker = f".{instance}."
    own = [name for name in totals if marker in name]
    if not own:
        raise ValueError(f"no device of {instance} in the noise table")
    flicker = [name for name in parts if marker in name and name.endswith(("_1overf", ".1overf"))]
    own_density = sum(columns[name] for name in own)
    flicker_density = sum((columns[name] for name in flicker), np.zeros(len(frequency)))
    return frequency, whole, own_density, flicker_density


def next_load(tried, low=VB_VAR_SHIFT_V, high=VB_VAR_SHIFT_MOST_V, wanted=VB_VAR_SHIFT_WANTED_V,
              most=VB_VAR_LOAD_MOST_A):
    """The next load (A) to try from {load: mean gate shift (V)}: scaled toward wanted while every
    shift is below low, else the geometric mean of the largest load below low and the smallest
    above high; None once a shift lies in [low, high]."""
    if not tried or any(not (load > 0 and math.isfinite(shift)) for load, shift in tried.items()):
        raise ValueError(f"no load to go on from: {tried}")
    if any(low <= abs(shift) <= high for shift in tried.values()):
        return None
    below = [load for load, shift in tried.items() if abs(shift) < low]
    above = [load for load, shift in tried.items() if abs(shift) > high]
    if not above:
        load = max(below)
        if load >= most or tried[load] == 0:
            raise ValueError(f"{load * 1e6:g} uA moved the gates by {tried[load] * 1e3:.3g} mV: no load to scale")
        return min(load * wanted / abs(tried[load]), most)
    if not below:
        return min(above) * low / high
    return math.sqrt(max(below) * min(above))


def gate_level(waves, gates, settle=TUNE_SETTLE_S, stop=TUNE_STOP_S):
    """The slices' mean gate voltage against VCTRL over the run's settled window."""
    missing = [net for net in ["ip", "in", "vctrl"] + list(gates) if net not in waves]
    if missing or not gates:
        raise ValueError(f"the gain's runs lack {', '.join(missing) or 'gates'}")
    t = waves["ip"][0]
    inside = (t >= settle) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"the gain's run holds no settled window from {settle * 1e9:g} ns")
    return float(np.mean([np.mean(waves[gate][1][inside] - waves["vctrl"][1][inside]) for gate in gates]))


def gate_gain(reference, loaded, gates, settle=TUNE_SETTLE_S, stop=TUNE_STOP_S):
    """Gain (Hz/V) from the slices' mean gate voltage, against their channels on VCTRL, to the
    oscillator's frequency, from twin runs {net: (t, v)} that differ only in VB_VAR's load: the
    change of frequency over the change of that mean, each over the same settled window, and the
    mean's change (V)."""
    return twin_gain(reference, loaded, lambda waves: gate_level(waves, gates, settle, stop), "the gates",
                     VB_VAR_SHIFT_V, settle, stop)


def twin_gain(reference, loaded, level, name, least, settle, stop):
    """Change of the settled frequency over the change of level(waves) between twin runs, and
    that change (V); raises when the level moved by less than `least`."""
    frequencies, levels = [], []
    for waves in (reference, loaded):
        levels.append(level(waves))
        t = waves["ip"][0]
        frequencies.append(settled_frequency(t, waves["ip"][1] - waves["in"][1], settle, stop)[0])
    shift = levels[1] - levels[0]
    if abs(shift) < least:
        raise ValueError(f"the load moved {name} by {shift * 1e3:.2f} mV only")
    return float((frequencies[1] - frequencies[0]) / shift), float(shift)


# ---- decks

CONTROL_RESISTOR = "sky130_fd_pr__res_high_po w=1 l=4"
WIRES = {"DIV2": "10f", "DIVCK": "15f", "VCTRL": "40f", "VMID": "30f", "NB_TAIL": "30f", "NB_CML": "40f",
         "VB_BUF": "30f", "VB_DIV": "20f", "VB_VAR": "20f", "REFI": "10f", "UP": "5f", "DN": "5f",
         "UPB": "5f", "DNB": "5f"}
SAMPLER = "sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16"


def wires(nets):
    """rq_pll's wire load estimates on the nets a deck has."""
    return "\n".join(f"CW{net} {net} VSS {WIRES[net]}" for net in nets if net in WIRES)


def bias_lines(netlist):
    names = ["VDD", "VSS", "EN", "NB_TAIL", "NB_CML", "NB_CP", "VMID", "VB_VAR", "VB_BUF", "VB_DIV", "VPTAT",
             "VAMP"]
    nets = {name: name for name in names}
    return netlist.instance("XBIAS", "rq_bias", nets)


def oscillator_text(netlist, corner, band=None, ammeter=False, chain=False, hold=False):
    """Bias, QVCO, coils and every next stage: four buffers into 20 fF, rq_div2 and its load, the
    dummy on Q, rq_amp with its clock held low, and rq_lpf on VCTRL, driven from CTL through
    0.24 kOhm of kit resistor. rq_div2's load is rq_div16 into a PFD flip-flop's clock with chain,
    else the TSPC chain's first clock input as a kit inverter's input (rq_div16 costs CPU that only
    the divider's delay needs). band None leaves the band and amplitude codes on sources VB0..VB2
    and VA0..VA3 for alter; a band runs at the amplitude code the search found for it. HOLD is low,
    as in lock, unless hold. With the ammeter, VMC carries the current of VCTRL's load alone (the
    QVCO, the wire and the monitor, which is there only then)."""
    lines = ["* supply", f"VDD VDD 0 {corner.vdd:g}", "VSS VSS 0 0", "VHIGH HIGH 0 {:g}".format(corner.vdd),
             "* enable, HOLD, band and amplitude codes through 1.3 kOhm of kit resistor",
             f"XREN HIGH EN VSS {CONTROL_RESISTOR}", f"XRHO {'HIGH' if hold else 'VSS'} HOLD VSS {CONTROL_RESISTOR}"]
    for bit in range(3):
        if band is None:
            lines.append(f"VB{bit} B{bit}S 0 0")
            lines.append(f"XRB{bit} B{bit}S B{bit} VSS {CONTROL_RESISTOR}")
        else:
            level = "HIGH" if (band >> bit) & 1 else "VSS"
            lines.append(f"XRB{bit} {level} B{bit} VSS {CONTROL_RESISTOR}")
    code = None if band is None else netlist.amplitude_code(band)
    for bit in range(amplitude.BITS):
        if code is None:
            lines.append(f"VA{bit} A{bit}S 0 0")
            lines.append(f"XRA{bit} A{bit}S A{bit} VSS {CONTROL_RESISTOR}")
        else:
            level = "HIGH" if (code >> bit) & 1 else "VSS"
            lines.append(f"XRA{bit} {level} A{bit} VSS {CONTROL_RESISTOR}")
    drive = "VDRV" if ammeter else "VCTRL"
    lines += ["* bias", bias_lines(netlist),
              "* control voltage through 0.24 kOhm, the loop filter on it",
              f"XRC CTL {drive} VSS sky130_fd_pr__res_high_po w=2 l=1.5",
              netlist.instance("XLPF", "rq_lpf", {"VCTRL": drive, "VC1": "VC1", "VSS": "VSS"})]
    if ammeter:
        lines.append("VMC VDRV VCTRL 0")
    ports = {name: name for name in ["VDD", "VSS", "IP", "IN", "QP", "QN", "VCTRL", "B0", "B1", "B2", "A0", "A1",
                                     "A2", "A3", "EN", "HOLD", "NB_TAIL", "VB_VAR", "VPTAT"]}
    detector = {name: name for name in ["VDD", "VSS", "IP", "IN", "QP", "QN", "EN", "AMPHI", "VB_BUF", "VAMP",
                                        "NB_CML"]}
    lines += ["* oscillator and its coils", netlist.instance("XVCO", "rq_qvco", ports),
              "XLI IP IN VDD rq_coil", "XLQ QP QN VDD rq_coil",
              "* the amplitude detector, its clock held low", f"XRCK VSS CKA VSS {CONTROL_RESISTOR}",
              netlist.instance("XAMP", "rq_amp", dict(detector, CK="CKA")),
              "* four buffers into 20 fF sampler inputs"]
    for name, plus, minus, out in (("XB0", "IP", "IN", "CK0"), ("XB180", "IN", "IP", "CK180"),
                                   ("XB90", "QP", "QN", "CK90"), ("XB270", "QN", "QP", "CK270")):
        nets = {"VDD": "VDD", "VSS": "VSS", "INP": plus, "INN": minus, "OUT": out, "VB_BUF": "VB_BUF",
                "NB_CML": "NB_CML"}
        lines.append(netlist.instance(name, "rq_buf", nets))
        lines.append(f"XS{out} {out} VSS {SAMPLER}")
    cml = {"VDD": "VDD", "VSS": "VSS", "VB_DIV": "VB_DIV", "NB_CML": "NB_CML"}
    lines += ["* divider on I into the PFD's flip-flop, dummy on Q",
              netlist.instance("XD2", "rq_div2", dict(cml, INP="IP", INN="IN", OUT="DIV2")),
              netlist.instance("XDD", "rq_divdummy", dict(cml, INP="QP", INN="QN"))]
    if chain:
        lines += [netlist.instance("XD16", "rq_div16", {"VDD": "VDD", "VSS": "VSS", "CK": "DIV2", "OUT": "DIVCK"}),
                  "XLOAD DIVCK HIGH HIGH VSS VSS VDD VDD LOADQ sky130_fd_sc_hd__dfrtp_1"]
    else:
        lines.append("XL16 DIV2 VSS VSS VDD VDD DIVL sky130_fd_sc_hd__inv_1")
    if ammeter:
        lines += ["* monitor on VCTRL, for the VCTRL load",
                  netlist.instance("XMON", "rq_vmon", {"VDD": "VDD", "VSS": "VSS", "VCTRL": "VCTRL", "EN": "EN",
                                                       "VLO": "VLO", "VHI": "VHI"})]
    lines += ["* top-level wire loads",
              wires(["DIV2", "DIVCK" if chain else "", "VCTRL", "VMID", "NB_TAIL", "NB_CML", "VB_BUF", "VB_DIV",
                     "VB_VAR"])]
    return "\n".join(lines) + "\n"


def start_text(corner, suffix=""):
    return qvco_noise.start_kicks(corner.target, START_CAPACITANCE_F, suffix)


def time_step(corner):
    """50 steps a cycle of the fastest band that the corner can reach."""
    return 1 / (STEPS_PER_CYCLE * TOP_SHARE * corner.target)


OSCILLATOR_CELLS = ("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1")


def quiet_deck(netlist, corner):
    """Operating point (VMID), rq_lpf's admittance, and the monitor on a slow ramp up and down."""
    low, high = 0.3, corner.vdd - 0.2
    lines = [f"model bench: operating point, filter and monitor", netlist.preamble(["sky130_fd_sc_hd__inv_1"]),
             "* supply and bias", f"VDD VDD 0 {corner.vdd:g}", "VSS VSS 0 0", "VHIGH HIGH 0 {:g}".format(corner.vdd),
             f"XREN HIGH EN VSS {CONTROL_RESISTOR}", bias_lines(netlist), wires(["VMID"]),
             "* filter alone, its admittance from the source's current",
             "VAC NF 0 dc 0.9 ac 1",
             netlist.instance("XLPF", "rq_lpf", {"VCTRL": "NF", "VC1": "NF1", "VSS": "VSS"}),
             "* monitor on a ramp through 1.3 kOhm, its outputs into kit inverters as rq_ctrl's inputs",
             f"VRAMP RAMP 0 pwl(0 {low:g} {RAMP_S:.6e} {high:g} {2 * RAMP_S:.6e} {low:g})",
             f"XRR RAMP VM VSS {CONTROL_RESISTOR}",
             netlist.instance("XMON", "rq_vmon", {"VDD": "VDD", "VSS": "VSS", "VCTRL": "VM", "EN": "EN",
                                                  "VLO": "VLO", "VHI": "VHI"}),
             "XILO VLO VSS VSS VDD VDD VLOB sky130_fd_sc_hd__inv_1",
             "XIHI VHI VSS VSS VDD VDD VHIB sky130_fd_sc_hd__inv_1",
             ".control", "set wr_singlescale",
             "op", "let vm = v(vmid)", "echo \"vmid = $&vm\"",
             "ac dec 1 1e3 1e8", "let yr = real(-i(vac))", "let yi = imag(-i(vac))",
             "wrdata filter_ac.txt yr yi",
             f"tran 2n {2 * RAMP_S:.6e} 0 2n", "wrdata monitor.txt v(vm) v(vlo) v(vhi)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def window_points(corner, vmid, count):
    """count points over the control window with VMID in the middle: equal steps from the
    window's low end up to VMID, and as many from VMID to its top (3: the ends and VMID)."""
    if count < 3 or count % 2 == 0:
        raise ValueError(f"{count} window points: need an odd count of three or more")
    low, high = corner.window
    if not low < vmid < high:
        raise ValueError(f"VMID {vmid:.4f} V lies outside the window {low:.4f} to {high:.4f} V")
    half = count // 2
    below = [low + (vmid - low) * step / half for step in range(half)]
    above = [vmid + (high - vmid) * step / half for step in range(1, half)]
    return below + [vmid] + above + [high]


def tune_deck(netlist, corner, vmid, runs, count, name="tuning curves"):
    """Each (band, index) of runs at that point of the count over the control window, at the
    band's amplitude code; records tune_BAND_INDEX."""
    points = window_points(corner, vmid, count)
    step = time_step(corner)
    lines = [f"model bench: {name}", netlist.preamble(OSCILLATOR_CELLS), oscillator_text(netlist, corner),
             f"VCTL CTL 0 {vmid:.4f}", start_text(corner), ".control", "set wr_singlescale", "option klu"]
    for band, index in runs:
        for bit in range(3):
            lines.append(f"alter vb{bit} dc = {corner.vdd if (band >> bit) & 1 else 0:g}")
        for bit, level in enumerate(amplitude.code_levels(netlist.amplitude_code(band), corner.vdd)):
            lines.append(f"alter va{bit} dc = {level:g}")
        lines += [f"alter vctl dc = {points[index]:.5f}",
                  f"echo \"characterise: band {band} at {points[index]:.3f} V\"",
                  f"tran {step:.4e} {TUNE_STOP_S:.4e} 0 {step:.4e}",
                  f"wrdata tune_{band}_{index} v(ip) v(in) v(vctrl)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_tuning(netlist, corner, runner, vmid, runs, count, name):
    """runs in two decks side by side."""
    parts = halves(runs)
    if not parts:
        return
    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        jobs = [pool.submit(runner.run, f"{name}_part{number}", tune_deck(netlist, corner, vmid, part, count, name))
                for number, part in enumerate(parts, 1)]
        for job in jobs:
            job.result()


def nearest_cells(centres):
    """{band: (lowest, highest) target for which the band's f(VMID) is the nearest}, the bounds
    at the geometric means of neighbouring bands' f(VMID)."""
    order = sorted(centres, key=lambda band: centres[band])
    cells = {}
    for position, band in enumerate(order):
        low = math.sqrt(centres[order[position - 1]] * centres[band]) if position else 0.0
        high = (math.sqrt(centres[order[position + 1]] * centres[band]) if position + 1 < len(order)
                else math.inf)
        cells[band] = (low, high)
    return cells


def pick_bands(centres, target_range, margin=PICK_MARGIN):
    """Bands that the band search can pick for a target in target_range (Hz at the oscillator):
    those whose nearest-f(VMID) cell, widened by margin each way, meets the range."""
    low, high = target_range
    if not 0 < low < high:
        raise ValueError(f"target range {low:g} to {high:g} Hz")
    picked = [band for band, (bottom, top) in nearest_cells(centres).items()
              if bottom * (1 - margin) <= high and top * (1 + margin) >= low]
    if not picked:
        raise ValueError("no band's f(VMID) lies near the target range")
    return sorted(picked)


def reach_misses(bands, picked, window, target_range, centres):
    """Neighbours toward the target of picked bands that cannot reach their own targets within
    the window, as the logic steps there on VLO or VHI; empty when every picked band reaches."""
    wanted = set()
    cells = nearest_cells(centres)
    for band in picked:
        bottom, top = cells[band]
        low, high = max(bottom, target_range[0]), min(top, target_range[1])
        volts, frequencies = bands[band]
        for target in (low, high):
            if not low <= target <= high:
                continue
            vctrl = lock_vctrl((volts, frequencies), target) if frequencies[0] <= target <= frequencies[-1] else None
            if vctrl is None or not window[0] <= vctrl <= window[1]:
                step = -1 if target > np.interp(window[1], volts, frequencies) else 1
                if 0 <= band + step <= 7 and band + step not in picked:
                    wanted.add(band + step)
    return sorted(wanted)


def amplitude_deck(netlist, corner, vmid, trials):
    """One step of the amplitude search: each band of {band: trial code} at VMID with HOLD high, as
    rq_ctrl searches, AMPLITUDE_STOP_S a run, records amplitude_BAND."""
    step = time_step(corner)
    lines = ["model bench: amplitude search", netlist.preamble(OSCILLATOR_CELLS),
             oscillator_text(netlist, corner, hold=True), f"VCTL CTL 0 {vmid:.4f}", start_text(corner),
             ".control", "set wr_singlescale", "option klu"]
    for band, code in sorted(trials.items()):
        lines += [f"alter vb{bit} dc = {corner.vdd if (band >> bit) & 1 else 0:g}" for bit in range(3)]
        lines += [f"alter va{bit} dc = {level:g}" for bit, level in enumerate(amplitude.code_levels(code, corner.vdd))]
        lines += [f"echo \"characterise: band {band} at amplitude code {code}\"",
                  f"tran {step:.4e} {AMPLITUDE_STOP_S:.4e} 0 {step:.4e}",
                  f"wrdata amplitude_{band} v(ip) v(in) v(qp) v(qn)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_amplitude(folder, band):
    """The mean single-ended swing of the four tank nodes over a trial's last AMPLITUDE_READ_S."""
    waves = waveform.read_wrdata(str(Path(folder) / f"amplitude_{band}"), ["ip", "in", "qp", "qn"])
    t = waves["ip"][0]
    return amplitude.mean_swing(t, [waves[name][1] for name in ("ip", "in", "qp", "qn")], t[-1] - AMPLITUDE_READ_S)


def halves(items):
    """Items in two parts as equal as can be, for two ngspice processes side by side."""
    items = list(items)
    middle = (len(items) + 1) // 2
    return [part for part in (items[:middle], items[middle:]) if part]


def amplitude_codes(netlist, corner, runner, vmid, bands, threshold):
    """The code that rq_ctrl's search reaches in each of bands against threshold (rq_amp's, in V
    of swing); each step's trials run in two parts side by side. Returns (codes, trials)."""
    bands = tuple(bands)
    parts = halves(bands)
    steps = []

    def trial_all(candidates):
        steps.append(len(steps) + 1)
        tag = "_band" + "".join(str(band) for band in bands)
        with ThreadPoolExecutor(max_workers=len(parts)) as pool:
            jobs = [pool.submit(runner.run, f"amplitude{tag}_step{steps[-1]}_part{number}",
                                amplitude_deck(netlist, corner, vmid, {band: candidates[band] for band in part}))
                    for number, part in enumerate(parts, 1)]
            for job in jobs:
                job.result()
        return {band: read_amplitude(corner.folder, band) for band in candidates}

    return amplitude.search_all(trial_all, bands, threshold)


def report_codes(codes, trials):
    for band in sorted(codes):
        listed = ", ".join(f"{trial}: {swing:.3f} V" for trial, swing in trials[band])
        say(f"band {band}: amplitude code {codes[band]} ({listed})")


STEP_PROBES = ["ip", "in", "vctrl", "imc", "div2", "divck", "xd2.qp", "xd2.qn", "xd16.c2", "xd16.c3", "xd16.c4"]


def check_deck(netlist, corner, band, vctrl, extra, halving=True, points=True):
    """The lock band at the extra (index, vctrl) window points; with points, at the lock point a
    run at 50 steps a cycle, one at 100 (convergence) and one 10 K hotter (freq_tc), each
    CHECK_STOP_S long and read over its last CHECK_READ_S."""
    step = time_step(corner)
    lines = [f"model bench: lock band {band} and lock point checks", netlist.preamble(OSCILLATOR_CELLS),
             oscillator_text(netlist, corner, band), f"VCTL CTL 0 {vctrl:.5f}", start_text(corner),
             ".control", "set wr_singlescale", "option klu"]
    for index, point in extra:
        lines += [f"alter vctl dc = {point:.5f}", f"tran {step:.4e} {TUNE_STOP_S:.4e} 0 {step:.4e}",
                  f"wrdata tune_{band}_{index} v(ip) v(in) v(vctrl)", "destroy all"]
    if not points:
        return "\n".join(lines + [".endc", ".end"]) + "\n"
    lines += [f"alter vctl dc = {vctrl:.5f}",
              f"tran {step:.4e} {CHECK_STOP_S:.4e} 0 {step:.4e}", "wrdata point_full v(ip) v(in) v(vctrl)",
              "destroy all"]
    if halving:
        lines += [f"tran {step / 2:.4e} {CHECK_STOP_S:.4e} 0 {step / 2:.4e}",
                  "wrdata point_half v(ip) v(in) v(vctrl)", "destroy all"]
    lines += [f"option temp = {corner.temp + TEMPERATURE_STEP_K:g}",
              f"tran {step:.4e} {CHECK_STOP_S:.4e} 0 {step:.4e}", "wrdata point_hot v(ip) v(in) v(vctrl)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_deck(netlist, corner, band, vctrl, after, chain=True, stepped=True, nets=()):
    """A 50 mV step on VCTRL at STEP_AT_S with `after` seconds after it: the gain's immediate and
    slow parts, the VCTRL capacitance, and with chain the divider's delay. Unstepped, the same
    run with VCTRL held, whose start-up the stepped run's figures are taken against; its
    record is step_reference, and nets (the divider's and a buffer's, for their edge jitter)
    go to step_reference_nets."""
    step = time_step(corner)
    names = STEP_PROBES if chain else STEP_PROBES[:4]
    probes = " ".join("i(vmc)" if name == "imc" else f"v({name})" for name in names)
    record = "step" if stepped else "step_reference"
    lines = [f"model bench: VCTRL step in band {band}", netlist.preamble(OSCILLATOR_CELLS),
             oscillator_text(netlist, corner, band, ammeter=True, chain=chain),
             f"VCTL CTL 0 pulse({vctrl:.5f} {vctrl + STEP_V:.5f} {STEP_AT_S:.4e} 100p 100p 1 2)" if stepped
             else f"VCTL CTL 0 {vctrl:.5f}",
             start_text(corner), ".control", "set wr_singlescale", "option klu",
             f"tran {step:.4e} {STEP_AT_S + after:.4e} 0 {step:.4e}", f"wrdata {record} {probes}"]
    if nets and not stepped:
        lines.append(f"wrdata step_reference_nets {' '.join(f'v({net})' for net in nets)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_points(corner, edges):
    """Piecewise-linear clock with rising edges at the given times, 50 % duty, EDGE_S edges."""
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + corner.tref / 2
        for time, value in ((rise, 0.0), (rise + EDGE_S, corner.vdd), (fall, corner.vdd), (fall + EDGE_S, 0.0)):
            if time > points[-1][0]:
                points.append((time, value))
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def pump_text(netlist, corner, controls):
    """Bias, PFD, pump, filter and monitor as rq_pll wires them, the reference through rq_pll's
    buffer (inv_2, inv_4), the divided clock through a kit inverter pair, VCTRL's pump current
    through the ammeter VPROBE."""
    lines = ["* supply and bias", f"VDD VDD 0 {corner.vdd:g}", "VSS VSS 0 0", "VHIGH HIGH 0 {:g}".format(corner.vdd),
             f"XREN HIGH EN VSS {CONTROL_RESISTOR}", bias_lines(netlist), "* pump controls through 1.3 kOhm"]
    for name, on in controls.items():
        lines.append(f"XR{name} {'HIGH' if on else 'VSS'} {name} VSS {CONTROL_RESISTOR}")
    pump = {"VDD": "VDD", "VSS": "VSS", "UP": "UP", "UPB": "UPB", "DN": "DN", "DNB": "DNB", "OUT": "OUT",
            "VC1": "VC1", "NB_CP": "NB_CP", "VMID": "VMID", "HOLD": "HOLD", "EN": "CPEN", "TRIM0": "TRIM0",
            "TRIM1": "TRIM1"}
    lines += ["* reference buffer of rq_pll",
              "XREF1 REF VSS VSS VDD VDD REFB sky130_fd_sc_hd__inv_2",
              "XREF2 REFB VSS VSS VDD VDD REFI sky130_fd_sc_hd__inv_4",
              "* divided clock through a kit inverter pair, as from rq_div16's output stage",
              "XDIV1 DIVS VSS VSS VDD VDD DIVB sky130_fd_sc_hd__inv_1",
              "XDIV2 DIVB VSS VSS VDD VDD DIVCK sky130_fd_sc_hd__inv_1",
              netlist.instance("XPFD", "rq_pfd", {"VDD": "VDD", "VSS": "VSS", "REF": "REFI", "DIV": "DIVCK",
                                                  "UP": "UP", "UPB": "UPB", "DN": "DN", "DNB": "DNB", "PHOK": "PHOK"}),
              netlist.instance("XCP", "rq_cp", pump),
              "VPROBE OUT VCTRL 0",
              netlist.instance("XLPF", "rq_lpf", {"VCTRL": "VCTRL", "VC1": "VC1", "VSS": "VSS"}),
              netlist.instance("XMON", "rq_vmon", {"VDD": "VDD", "VSS": "VSS", "VCTRL": "VCTRL", "EN": "EN",
                                                   "VLO": "VLO", "VHI": "VHI"}),
              wires(["VCTRL", "VMID", "REFI", "DIVCK", "UP", "DN", "UPB", "DNB"])]
    return "\n".join(lines) + "\n"


PUMP_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4")
DEFAULT_CONTROLS = {"CPEN": 1, "HOLD": 0, "TRIM0": 1, "TRIM1": 0}


def oscillator_load(cvctrl):
    """The oscillator's measured VCTRL load as kit MIM."""
    side = math.sqrt(cvctrl / MIM_F_PER_UM2)
    return f"* the oscillator's VCTRL load, {cvctrl * 1e12:.3f} pF as measured\nXCV VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}\n"


def pump_deck(netlist, corner, vctrl, cvctrl, nets=()):
    """REF and DIV aligned for WARMUP_CYCLES, then the cycles of PUMP_PATTERN: DIV after REF by
    PUMP_OFFSET_S times the entry. VCTRL and the C1 node start at the lock point's VCTRL. nets
    (the PFD's and the reference buffer's, for their edge jitter) go to pump_nets."""
    first = 6e-9
    refs = [first + k * corner.tref for k in range(WARMUP_CYCLES + len(PUMP_PATTERN) + 1)]
    pattern = [0] * WARMUP_CYCLES + list(PUMP_PATTERN) + [0]
    divs = [edge + entry * PUMP_OFFSET_S for edge, entry in zip(refs, pattern)]
    stop = refs[-1] + corner.tref
    lines = ["model bench: PFD and pump", netlist.preamble(PUMP_CELLS + PFD_CELLS),
             pump_text(netlist, corner, DEFAULT_CONTROLS),
             oscillator_load(cvctrl),
             "* reference and divided clock through 50 Ohm, 50 ps edges",
             f"VREFS REFS 0 pwl({clock_points(corner, refs)})", "RREFS REFS REF 50",
             f"VDIVS DIVSS 0 pwl({clock_points(corner, divs)})", "RDIVS DIVSS DIVS 50",
             f".ic v(VCTRL)={vctrl:.5f} v(VC1)={vctrl:.5f}",
             "* a 1 ns offset's 130 fC against the integration error",
             ".options reltol=1e-4",
             ".control", "set wr_singlescale",
             f"tran 1p {stop:.6e} 0 50p",
             "wrdata pump i(vprobe) v(refi) v(divck) v(up) v(dn) v(ref) v(refb) v(vctrl)"]
    if nets:
        lines.append(f"wrdata pump_nets {' '.join(f'v({net})' for net in nets)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", refs, [p * PUMP_OFFSET_S for p in pattern]


def hold_deck(netlist, corner, vmid, cvctrl):
    """HOLD on with both filter nodes started HOLD_START_V below VMID, pump off, clocks still."""
    controls = dict(DEFAULT_CONTROLS, HOLD=1, CPEN=0)
    start = vmid - HOLD_START_V
    lines = ["model bench: HOLD precharge", netlist.preamble(PUMP_CELLS), pump_text(netlist, corner, controls),
             oscillator_load(cvctrl), "VREFS REF 0 0", "VDIVS DIVS 0 0",
             f".ic v(VCTRL)={start:.5f} v(VC1)={start:.5f}",
             ".control", "set wr_singlescale",
             f"tran 2n {HOLD_STOP_S:.6e} 0 2n", "wrdata hold v(vctrl) v(vc1) v(vmid)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_noise_deck(netlist, corner, vctrl, on):
    """The pump's output noise current with UP and DN both on (as in the reset pulse) or both
    off, OUT held at the lock point's VCTRL, over PUMP_NOISE_SPAN_HZ; records
    pump_noise_on.txt or pump_noise_off.txt with every device's density."""
    state = "on" if on else "off"
    lines = [f"model bench: pump noise, both currents {state}", netlist.preamble(PUMP_CELLS),
             "* supply and bias", f"VDD VDD 0 {corner.vdd:g}", "VSS VSS 0 0", "VHIGH HIGH 0 {:g}".format(corner.vdd),
             f"XREN HIGH EN VSS {CONTROL_RESISTOR}", bias_lines(netlist)]
    for name, level in DEFAULT_CONTROLS.items():
        lines.append(f"XR{name} {'HIGH' if level else 'VSS'} {name} VSS {CONTROL_RESISTOR}")
    pump = {"VDD": "VDD", "VSS": "VSS", "UP": "UP", "UPB": "UPB", "DN": "DN", "DNB": "DNB", "OUT": "OUT",
            "VC1": "VC1", "NB_CP": "NB_CP", "VMID": "VMID", "HOLD": "HOLD", "EN": "CPEN", "TRIM0": "TRIM0",
            "TRIM1": "TRIM1"}
    high, low = ("VSS", "HIGH") if on else ("HIGH", "VSS")
    lines += [f"* switches driven {state} by kit inverters",
              f"XDU {high} VSS VSS VDD VDD UP sky130_fd_sc_hd__inv_2",
              f"XDUB {low} VSS VSS VDD VDD UPB sky130_fd_sc_hd__inv_4",
              f"XDD {high} VSS VSS VDD VDD DN sky130_fd_sc_hd__inv_4",
              f"XDDB {low} VSS VSS VDD VDD DNB sky130_fd_sc_hd__inv_2",
              netlist.instance("XCP", "rq_cp", pump),
              "* OUT held at the lock point's VCTRL; the held current sensed into 1 Ohm",
              "VSENSE OUT HELD 0", f"VHELD HELD 0 {vctrl:.5f}",
              netlist.instance("XLPF", "rq_lpf", {"VCTRL": "HELD", "VC1": "VC1", "VSS": "VSS"}),
              "* the sense resistor and the input's are noiseless: 1 Ohm's own 4kT/R would read as the pump's",
              "FSENSE 0 NPUMP VSENSE 1", "RSENSE NPUMP 0 1 noisy=0",
              "VIN NIN 0 0 ac 1", "RIN NIN 0 1 noisy=0",
              ".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames", "option klu=0",
              f"noise v(NPUMP) VIN dec {PUMP_NOISE_POINTS} {PUMP_NOISE_SPAN_HZ[0]:g} {PUMP_NOISE_SPAN_HZ[1]:g} 1",
              "setplot noise1", f"wrdata pump_noise_{state}.txt all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_noise(folder, state):
    """Offsets, and the pump's white density (A^2/Hz, the mean over the offsets of every device's
    noise less its flicker) and flicker density at them, from one .noise run."""
    frequency, devices = edge_noise.device_noise(edge_noise.read_table(Path(folder) / f"pump_noise_{state}.txt"))
    white = sum(entry[0] for entry in devices.values())
    flicker = sum(entry[1] for entry in devices.values())
    return frequency, float(np.mean(white)), flicker


def vb_var_noise_deck(netlist, corner, band, vctrl, gates):
    """rq_bias's noise on VB_VAR and on the mean of the varactor slices' gates (those on VBV2
    and VBV3 through rq_qvco's ladder), every block as in the oscillator runs and biased at the lock point,
    the oscillator not started: the gates' resistors and capacitors set the path at these offsets."""
    low, high = VB_VAR_NOISE_SPAN_HZ
    sweep = f"VCTL dec {VB_VAR_NOISE_POINTS} {low:g} {high:g} 1"
    lines = [f"model bench: rq_bias noise on VB_VAR in band {band}", netlist.preamble(OSCILLATOR_CELLS),
             oscillator_text(netlist, corner, band), f"VCTL CTL 0 dc {vctrl:.5f} ac 1",
             "* mean of the slices' gates, sensed without noise or load"]
    previous = "0"
    for number, gate in enumerate(gates, 1):
        node = "GATES" if number == len(gates) else f"GATESUM{number}"
        lines.append(f"EGATE{number} {node} {previous} {gate} 0 {1 / len(gates):.8g}")
        previous = node
    lines += [".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames", "option klu=0", "op",
              "let node_dc = v(vb_var)", "echo \"vb_var_dc = $&node_dc\""]
    for number, gate in enumerate(gates, 1):
        lines += [f"let gate_dc = v({gate})", f"echo \"gate_dc_{number} = $&gate_dc\""]
    lines += ["destroy all",
              f"noise v(VB_VAR) {sweep}", "setplot noise1", "wrdata vb_var_noise_node.txt all", "destroy all",
              f"noise v(GATES) {sweep}", "setplot noise1", "wrdata vb_var_noise_gates.txt all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vb_var_gain_deck(netlist, corner, band, vctrl, gates, load):
    """The oscillator at the lock point from its start, as in the tuning runs, with load (A) drawn
    from VB_VAR: the loaded twin of bias_reference for the gates' gain, records vb_var_gain."""
    step = time_step(corner)
    probes = " ".join(f"v({net})" for net in ["ip", "in", "vctrl", "vb_var"] + list(gates))
    lines = [f"model bench: VB_VAR's gain in band {band}", netlist.preamble(OSCILLATOR_CELLS),
             oscillator_text(netlist, corner, band), f"VCTL CTL 0 {vctrl:.5f}", start_text(corner),
             f"IVB VB_VAR VSS DC {load:g}",
             ".control", "set wr_singlescale", "option klu",
             f"tran {step:.4e} {TUNE_STOP_S:.4e} 0 {step:.4e}", f"wrdata vb_var_gain {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_probes(gates):
    return ["ip", "in", "vctrl", "vb_var"] + list(gates) + [entry["node"] for entry in PUSHED.values()]


def bias_reference_deck(netlist, corner, band, vctrl, gates):
    """The oscillator at the lock point from its start with no bias net loaded: the twin that
    every pushing gain's loaded run is taken against; records bias_reference."""
    step = time_step(corner)
    probes = " ".join(f"v({net})" for net in bias_probes(gates))
    lines = [f"model bench: the bias nodes unloaded in band {band}", netlist.preamble(OSCILLATOR_CELLS),
             oscillator_text(netlist, corner, band), f"VCTL CTL 0 {vctrl:.5f}", start_text(corner),
             ".control", "set wr_singlescale", "option klu",
             f"tran {step:.4e} {TUNE_STOP_S:.4e} 0 {step:.4e}", f"wrdata bias_reference {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_reference(netlist, corner, runner, band, vctrl):
    """The unloaded twin's waves {net: (t, v)} and the varactor gates."""
    gates = varactor_gates(netlist)
    runner.run("bias_reference", bias_reference_deck(netlist, corner, band, vctrl, gates))
    return waveform.read_wrdata(str(corner.folder / "bias_reference"), bias_probes(gates)), gates


def push_gain_deck(netlist, corner, band, vctrl, name, load):
    """The oscillator at the lock point from its start with load (A) drawn from PUSHED[name]'s
    net: the loaded twin of bias_reference for its pushing gain, records push_NAME."""
    entry = PUSHED[name]
    step = time_step(corner)
    record = f"push_{name}"
    lines = [f"model bench: {entry['net']}'s pushing gain in band {band}", netlist.preamble(OSCILLATOR_CELLS),
             oscillator_text(netlist, corner, band), f"VCTL CTL 0 {vctrl:.5f}", start_text(corner),
             f"ILOAD {entry['net']} VSS DC {load:g}",
             ".control", "set wr_singlescale", "option klu",
             f"tran {step:.4e} {TUNE_STOP_S:.4e} 0 {step:.4e}",
             f"wrdata {record} v(ip) v(in) v({entry['node']})", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def push_noise_deck(netlist, corner, band, vctrl):
    """rq_bias's noise on every PUSHED node, every block as in the oscillator runs and biased at
    the lock point, the oscillator not started; records push_noise_NAME.txt."""
    low, high = VB_VAR_NOISE_SPAN_HZ
    sweep = f"VCTL dec {VB_VAR_NOISE_POINTS} {low:g} {high:g} 1"
    lines = [f"model bench: rq_bias noise on the tail and PTAT nodes in band {band}",
             netlist.preamble(OSCILLATOR_CELLS), oscillator_text(netlist, corner, band),
             f"VCTL CTL 0 dc {vctrl:.5f} ac 1", ".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames",
             "option klu=0", "op"]
    for name, entry in PUSHED.items():
        lines += [f"let level = v({entry['node']})", f"echo \"{name}_dc = $&level\""]
    lines.append("destroy all")
    for name, entry in PUSHED.items():
        lines += [f"noise v({entry['node']}) {sweep}", "setplot noise1", f"wrdata push_noise_{name}.txt all",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_level(waves, node, settle=TUNE_SETTLE_S, stop=TUNE_STOP_S):
    """A node's mean voltage over the run's settled window."""
    if node not in waves or "ip" not in waves or "in" not in waves:
        raise ValueError(f"the pushing gain's runs lack {node}, ip or in")
    t, v = waves[node]
    inside = (t >= settle) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"the pushing gain's run holds no settled window from {settle * 1e9:g} ns")
    return float(np.mean(v[inside]))


def node_gain(reference, loaded, node, least, settle=TUNE_SETTLE_S, stop=TUNE_STOP_S):
    """Pushing gain (Hz/V) of a node from twin runs {net: (t, v)} that differ only in a load on it:
    the change of frequency over the change of the node's mean, and that change (V)."""
    return twin_gain(reference, loaded, lambda waves: node_level(waves, node, settle, stop), node, least, settle,
                     stop)


def pushed_noise(netlist, corner, runner, band, vctrl, reference):
    """{name: rq_bias's noise density (V^2/Hz) on each PUSHED node and its flicker share at the
    offsets of one .noise run, and the node's pushing gain from its loaded run against the
    unloaded twin, reference}."""
    folder = corner.folder
    names = list(PUSHED)
    with ThreadPoolExecutor(max_workers=len(names) + 1) as pool:
        jobs = {name: pool.submit(runner.run, f"push_{name}",
                                  push_gain_deck(netlist, corner, band, vctrl, name, PUSHED[name]["load"]))
                for name in names}
        log = runner.run("push_noise", push_noise_deck(netlist, corner, band, vctrl))
        for job in jobs.values():
            job.result()
    result = {}
    for name in names:
        entry = PUSHED[name]
        low, high, wanted = entry["shifts"]
        probes = ["ip", "in", entry["node"]]
        loaded = waveform.read_wrdata(str(folder / f"push_{name}"), probes)
        level = node_level(reference, entry["node"])
        load = entry["load"]
        tried = {load: node_level(loaded, entry["node"]) - level}
        while (following := next_load(tried, low, high, wanted)) is not None:
            if len(tried) >= VB_VAR_LOAD_TRIES:
                raise RuntimeError(f"no load of {len(tried)} tried moved {entry['node']} {low * 1e3:g} to "
                                   f"{high * 1e3:g} mV")
            say(f"{load * 1e6:.2f} uA moved {entry['node']} {tried[load] * 1e3:+.2f} mV: the loaded run again "
                f"with {following * 1e6:.2f} uA")
            load = following
            runner.run(f"push_{name}", push_gain_deck(netlist, corner, band, vctrl, name, load))
            loaded = waveform.read_wrdata(str(folder / f"push_{name}"), probes)
            tried[load] = node_level(loaded, entry["node"]) - level
        gain, shift = node_gain(reference, loaded, entry["node"], low)
        dc = printed(log, f"{name}_dc")
        if not 0 < dc <= corner.vdd + 0.1:
            raise RuntimeError(f"{entry['node']} at {dc:.3f} V: not the real operating point")
        offsets, whole, own, flicker = instance_noise(read_noise_table(folder / f"push_noise_{name}.txt"))
        result[name] = {"offsets": offsets, "density": own, "flicker": flicker / own, "whole": whole, "gain": gain,
                        "shift": shift, "load": load, "dc": dc}
    return result


# ---- runs and their figures

def read_quiet(folder, log, corner):
    vmid = printed(log, "vmid")
    rows = np.loadtxt(folder / "filter_ac.txt", ndmin=2)
    if rows.shape[1] != 3 or len(rows) != len(FILTER_FREQUENCIES_HZ):
        raise RuntimeError("filter_ac.txt is garbled")
    r, c1, c2 = filter_values(rows[:, 0], rows[:, 1] + 1j * rows[:, 2])
    waves = waveform.read_wrdata(str(folder / "monitor.txt"), ["vm", "vlo", "vhi"])
    t, vin = waves["vm"]
    low, high, hysteresis = monitor_window(t, vin, waves["vlo"][1], waves["vhi"][1], corner.vdd / 2)
    return vmid, (r, c1, c2), (low, high, hysteresis)


def read_bands(folder, points):
    """{code: (vctrl points, frequencies)} from the runs tune_CODE_INDEX, and the largest
    unsettled share over every run. points maps each band to its window point indices."""
    bands, drift = {}, 0.0
    for code, indices in points.items():
        volts, frequencies = [], []
        for index in indices:
            waves = waveform.read_wrdata(str(folder / f"tune_{code}_{index}"), ["ip", "in", "vctrl"])
            t = waves["ip"][0]
            frequency, change = settled_frequency(t, waves["ip"][1] - waves["in"][1], TUNE_SETTLE_S, TUNE_STOP_S)
            volts.append(float(np.mean(waves["vctrl"][1][t >= TUNE_SETTLE_S])))
            frequencies.append(frequency)
            drift = max(drift, abs(change))
        order = np.argsort(volts)
        bands[code] = check_curve(np.array(volts)[order], np.array(frequencies)[order])
        say(f"band {code}: " + ", ".join(f"{v:.3f} V {f / 1e9:.4f} GHz" for v, f in zip(*bands[code])))
    return {code: (tuple(map(float, v)), tuple(map(float, f))) for code, (v, f) in bands.items()}, drift


def point_frequency(folder, name, start=CHECK_STOP_S - CHECK_READ_S, stop=CHECK_STOP_S):
    waves = waveform.read_wrdata(str(folder / name), ["ip", "in", "vctrl"])
    return settled_frequency(waves["ip"][0], waves["ip"][1] - waves["in"][1], start, stop)[0]


def read_step(folder, corner, chain=True):
    """Gain, share, pole, VCTRL capacitance and (with chain) divider delay from the step run. The
    frequency is taken against the unstepped twin run, so that the oscillator's start-up, which
    still moves it for a hundred nanoseconds, drops out; the capacitance comes from the stepped
    run alone, since the two runs' tank ripples on VCTRL drift apart in phase and their
    difference carries more charge than the step."""
    probes = STEP_PROBES if chain else STEP_PROBES[:4]
    waves = waveform.read_wrdata(str(folder / "step"), probes)
    twin = waveform.read_wrdata(str(folder / "step_reference"), probes)
    t, twin_t = waves["ip"][0], twin["ip"][0]
    if not (abs(t[-1] - twin_t[-1]) < 1e-12 and abs(t[0] - twin_t[0]) < 1e-12):
        raise ValueError(f"the step run spans {t[0]:g} to {t[-1]:g} s, its twin {twin_t[0]:g} to {twin_t[-1]:g} s")
    times, frequencies = cycle_frequencies(t, waves["ip"][1] - waves["in"][1])
    twin_times, twin_frequencies = cycle_frequencies(twin_t, twin["ip"][1] - twin["in"][1])
    change = frequencies - np.interp(times, twin_times, twin_frequencies)
    vctrl = waves["vctrl"][1] - np.interp(t, twin_t, twin["vctrl"][1])
    keep = times >= TUNE_SETTLE_S
    gain, share, pole, tau = step_gain(times[keep], change[keep], t, vctrl, STEP_AT_S, drift=False)
    settled = t[-1] - 0.2 * (t[-1] - STEP_AT_S)
    capacitance = step_capacitance(t, waves["imc"][1], waves["vctrl"][1], STEP_AT_S, settled)
    immediate = step_capacitance(t, waves["imc"][1], waves["vctrl"][1], STEP_AT_S, settled, STEP_AT_S + 3e-9)
    result = {"gain": gain, "share": share, "pole": pole, "tau": tau, "cvctrl": capacitance,
              "cvctrl_immediate": immediate}
    if not chain:
        return result

    # divider: each divided edge traced back through the chain to the tank
    level = corner.vdd / 2
    chain = [waveform.crossings(*waves["xd16.c4"], level, "rise"),
             waveform.crossings(*waves["xd16.c3"], level, "rise"),
             waveform.crossings(*waves["xd16.c2"], level, "rise"),
             waveform.crossings(*waves["div2"], level, "rise"),
             waveform.crossings(t, waves["xd2.qp"][1] - waves["xd2.qn"][1], 0.0, "fall"),
             waveform.crossings(t, waves["ip"][1] - waves["in"][1], 0.0, "fall")]
    output = waveform.crossings(*waves["divck"], level, "rise")
    delays = waveform.chain_delay(output[output >= DIVIDER_SETTLE_S], chain)
    return dict(result, div_delay=float(np.mean(delays)), div_edges=len(delays))


def read_pump(folder, corner, refs, offsets):
    waves = waveform.read_wrdata(str(folder / "pump"), ["iprobe", "refi", "divck", "up", "dn", "ref", "refb", "vctrl"])
    t = waves["iprobe"][0]
    level = corner.vdd / 2
    ref_edges = waveform.crossings(*waves["refi"], level, "rise")
    div_edges = waveform.crossings(*waves["divck"], level, "rise")
    if len(ref_edges) != len(refs) or len(div_edges) != len(refs):
        raise RuntimeError(f"{len(ref_edges)} reference and {len(div_edges)} divided edges at the PFD, "
                           f"{len(refs)} expected")
    measured = div_edges - ref_edges
    keep = np.arange(len(refs)) >= WARMUP_CYCLES
    nominal = np.array(offsets)
    if np.max(np.abs(measured[keep] - np.median(measured[keep][nominal[keep] == 0]) - nominal[keep])) > 20e-12:
        raise RuntimeError("the offsets at the PFD's inputs differ from the sources' by more than 20 ps")
    icp_up, icp_down, q0, leak = pump_currents(t, waves["iprobe"][1], ref_edges[keep], nominal[keep], corner.tref)
    aligned = ref_edges[keep][nominal[keep] == 0]
    pulse = float(np.median(overlaps(t, waves["up"][1], waves["dn"][1], level, aligned, corner.tref)))
    return {"icp_up": icp_up, "icp_down": icp_down, "q0": q0, "leak": leak, "reset_pulse": pulse}


def read_hold(folder, vmid):
    waves = waveform.read_wrdata(str(folder / "hold"), ["vctrl", "vc1", "vmid"])
    t, vc1 = waves["vc1"]
    final = float(np.mean(waves["vmid"][1][t >= t[-1] - 0.2e-6]))
    taus = [settling_time_constant(t, waves[node][1], final) for node in ("vctrl", "vc1")]
    return max(taus)


def varactor_gates(netlist):
    """The varactor slices' gates as the oscillator runs name them (rq_qvco as XVCO): every kit
    transistor with drain and source on VCTRL, of any threshold."""
    if "rq_qvco" not in netlist.ports:
        raise RuntimeError("rq_qvco is not in the netlist")
    library = qvco_noise.subcircuits(netlist.text)
    ports = [port.lower() for port in netlist.ports["rq_qvco"]]
    devices = qvco_noise.flatten(library, "rq_qvco", ports, "xvco")
    gates = sorted({nets[1] for _, model, nets, _ in devices
                    if model.startswith(VARACTOR_MODELS) and nets[0] == nets[2] == "vctrl"})
    if not gates:
        raise RuntimeError("rq_qvco has no varactor gate")
    return gates


def vb_var_noise(netlist, corner, runner, band, vctrl, reference, gates):
    """rq_bias's noise density (V^2/Hz) on VB_VAR and on the slices' mean gate, and its flicker
    share there, at the offsets of one .noise run; and the gain from that mean gate to frequency,
    from a run with VB_VAR loaded against the unloaded twin, reference."""
    load = VB_VAR_LOAD_A
    with ThreadPoolExecutor(max_workers=1) as pool:
        twin = pool.submit(runner.run, "vb_var_gain", vb_var_gain_deck(netlist, corner, band, vctrl, gates, load))
        log = runner.run("vb_var_noise", vb_var_noise_deck(netlist, corner, band, vctrl, gates))
        twin.result()
    probes = ["ip", "in", "vctrl", "vb_var"] + gates
    loaded = waveform.read_wrdata(str(corner.folder / "vb_var_gain"), probes)
    # a stiff driver: the loaded run again until the gates move a few tens of mV
    level = gate_level(reference, gates)
    tried = {load: gate_level(loaded, gates) - level}
    while (following := next_load(tried)) is not None:
        if len(tried) >= VB_VAR_LOAD_TRIES:
            raise RuntimeError(f"no load of {len(tried)} tried moved the gates {VB_VAR_SHIFT_V * 1e3:g} to "
                               f"{VB_VAR_SHIFT_MOST_V * 1e3:g} mV: " + ", ".join(
                                   f"{value * 1e6:.0f} uA {shift * 1e3:+.1f} mV" for value, shift in tried.items()))
        say(f"{load * 1e6:.0f} uA moved the gates {tried[load] * 1e3:+.2f} mV: the loaded run again with "
            f"{following * 1e6:.0f} uA")
        load = following
        runner.run("vb_var_gain", vb_var_gain_deck(netlist, corner, band, vctrl, gates, load))
        loaded = waveform.read_wrdata(str(corner.folder / "vb_var_gain"), probes)
        tried[load] = gate_level(loaded, gates) - level
    gain, shift = gate_gain(reference, loaded, gates)
    settled = [float(np.mean(v[t >= TUNE_SETTLE_S])) for t, v in (loaded["vb_var"], reference["vb_var"])]
    node_shift = settled[0] - settled[1]

    # a false operating point far outside the rails, as the earlier xhigh_po ladder on VB_VAR had
    levels = [printed(log, "vb_var_dc")] + [printed(log, f"gate_dc_{n}") for n in range(1, len(gates) + 1)]
    if not all(0 < level <= corner.vdd + 0.1 for level in levels):
        raise RuntimeError(f"VB_VAR and the slices' gates at {min(levels):.3f} to {max(levels):.3f} V: "
                           f"not the real operating point")

    offsets, _, node, _ = instance_noise(read_noise_table(corner.folder / "vb_var_noise_node.txt"))
    gate_offsets, whole, gate, flicker = instance_noise(read_noise_table(corner.folder / "vb_var_noise_gates.txt"))
    if len(offsets) != len(gate_offsets) or np.any(np.abs(offsets / gate_offsets - 1) > 1e-6):
        raise RuntimeError("the two noise runs' frequencies differ")
    return {"offsets": offsets, "node": node, "gates": gate, "flicker": flicker / gate, "whole": whole,
            "count": len(gates), "gain": gain, "shift": shift, "node_shift": node_shift, "load": load}


def oscillator_noise(netlist, corner, runner, band, vctrl, gain):
    """The QVCO's free-running phase noise by source group (dBc/Hz at the offsets), the offsets
    and the running frequency, from the impulse sensitivity and .noise; the kicks at the lock
    point's frequency, the target."""
    text = oscillator_text(netlist, corner, band) + f"VCTL CTL 0 {vctrl:.5f}\n"
    oscillator = qvco_noise.Oscillator(corner.folder, netlist.preamble(OSCILLATOR_CELLS) + ".options klu\n", text,
                                       lambda suffix: start_text(corner, suffix), runner, time_step(corner) / 1000,
                                       say, qvco_noise.SHARED | {"CTL"})
    phase_noise, isf, offsets, frequency, step = qvco_noise.estimate(oscillator, netlist.text, gain,
                                                                     corner.target)
    spectra = {group: [10 * math.log10(value) for value in values]
               for group, values in phase_noise.items() if np.all(values > 0)}
    return spectra, [float(value) for value in offsets], frequency, step


# ---- edge jitter

def cell_library(netlist, cells):
    """The netlist's cells and the kit's standard cells, as laid out, that a chain uses."""
    return netlist.text + "\n" + kit.kit_cells_for(netlist.text, cells)


def chain_of(text, spec, library):
    """A chain of a bench's text: its elements by name, as DIVIDER_CHAIN and the like list them."""
    lines = [line for line in text.splitlines() if line.split() and line.split()[0].upper() in spec["names"]]
    found = {line.split()[0].upper() for line in lines}
    missing = [name for name in spec["names"] if name not in found]
    if missing:
        raise RuntimeError(f"the bench has no {', '.join(missing)} for the chain")
    return edge_noise.Chain(lines, library, spec["stages"], spec["released"], spec["loads"])


def divider_chains(netlist, corner, band):
    library = cell_library(netlist, OSCILLATOR_CELLS)
    text = oscillator_text(netlist, corner, band, ammeter=True, chain=True)
    return chain_of(text, DIVIDER_CHAIN, library), chain_of(text, BUFFER_CHAIN, library)


def pfd_chain(netlist, corner):
    library = cell_library(netlist, PUMP_CELLS + PFD_CELLS)
    return chain_of(pump_text(netlist, corner, DEFAULT_CONTROLS), PFD_CHAIN, library)


def last_edge(waves, net, edge, level, before):
    """The last crossing of a net in one direction at or before a time."""
    times = waveform.crossings(*waves[net], level, edge)
    times = times[times <= before]
    if not len(times):
        raise RuntimeError(f"{net} has no {edge} before {before:g} s")
    return float(times[-1])


def divider_items(waves, chain, corner):
    """The edges that carry a divided clock's rise late in the twin run, grouped by stage."""
    end = waves["divck"][0][-1]
    items = edge_noise.trace(waves, chain, "divck", last_edge(waves, "divck", "rise", corner.vdd / 2, end - 1e-9),
                             EDGE_LAG_S, 2 * corner.tref)
    when = {item.nets: item.time for item in items}
    bounds = []
    for net, name in DIVIDER_STAGES:
        if (net,) not in when:
            raise RuntimeError(f"the divided edge does not pass {net}")
        bounds.append((when[(net,)], name))
    for item in items:
        if item.nets[0].startswith("xd2.") or item.nets[0] == "div2":
            item.group = "div2"
        else:
            item.group = next(name for limit, name in bounds if item.time <= limit + 1e-15)
    return items


def buffer_items(waves, chain, corner):
    """The edges that carry a buffer's rising output late in the twin run."""
    end = waves["ck0"][0][-1]
    items = edge_noise.trace(waves, chain, "ck0", last_edge(waves, "ck0", "rise", corner.vdd / 2, end - 1e-9),
                             0.45 * corner.tvco, 2e-9)
    for item in items:
        item.group = "buffer"
    return items


def pfd_items(waves, chain, corner, refs):
    """The edges that carry UP's and DN's rise and fall in the last whole aligned cycle; the
    falls back to the reset alone, which is common to both and drops out of their difference."""
    edge = refs[-2]
    found = {}
    for net, direction, stops in (("up", "rise", ()), ("dn", "rise", ()), ("up", "fall", ("xpfd.rb",)),
                                  ("dn", "fall", ("xpfd.rb",))):
        times = waveform.crossings(*waves[net], corner.vdd / 2, direction)
        times = times[(times > edge) & (times < edge + corner.tref / 2)]
        if not len(times):
            raise RuntimeError(f"{net} does not {direction} after the aligned reference edge at {edge:g} s")
        for item in edge_noise.trace(waves, chain, net, float(times[0]), EDGE_LAG_S, 2 * corner.tref, stops):
            found[(item.nets, round(item.time * 1e15))] = item
    items = sorted(found.values(), key=lambda item: item.time)
    for item in items:
        item.group = "refbuf" if item.nets[0] in ("refb", "refi") else "pfd"
    return items


def freeze(netlist, corner, runner, chain, waves, items, cells, tag):
    """Each item's frozen .noise, side by side; fills the items' devices with their own stage's."""
    preamble = netlist.preamble(cells)
    decks = [(f"{tag}{number}", edge_noise.frozen_deck(f"model bench: {tag} frozen at {item.label}", preamble, chain,
                                                      edge_noise.snapshot(waves, chain, item.time), item,
                                                      f"{tag}{number}.txt"))
             for number, item in enumerate(items)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        for job in [pool.submit(runner.run, name, deck) for name, deck in decks]:
            job.result()
    nets = {net for item in items for net in item.nets}
    frequency = None
    for number, item in enumerate(items):
        frequency, devices = edge_noise.device_noise(edge_noise.read_table(corner.folder / f"{tag}{number}.txt"))
        edge_noise.item_noise(item, frequency, devices, chain.local(item.nets, nets))
    return frequency


def edge_sources(items, chain, frequency, rate, side):
    """{group: edge jitter entry of Params.noise['edges']} over the offsets the model integrates."""
    totals = edge_noise.assign(items, lambda name: any(name.startswith(stage + ".") for stage in chain.stages))
    keep = edge_noise.offsets_of(frequency)
    return {group: {"side": side, "rate_hz": rate, "white_s2": white, "offsets_hz": [float(f) for f in frequency[keep]],
                    "flicker_s2_hz": [float(value) for value in slow[keep]]} for group, (white, slow) in totals.items()}


def report_items(items):
    for item in items:
        own = math.sqrt(sum(value[0] for value in item.devices.values()))
        say(f"edge {item.group} at {item.label}: {item.time * 1e9:.4f} ns, {item.slope / 1e9:.2f} V/ns, "
            f"{item.transition * 1e12:.1f} ps from 10 %, tau {item.tau * 1e12:.1f} ps, "
            f"{math.sqrt(item.white_v2) * 1e3:.2f} mV rms, its own stage {own * 1e15:.1f} fs")


def step_twins(netlist, corner, runner, band, vctrl, nets=()):
    """The VCTRL step at the lock point and its unstepped twin (longer, without the chain, until
    the varactor pole's tail lies inside it). nets go to the first twin's record."""
    after = STEP_AFTER_S
    folder = corner.folder

    def twins(after, chain):
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(runner.run, name, step_deck(netlist, corner, band, vctrl, after, chain, stepped,
                                                            nets if chain else ()))
                    for name, stepped in (("step", True), ("step_reference", False))]
            for job in jobs:
                job.result()

    twins(after, True)
    step = read_step(folder, corner)
    while math.isfinite(step["pole"]) and step["tau"] > after / POLE_RUN_SHARE:
        if after >= STEP_LONGEST_S:
            raise RuntimeError(f"the varactor pole's time constant {step['tau'] * 1e9:.0f} ns needs a step run "
                               f"longer than {STEP_LONGEST_S * 1e9:.0f} ns")
        after = min(STEP_LONGEST_S, 2 * POLE_RUN_SHARE * step["tau"])
        say(f"time constant {step['tau'] * 1e9:.1f} ns: the step run again with {after * 1e9:.0f} ns after the step")
        twins(after, False)
        step = dict(read_step(folder, corner, chain=False), div_delay=step["div_delay"], div_edges=step["div_edges"])
    return step, after


def pump_and_hold(netlist, corner, runner, vctrl, vmid, cvctrl, nets=()):
    """The pump and HOLD runs side by side, loading VCTRL with the capacitance the step gave."""
    deck, refs, offsets = pump_deck(netlist, corner, vctrl, cvctrl, nets)
    with ThreadPoolExecutor(max_workers=2) as pool:
        pump_job = pool.submit(runner.run, "pump", deck)
        hold_job = pool.submit(runner.run, "hold", hold_deck(netlist, corner, vmid, cvctrl))
        pump_job.result()
        hold_job.result()
    return read_pump(corner.folder, corner, refs, offsets), read_hold(corner.folder, vmid), refs


def step_and_pump(netlist, corner, runner, band, vctrl, vmid):
    """The VCTRL step at the lock point, then the pump and HOLD runs."""
    step, after = step_twins(netlist, corner, runner, band, vctrl)
    pump, hold_tau, _ = pump_and_hold(netlist, corner, runner, vctrl, vmid, step["cvctrl"])
    return step, pump, hold_tau, after


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Clock:
    """Wall and CPU minutes of each part of the bench, said as each part ends. The CPU is that of
    every child process that ended in the part (ngspice, Icarus)."""

    def __init__(self):
        self.began, self.cpu = time.monotonic(), child_cpu()
        self.first = self.began, self.cpu
        self.parts = {}

    def done(self, name):
        now, cpu = time.monotonic(), child_cpu()
        self.parts[name] = ((now - self.began) / 60, (cpu - self.cpu) / 60)
        say(f"part {name}: {self.parts[name][0]:.2f} minutes, {self.parts[name][1]:.2f} CPU minutes")
        self.began, self.cpu = now, cpu

    def total(self):
        return (time.monotonic() - self.first[0]) / 60, (child_cpu() - self.first[1]) / 60


def quiet_and_threshold(netlist, corner, runner):
    """rq_amp's threshold beside the operating point, filter and monitor."""
    with ThreadPoolExecutor(max_workers=1) as pool:
        threshold_job = pool.submit(detector.threshold_v, corner.folder, netlist.preamble(), corner.vdd, corner.fref)
        log = runner.run("quiet", quiet_deck(netlist, corner))
        threshold = threshold_job.result()
    vmid, (r, c1, c2), (window_low, window_high, hysteresis) = read_quiet(corner.folder, log, corner)
    say(f"VMID {vmid:.4f} V; filter R {r / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF; "
        f"monitor window {window_low:.4f} to {window_high:.4f} V, hysteresis {hysteresis * 1e3:.1f} mV; "
        f"rq_amp's threshold {threshold:.4f} V a side")
    return threshold, vmid, (r, c1, c2), (window_low, window_high, hysteresis)


def say_step(step, pump, hold_tau):
    say(f"step: static {step['gain'] / 1e6:.1f} MHz/V, immediate share {step['share']:.3f}, "
        f"pole {step['pole'] / 1e6:.2f} MHz; VCTRL load {step['cvctrl'] * 1e12:.3f} pF "
        f"({step['cvctrl_immediate'] * 1e12:.3f} pF 3 ns after the step); divider delay "
        f"{step['div_delay'] * 1e12:.0f} ps over {step['div_edges']} edges")
    say(f"pump up {pump['icp_up'] * 1e6:.2f} uA, down {pump['icp_down'] * 1e6:.2f} uA, leakage "
        f"{pump['leak'] * 1e9:+.2f} nA, reset pulse {pump['reset_pulse'] * 1e12:.0f} ps, HOLD time constant "
        f"{hold_tau * 1e9:.0f} ns")


def loop_fields(corner, figures, pump, step, filters, vmid, window, hold_tau, bands, freq_tc, sources, codes):
    r, c1, c2 = filters
    window_low, window_high, hysteresis = window
    return {
        "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "fref": corner.fref, "ratio": corner.ratio,
        "icp_up": pump["icp_up"], "icp_down": pump["icp_down"], "leak": pump["leak"],
        "reset_pulse": pump["reset_pulse"], "div_delay": step["div_delay"],
        "r": r, "c1": c1, "c2": c2, "cvctrl": step["cvctrl"],
        "vmid": vmid, "window_low": window_low, "window_high": window_high, "hysteresis": hysteresis,
        "hold_tau": hold_tau, "bands": {str(code): [list(v), list(f)] for code, (v, f) in bands.items()},
        "kvco_dynamic_ratio": step["share"], "varactor_pole": "inf" if math.isinf(step["pole"]) else step["pole"],
        "freq_tc": freq_tc, "noise": sources, "amp_codes": codes,
    }


def measure_loop(corner, netlist, runner):
    """The loop bench's parameters: every band at VMID at band 000's code, the band the search
    picks at five points at its own code, the step, pump and HOLD; no noise."""
    folder = corner.folder
    figures = {}
    began = time.monotonic()
    threshold, vmid, filters, window = quiet_and_threshold(netlist, corner, runner)

    # the amplitude code as the sequence runs it: band 000, then the band that the search picks
    figures["amp_threshold_v"] = threshold
    codes, trials = amplitude_codes(netlist, corner, runner, vmid, (0,), threshold)
    report_codes(codes, trials)
    figures["amp_code_start"] = codes[0]
    netlist.amplitude_codes = {band: codes[0] for band in BANDS}
    say(f"amplitude search: {(time.monotonic() - began) / 60:.1f} minutes")
    mid = LOOP_POINTS // 2
    run_tuning(netlist, corner, runner, vmid, [(band, mid) for band in BANDS], LOOP_POINTS, "tuning")
    centres = {code: point_frequency(folder, f"tune_{code}_{mid}", TUNE_SETTLE_S, TUNE_STOP_S) for code in BANDS}
    band = search_band(centres, corner.target)
    say(f"lock band from f(VMID): band {band}")
    found, trials = amplitude_codes(netlist, corner, runner, vmid, (band,), threshold)
    report_codes(found, trials)
    netlist.amplitude_codes[band] = found[band]
    figures["amp_code_lock"] = found[band]

    # the lock band at its five points (VMID again at its own code) and the lock point's checks
    grid = window_points(corner, vmid, LOOP_POINTS)
    extra = list(enumerate(grid))
    decks = [("checks", check_deck(netlist, corner, band, vmid, extra, points=False)),
             ("points", check_deck(netlist, corner, band, vmid, [], halving=False))]
    with ThreadPoolExecutor(max_workers=2) as pool:
        for run in [pool.submit(runner.run, name, deck) for name, deck in decks]:
            run.result()
    bands, drift = read_bands(folder, {band: list(range(LOOP_POINTS))})
    figures["tune_drift_ppm"] = drift * 1e6
    vctrl = lock_vctrl(bands[band], corner.target)
    if vctrl is None:
        raise RuntimeError(f"band {band}, which the search picks, does not reach {corner.target / 1e9:.4f} GHz")
    say(f"lock point: band {band} at {vctrl:.4f} V")

    step, pump, hold_tau, after = step_and_pump(netlist, corner, runner, band, vctrl, vmid)
    full, hot = (point_frequency(folder, name) for name in ("point_full", "point_hot"))
    freq_tc = (hot / full - 1) / TEMPERATURE_STEP_K
    say_step(step, pump, hold_tau)
    figures["cpu_s"] = runner.cpu
    say(f"ngspice CPU {runner.cpu:.0f} s")
    codes = [netlist.amplitude_code(code) for code in BANDS]
    fields = loop_fields(corner, figures, pump, step, filters, vmid, window, hold_tau, bands, freq_tc, {}, codes)
    figures.update({"lock_band_search": band, "lock_vctrl_search": vctrl, "kvco_static": step["gain"],
                    "cvctrl_immediate": step["cvctrl_immediate"], "leak": pump["leak"], "q0": pump["q0"],
                    "step_after_s": after})
    return fields, figures


def tune_bands(netlist, corner, runner, vmid, threshold, clock, figures):
    """Band 000's code; every band at VMID at it; the bands that the search can pick over the
    reference range searched and at MODEL_POINTS, with their neighbours where the logic would step
    into them; every other band at the window's ends. Returns the curves and their drift."""
    folder = corner.folder
    codes, trials = amplitude_codes(netlist, corner, runner, vmid, (0,), threshold)
    report_codes(codes, trials)
    start = codes[0]
    netlist.amplitude_codes = {band: start for band in BANDS}
    clock.done("band 000's amplitude code")

    # every band at VMID at the start code
    mid = MODEL_POINTS // 2
    run_tuning(netlist, corner, runner, vmid, [(band, mid) for band in BANDS], MODEL_POINTS, "screening")
    centres = {band: point_frequency(folder, f"tune_{band}_{mid}", TUNE_SETTLE_S, TUNE_STOP_S) for band in BANDS}
    targets = tuple(corner.ratio * fref for fref in REFERENCE_RANGE_HZ)
    picked = pick_bands(centres, targets)
    say("f(VMID) at code {}: ".format(start) + ", ".join(f"band {band} {centres[band] / 1e9:.4f} GHz" for band in BANDS)
        + f"; the search can pick bands {picked} for {targets[0] / 1e9:.4f} to {targets[1] / 1e9:.4f} GHz")
    clock.done("f(VMID) of every band")

    # the picked bands' codes and curves, the others' window ends beside them, and neighbours
    # where the logic would step into them
    full, searched = [], []
    ends_runs = [(band, index) for band in BANDS if band not in picked for index in (0, MODEL_POINTS - 1)]
    with ThreadPoolExecutor(max_workers=1) as pool:
        ends = pool.submit(run_tuning, netlist, corner, runner, vmid, ends_runs, MODEL_POINTS, "ends")
        while True:
            new = [band for band in picked if band not in full]
            if not new:
                break
            if full:
                # a band first measured at its ends is measured again in full
                ends.result()
            wanted = [band for band in new if band != 0]
            if wanted:
                found, trials = amplitude_codes(netlist, corner, runner, vmid, wanted, threshold)
                report_codes(found, trials)
                netlist.amplitude_codes.update(found)
                searched += wanted
            runs = [(band, index) for band in new for index in range(MODEL_POINTS)
                    if index != mid or netlist.amplitude_code(band) != start]
            run_tuning(netlist, corner, runner, vmid, runs, MODEL_POINTS, "curves_" + "".join(map(str, new)))
            full += new
            curves, _ = read_bands(folder, {band: list(range(MODEL_POINTS)) for band in full})
            more = reach_misses(curves, full, corner.window, targets, centres)
            if more:
                say(f"bands {full} do not reach their targets inside the window: bands {more} in full as well")
            picked = sorted(set(picked) | set(more))
        ends.result()
    points = {band: list(range(MODEL_POINTS)) if band in full else [0, mid, MODEL_POINTS - 1] for band in BANDS}
    bands, drift = read_bands(folder, points)
    figures.update({f"amp_code_b{band}": netlist.amplitude_code(band) for band in BANDS})
    figures["amp_searched"] = [0] + sorted(searched)
    figures["full_bands"] = sorted(full)
    say(f"amplitude code searched in bands {figures['amp_searched']}; band 000's code {start} elsewhere; full curves "
        f"in bands {sorted(full)}, the others at the window's ends and VMID")
    clock.done("tuning curves")
    return bands, drift


def measure_model(corner, netlist, runner):
    """The model's parameters with every jitter source."""
    folder = corner.folder
    clock = Clock()
    figures = {}
    threshold, vmid, filters, window = quiet_and_threshold(netlist, corner, runner)
    figures["amp_threshold_v"] = threshold
    clock.done("threshold, operating point, filter and monitor")

    bands, drift = tune_bands(netlist, corner, runner, vmid, threshold, clock, figures)
    figures["tune_drift_ppm"] = drift * 1e6
    band, vctrl = find_lock(bands, vmid, corner.target)
    say(f"lock point: band {band} at {vctrl:.4f} V; the tuning runs settled to {drift * 1e6:.0f} ppm between the "
        f"halves of their reading windows")

    # every run at the lock point, two at a time: the checks, the step and its twin, then the pump
    # and the edges; the QVCO's noise; rq_bias's noise and its pushing gains
    divider, buffer = divider_chains(netlist, corner, band)
    pfd = pfd_chain(netlist, corner)
    chain_nets = sorted(set(divider.nets) | set(buffer.nets))
    with ThreadPoolExecutor(max_workers=6) as pool:
        step_job = pool.submit(step_twins, netlist, corner, runner, band, vctrl, chain_nets)
        qvco_job = pool.submit(oscillator_noise, netlist, corner, runner, band, vctrl,
                               lambda: step_job.result()[0]["gain"])
        checks_job = pool.submit(runner.run, "points", check_deck(netlist, corner, band, vctrl, [], halving=True))

        def bias():
            reference, gates = bias_reference(netlist, corner, runner, band, vctrl)
            return (vb_var_noise(netlist, corner, runner, band, vctrl, reference, gates),
                    pushed_noise(netlist, corner, runner, band, vctrl, reference))

        def pump_side():
            step, after = step_job.result()
            pump, hold_tau, refs = pump_and_hold(netlist, corner, runner, vctrl, vmid, step["cvctrl"], pfd.nets)
            with ThreadPoolExecutor(max_workers=2) as inner:
                states = [inner.submit(runner.run, f"pump_noise_{state}",
                                       pump_noise_deck(netlist, corner, vctrl, state == "on")) for state in ("on", "off")]
                for job in states:
                    job.result()
            waves = waveform.read_wrdata(str(folder / "pump_nets"), pfd.nets)
            items = pfd_items(waves, pfd, corner, refs)
            frequency = freeze(netlist, corner, runner, pfd, waves, items, PUMP_CELLS + PFD_CELLS, "frozen_pfd")
            return step, after, pump, hold_tau, items, edge_sources(items, pfd, frequency, corner.fref, "reference")

        def divider_side():
            step_job.result()
            waves = waveform.read_wrdata(str(folder / "step_reference_nets"), chain_nets)
            items = divider_items(waves, divider, corner)
            frequency = freeze(netlist, corner, runner, divider, waves, items, OSCILLATOR_CELLS, "frozen_div")
            sources = edge_sources(items, divider, frequency, corner.fref, "reference")
            outputs = buffer_items(waves, buffer, corner)
            frequency = freeze(netlist, corner, runner, buffer, waves, outputs, OSCILLATOR_CELLS, "frozen_buf")
            sources.update(edge_sources(outputs, buffer, frequency, corner.target, "output"))
            return items + outputs, sources

        bias_job = pool.submit(bias)
        pump_job = pool.submit(pump_side)
        divider_job = pool.submit(divider_side)
        checks_job.result()
        step, after, pump, hold_tau, pfd_list, pfd_sources = pump_job.result()
        chain_list, chain_sources = divider_job.result()
        qvco, offsets, frequency, isf_step = qvco_job.result()
        bias_noise, pushed = bias_job.result()
    clock.done("lock point: step, pump, edges, QVCO and bias noise")

    full, hot = (point_frequency(folder, name) for name in ("point_full", "point_hot"))
    freq_tc = (hot / full - 1) / TEMPERATURE_STEP_K
    say(f"at the lock point {full / 1e9:.5f} GHz, 10 K hotter {hot / 1e9:.5f} GHz")
    figures["halved_step_ppm"] = (point_frequency(folder, "point_half") / full - 1) * 1e6
    say(f"halving the time step moves the lock point's frequency by {figures['halved_step_ppm']:+.0f} ppm")
    say_step(step, pump, hold_tau)

    # noise sources
    report_items(pfd_list + chain_list)
    edges = dict(pfd_sources, **chain_sources)
    for name, entry in sorted(edges.items()):
        say(f"edge jitter of {name}: {math.sqrt(entry['white_s2']) * 1e15:.1f} fs white an edge at "
            f"{entry['rate_hz'] / 1e6:g} MHz, flicker {math.sqrt(entry['flicker_s2_hz'][0]) * 1e15:.3f} fs/rtHz at "
            f"{entry['offsets_hz'][0]:g} Hz, on the {entry['side']} side")
    pump_offsets, pump_on, flicker_on = pump_noise(folder, "on")
    _, pump_off, flicker_off = pump_noise(folder, "off")
    at = int(np.argmin(np.abs(pump_offsets - NOISE_OFFSET_HZ)))
    say(f"pump noise with both currents on: {pump_on:.3e} A^2/Hz white, flicker {flicker_on[at]:.3e} A^2/Hz at "
        f"{pump_offsets[at]:g} Hz; both off: {pump_off:.3e} white, {flicker_off[at]:.3e} flicker")
    figures.update({"pump_on_white": pump_on, "pump_on_flicker_1mhz": float(flicker_on[at]),
                    "pump_off_white": pump_off, "isf_step_s": isf_step, "qvco_frequency": frequency})
    sources = {"qvco": {group: {"offsets_hz": offsets, "dbc_hz": values} for group, values in qvco.items()},
               "pump": {"offsets_hz": [float(f) for f in pump_offsets],
                        "on": {"white_a2_hz": pump_on, "flicker_a2_hz": [float(v) for v in flicker_on]},
                        "off": {"white_a2_hz": pump_off, "flicker_a2_hz": [float(v) for v in flicker_off]}},
               "edges": edges,
               "reference": {"crystal": [[float(k), v] for k, v in REFERENCE_DBC.items()]}}

    # rq_bias's noise on the slices' mean gate, through the gain that a load on VB_VAR measured
    at = int(np.argmin(np.abs(bias_noise["offsets"] - NOISE_OFFSET_HZ)))
    figures.update({"vb_var_node_nv": math.sqrt(bias_noise["node"][at]) * 1e9,
                    "vb_var_gate_nv": math.sqrt(bias_noise["gates"][at]) * 1e9,
                    "vb_var_flicker_share": float(bias_noise["flicker"][at]), "vb_var_gain": bias_noise["gain"]})
    say(f"rq_bias's noise at {bias_noise['offsets'][at] / 1e6:g} MHz: {figures['vb_var_node_nv']:.2f} nV/rtHz on "
        f"VB_VAR, {figures['vb_var_gate_nv']:.2f} nV/rtHz on the mean of {bias_noise['count']} slice gates, "
        f"{100 * figures['vb_var_flicker_share']:.0f} % of it flicker; rq_bias gives "
        f"{100 * bias_noise['gates'][at] / bias_noise['whole'][at]:.0f} % of all the noise there")
    say(f"{bias_noise['load'] * 1e6:.0f} uA from VB_VAR moved it {bias_noise['node_shift'] * 1e3:+.1f} mV and the mean "
        f"gate against VCTRL {bias_noise['shift'] * 1e3:+.1f} mV: {bias_noise['gain'] / 1e6:+.1f} MHz/V from the mean "
        f"gate, against {-step['gain'] / 1e6:+.1f} MHz/V if the step's gain were shared equally by every gate")
    sources["vb_var"] = {"offsets_hz": [float(value) for value in bias_noise["offsets"]],
                         "density_v2_hz": [float(value) for value in bias_noise["gates"]],
                         "gain_hz_v": bias_noise["gain"]}

    # rq_bias's noise on the tail reference's filtered node and on the PTAT tap, through their
    # pushing gains
    for name, entry in pushed.items():
        at = int(np.argmin(np.abs(entry["offsets"] - NOISE_OFFSET_HZ)))
        figures.update({f"{name}_node_nv": math.sqrt(entry["density"][at]) * 1e9,
                        f"{name}_flicker_share": float(entry["flicker"][at]), f"{name}_gain": entry["gain"]})
        say(f"{PUSHED[name]['node']} at {entry['dc']:.4f} V: rq_bias's noise there {figures[f'{name}_node_nv']:.3f} "
            f"nV/rtHz at {entry['offsets'][at] / 1e6:g} MHz ({100 * figures[f'{name}_flicker_share']:.0f} % "
            f"flicker); {entry['load'] * 1e6:.2f} uA from {PUSHED[name]['net']} moved it "
            f"{entry['shift'] * 1e3:+.2f} mV: {entry['gain'] / 1e6:+.2f} MHz/V")
        sources[name] = {"offsets_hz": [float(value) for value in entry["offsets"]],
                         "density_v2_hz": [float(value) for value in entry["density"]],
                         "gain_hz_v": entry["gain"]}
    figures["cpu_s"] = runner.cpu
    say(f"ngspice CPU of the bench's own runs {runner.cpu:.0f} s")
    codes = [netlist.amplitude_code(code) for code in BANDS]
    fields = loop_fields(corner, figures, pump, step, filters, vmid, window, hold_tau, bands, freq_tc, sources, codes)
    figures.update({"lock_band_search": band, "lock_vctrl_search": vctrl, "kvco_static": step["gain"],
                    "cvctrl_immediate": step["cvctrl_immediate"], "leak": pump["leak"], "q0": pump["q0"],
                    "step_after_s": after, "parts": clock.parts})
    return fields, figures


def measure(mode, corner=None):
    """The loop's figures at the corner, as Params' fields and the runs' own figures: for the
    model every jitter source (measure_model), for the loop what its settling run needs
    (measure_loop)."""
    corner = corner or Corner(signoff=True)
    netlist = Netlist(corner)
    runner = Runner(corner.folder)
    say(f"corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, fref {corner.fref / 1e6:g} MHz, "
        f"target {corner.target / 1e9:.4f} GHz, {mode}")
    if mode == "model":
        return measure_model(corner, netlist, runner)
    if mode == "loop":
        return measure_loop(corner, netlist, runner)
    raise ValueError(f"mode {mode!r} is neither model nor loop")
