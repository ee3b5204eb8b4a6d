"""Loop parameters measured at one corner"""

# Each block is measured through signoff's header and netlist with its next stage as load:
# the oscillator with its buffers, divider, dummy and rq_lpf on VCTRL; the PFD driving the pump
# through rq_pll's reference buffer; rq_div2 and rq_div16 from the running tank. The VCTRL step
# is fitted with the start-up's own decay, since both relax through the varactor bias. Noise
# figures are estimates from .noise and impulse sensitivity, since ngspice has no periodic
# noise analysis.

import math
import os
import re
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
from measure import amplitude, detector, qvco_noise, waveform  # noqa: E402
from measure.corner import Corner  # noqa: E402

BANDS = range(8)

# oscillator runs
STEPS_PER_CYCLE = 50
TOP_SHARE = 1.15
TUNE_STOP_S = 10e-9
TUNE_SETTLE_S = 6e-9
TUNE_BANDS_A_RUN = 2
# the amplitude search's trials: 12 ns at VMID with HOLD high, the swing read over the last 2 ns
AMPLITUDE_STOP_S = 12e-9
AMPLITUDE_READ_S = 2e-9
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
VB_VAR_LOAD_A = 10e-6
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

# reference, as the architecture states it (Loop section, jitter budget)
REFERENCE_DBC = {"1e3": -130.0, "1e4": -150.0, "1e8": -155.0}

# gmin stepping may fail on the way to an operating point that source stepping then finds
FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|singular matrix"
                     r"|source stepping failed", re.IGNORECASE | re.MULTILINE)
KIT_CELL_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / \
    "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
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
        self.text = corner.netlist.read_text()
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
        missing = sorted(set(used) - set(self.ports))
        if missing:
            library = qvco_noise.subcircuits(KIT_CELL_LIBRARY.read_text())
            texts = []
            for cell in missing:
                if cell not in library:
                    raise RuntimeError(f"kit cell {cell} not found in {KIT_CELL_LIBRARY}")
                texts.append(kit_cell_text(KIT_CELL_LIBRARY.read_text(), cell))
            lines += texts
        return "\n".join(lines) + "\n"


def kit_cell_text(library, cell):
    """The lines of one standard cell's .subckt in the kit's library."""
    match = re.search(rf"^\.subckt {cell}\b.*?^\.ends", library, re.M | re.S | re.I)
    if not match:
        raise RuntimeError(f"kit cell {cell} not found")
    return match.group(0)


class Runner:
    """ngspice in batch mode, one thread a run, in the run folder; counts each run's CPU seconds,
    so that runs may go side by side from several threads, at most `limit` at once."""

    def __init__(self, folder, limit=4):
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


def parse_noise_density(log, name="onoise_spectrum"):
    """The output noise density (V^2/Hz) that a one-point .noise printed."""
    values = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if len(values) != 1:
        raise ValueError(f"{len(values)} values of {name} in the noise log, expected 1")
    value = float(values[0])
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"noise density {value} is not positive")
    return value


def read_noise_table(path):
    """{vector name: values} of a .noise run's densities that wrdata wrote with their names, the
    frequency first."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path} is missing")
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
    frequencies, levels = [], []
    for waves in (reference, loaded):
        levels.append(gate_level(waves, gates, settle, stop))
        t = waves["ip"][0]
        frequencies.append(settled_frequency(t, waves["ip"][1] - waves["in"][1], settle, stop)[0])
    shift = levels[1] - levels[0]
    if abs(shift) < VB_VAR_SHIFT_V:
        raise ValueError(f"the load moved the gates by {shift * 1e3:.2f} mV only")
    return float((frequencies[1] - frequencies[0]) / shift), float(shift)


def edge_jitter(input_density, slew, rise_time):
    """rms timing jitter (s) that a stage adds to an edge: its input-referred white noise
    (V^2/Hz) over its own noise bandwidth (a single pole of the stage's 10-90 % rise time),
    divided by the slope of the edge at its input (V/s)."""
    if not (input_density > 0 and slew > 0 and rise_time > 0):
        raise ValueError("noise density, slew and rise time must be positive")
    bandwidth = math.pi / 2 * 0.35 / rise_time
    return math.sqrt(input_density * bandwidth) / slew


def floor_dbc(jitter, fref):
    """Single-sideband phase noise floor (dBc/Hz), referred to the reference, of white timing
    jitter sampled once a reference period: L = (2 pi fref)^2 jitter^2 / fref."""
    if not (jitter > 0 and fref > 0):
        raise ValueError("jitter and reference frequency must be positive")
    return 10 * math.log10((2 * math.pi * fref) ** 2 * jitter ** 2 / fref)


def edge_slope(t, v, level, edge="rise"):
    """Median slope (V/s) of v at its crossings of level."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = waveform.crossings(t, v, level, edge)
    if len(times) < 1:
        raise ValueError("no edge to take a slope from")
    slopes = np.abs(np.interp(times, t, np.gradient(v, t)))
    return float(np.median(slopes))


def transition_time(t, v, low, high, edge="rise"):
    """Median 10-90 % transition time (s) of v's rising or falling edges between low and high."""
    span = high - low
    first, last = (0.1, 0.9) if edge == "rise" else (0.9, 0.1)
    starts = waveform.crossings(t, v, low + first * span, edge)
    ends = waveform.crossings(t, v, low + last * span, edge)
    times = []
    for start in starts:
        later = ends[ends > start]
        if len(later):
            times.append(later[0] - start)
    if not times:
        raise ValueError(f"no whole {edge} edge")
    return float(np.median(times))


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


def tune_deck(netlist, corner, vmid, indices=(0, 2, 4), codes=BANDS, count=5):
    """The bands of codes at the given points of the count over the control window (by default its
    ends and VMID of five), runs tune_CODE_INDEX; the loop's lock band gets the others in the
    check deck."""
    points = [window_points(corner, vmid, count)[index] for index in indices]
    step = time_step(corner)
    lines = ["model bench: tuning curves", netlist.preamble(OSCILLATOR_CELLS), oscillator_text(netlist, corner),
             f"VCTL CTL 0 {vmid:.4f}", start_text(corner), ".control", "set wr_singlescale", "option klu"]
    for code in codes:
        for bit in range(3):
            lines.append(f"alter vb{bit} dc = {corner.vdd if (code >> bit) & 1 else 0:g}")
        for bit, level in enumerate(amplitude.code_levels(netlist.amplitude_code(code), corner.vdd)):
            lines.append(f"alter va{bit} dc = {level:g}")
        for index, point in zip(indices, points):
            lines += [f"alter vctl dc = {point:.5f}", f"echo \"characterise: band {code} at {point:.3f} V\"",
                      f"tran {step:.4e} {TUNE_STOP_S:.4e} 0 {step:.4e}",
                      f"wrdata tune_{code}_{index} v(ip) v(in) v(vctrl)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", points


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


def amplitude_codes(netlist, corner, runner, vmid, bands, threshold):
    """The code that rq_ctrl's search reaches in each of bands against threshold (rq_amp's, in V
    of swing); each step's trials run in parts of TUNE_BANDS_A_RUN bands side by side. Returns
    (codes, trials)."""
    bands = tuple(bands)
    parts = [bands[start:start + TUNE_BANDS_A_RUN] for start in range(0, len(bands), TUNE_BANDS_A_RUN)]
    steps = []

    def trial_all(candidates):
        steps.append(len(steps) + 1)
        tag = "_band" + "".join(str(band) for band in bands) if len(bands) < len(BANDS) else ""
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


def step_deck(netlist, corner, band, vctrl, after, chain=True, stepped=True):
    """A 50 mV step on VCTRL at STEP_AT_S with `after` seconds after it: the gain's immediate and
    slow parts, the VCTRL capacitance, and with chain the divider's delay. Unstepped, the same
    run with VCTRL held, whose start-up the stepped run's figures are taken against; its
    record is step_reference."""
    step = time_step(corner)
    names = STEP_PROBES if chain else STEP_PROBES[:4]
    probes = " ".join("i(vmc)" if name == "imc" else f"v({name})" for name in names)
    lines = [f"model bench: VCTRL step in band {band}", netlist.preamble(OSCILLATOR_CELLS),
             oscillator_text(netlist, corner, band, ammeter=True, chain=chain),
             f"VCTL CTL 0 pulse({vctrl:.5f} {vctrl + STEP_V:.5f} {STEP_AT_S:.4e} 100p 100p 1 2)" if stepped
             else f"VCTL CTL 0 {vctrl:.5f}",
             start_text(corner), ".control", "set wr_singlescale", "option klu",
             f"tran {step:.4e} {STEP_AT_S + after:.4e} 0 {step:.4e}",
             f"wrdata {'step' if stepped else 'step_reference'} {probes}", ".endc", ".end"]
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


def pump_deck(netlist, corner, vctrl, cvctrl):
    """REF and DIV aligned for WARMUP_CYCLES, then the cycles of PUMP_PATTERN: DIV after REF by
    PUMP_OFFSET_S times the entry. VCTRL and the C1 node start at the lock point's VCTRL."""
    first = 6e-9
    refs = [first + k * corner.tref for k in range(WARMUP_CYCLES + len(PUMP_PATTERN) + 1)]
    pattern = [0] * WARMUP_CYCLES + list(PUMP_PATTERN) + [0]
    divs = [edge + entry * PUMP_OFFSET_S for edge, entry in zip(refs, pattern)]
    stop = refs[-1] + corner.tref
    lines = ["model bench: PFD and pump", netlist.preamble(PUMP_CELLS), pump_text(netlist, corner, DEFAULT_CONTROLS),
             oscillator_load(cvctrl),
             "* reference and divided clock through 50 Ohm, 50 ps edges",
             f"VREFS REFS 0 pwl({clock_points(corner, refs)})", "RREFS REFS REF 50",
             f"VDIVS DIVSS 0 pwl({clock_points(corner, divs)})", "RDIVS DIVSS DIVS 50",
             f".ic v(VCTRL)={vctrl:.5f} v(VC1)={vctrl:.5f}",
             "* a 1 ns offset's 130 fC against the integration error",
             ".options reltol=1e-4",
             ".control", "set wr_singlescale",
             f"tran 1p {stop:.6e} 0 50p",
             "wrdata pump i(vprobe) v(refi) v(divck) v(up) v(dn) v(ref) v(refb) v(vctrl)",
             ".endc", ".end"]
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


def noise_deck(netlist, corner, vctrl):
    """Pump current noise with UP and DN both on (as in the reset pulse), OUT held at the lock
    point's VCTRL; and the input-referred noise of each gate that shapes the reference's and the
    PFD's edges, each held at its switching point by 1 GOhm from output to input."""
    controls = DEFAULT_CONTROLS
    lines = ["model bench: pump and edge noise", netlist.preamble(PUMP_CELLS),
             "* supply and bias", f"VDD VDD 0 {corner.vdd:g}", "VSS VSS 0 0", "VHIGH HIGH 0 {:g}".format(corner.vdd),
             f"XREN HIGH EN VSS {CONTROL_RESISTOR}", bias_lines(netlist)]
    for name, on in controls.items():
        lines.append(f"XR{name} {'HIGH' if on else 'VSS'} {name} VSS {CONTROL_RESISTOR}")
    pump = {"VDD": "VDD", "VSS": "VSS", "UP": "UP", "UPB": "UPB", "DN": "DN", "DNB": "DNB", "OUT": "OUT",
            "VC1": "VC1", "NB_CP": "NB_CP", "VMID": "VMID", "HOLD": "HOLD", "EN": "CPEN", "TRIM0": "TRIM0",
            "TRIM1": "TRIM1"}
    lines += ["* switches driven on by kit inverters",
              "XDU VSS VSS VSS VDD VDD UP sky130_fd_sc_hd__inv_2", "XDUB HIGH VSS VSS VDD VDD UPB sky130_fd_sc_hd__inv_4",
              "XDD VSS VSS VSS VDD VDD DN sky130_fd_sc_hd__inv_4", "XDDB HIGH VSS VSS VDD VDD DNB sky130_fd_sc_hd__inv_2",
              netlist.instance("XCP", "rq_cp", pump),
              "* OUT held at the lock point's VCTRL; the held current sensed into 1 Ohm",
              "VSENSE OUT HELD 0", f"VHELD HELD 0 {vctrl:.5f}",
              netlist.instance("XLPF", "rq_lpf", {"VCTRL": "HELD", "VC1": "VC1", "VSS": "VSS"}),
              "* the sense resistor and the input's are noiseless: 1 Ohm's own 4kT/R would read as the pump's",
              "FSENSE 0 NPUMP VSENSE 1", "RSENSE NPUMP 0 1 noisy=0",
              "* edge gates from sources at their switching points, each loaded by the gate after it;",
              "* a self-biased copy of each (1 GOhm from output to input) gives the switching point",
              f"VG1 G1 0 dc {corner.vdd / 2:g} ac 1",
              "XG1 G1 VSS VSS VDD VDD G1O sky130_fd_sc_hd__inv_2",
              "XG1L G1O VSS VSS VDD VDD G1L sky130_fd_sc_hd__inv_4",
              "XT1 T1 VSS VSS VDD VDD T1O sky130_fd_sc_hd__inv_2", "RT1 T1O T1 1G",
              "XT1L T1O VSS VSS VDD VDD T1L sky130_fd_sc_hd__inv_4",
              f"VG2 G2 0 dc {corner.vdd / 2:g} ac 1",
              "XG2 G2 VSS VSS VDD VDD G2O sky130_fd_sc_hd__inv_4",
              "XG2L G2O HIGH HIGH VSS VSS VDD VDD G2L sky130_fd_sc_hd__dfrtp_1",
              "XT2 T2 VSS VSS VDD VDD T2O sky130_fd_sc_hd__inv_4", "RT2 T2O T2 1G",
              "XT2L T2O HIGH HIGH VSS VSS VDD VDD T2L sky130_fd_sc_hd__dfrtp_1",
              "VIN NIN 0 0 ac 1", "RIN NIN 0 1 noisy=0",
              ".control", "set sqrnoise", "option klu=0",
              f"noise v(NPUMP) VIN lin 1 {NOISE_OFFSET_HZ:g} {NOISE_OFFSET_HZ:g} 1",
              "print onoise_spectrum", "destroy all", "op"]
    for gate, copy in (("g1", "t1"), ("g2", "t2")):
        lines += [f"let trip_{gate} = v({copy})", f"set trip_{gate} = $&trip_{gate}",
                  f"echo \"trip_{gate} = $trip_{gate}\""]
    lines.append("destroy all")
    for gate in ("g1", "g2"):
        lines += [f"alter v{gate} dc = $trip_{gate}",
                  f"echo \"@gate {gate}\"", f"noise v({gate}o) v{gate} lin 1 1e8 1e8 1", "print inoise_spectrum",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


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
    from VB_VAR or none: the twin runs of the gates' gain, records vb_var_gain and
    vb_var_gain_reference."""
    step = time_step(corner)
    name = "vb_var_gain" if load else "vb_var_gain_reference"
    probes = " ".join(f"v({net})" for net in ["ip", "in", "vctrl", "vb_var"] + list(gates))
    lines = [f"model bench: VB_VAR's gain in band {band}", netlist.preamble(OSCILLATOR_CELLS),
             oscillator_text(netlist, corner, band), f"VCTL CTL 0 {vctrl:.5f}", start_text(corner),
             f"IVB VB_VAR VSS DC {load:g}",
             ".control", "set wr_singlescale", "option klu",
             f"tran {step:.4e} {TUNE_STOP_S:.4e} 0 {step:.4e}", f"wrdata {name} {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def push_gain_deck(netlist, corner, band, vctrl, name, load):
    """The oscillator at the lock point from its start with load (A) drawn from PUSHED[name]'s
    net, or none: the twin runs of its pushing gain, records push_NAME and push_NAME_reference."""
    entry = PUSHED[name]
    step = time_step(corner)
    record = f"push_{name}" if load else f"push_{name}_reference"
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
    frequencies, levels = [], []
    for waves in (reference, loaded):
        levels.append(node_level(waves, node, settle, stop))
        t = waves["ip"][0]
        frequencies.append(settled_frequency(t, waves["ip"][1] - waves["in"][1], settle, stop)[0])
    shift = levels[1] - levels[0]
    if abs(shift) < least:
        raise ValueError(f"the load moved {node} by {shift * 1e3:.2f} mV only")
    return float((frequencies[1] - frequencies[0]) / shift), float(shift)


def pushed_noise(netlist, corner, runner, band, vctrl):
    """{name: rq_bias's noise density (V^2/Hz) on each PUSHED node and its flicker share at the
    offsets of one .noise run, and the node's pushing gain from twin runs with its net loaded and
    not}."""
    folder = corner.folder
    names = list(PUSHED)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {(name, load): pool.submit(runner.run, f"push_{name}{'' if load else '_reference'}",
                                          push_gain_deck(netlist, corner, band, vctrl, name, load))
                for name in names for load in (PUSHED[name]["load"], 0.0)}
        log = runner.run("push_noise", push_noise_deck(netlist, corner, band, vctrl))
        for job in jobs.values():
            job.result()
    result = {}
    for name in names:
        entry = PUSHED[name]
        low, high, wanted = entry["shifts"]
        probes = ["ip", "in", entry["node"]]
        reference = waveform.read_wrdata(str(folder / f"push_{name}_reference"), probes)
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

    # the reference buffer's edges for its noise
    # (REFI rises on REFB's fall, which follows REF's rise)
    slopes = {"g1": edge_slope(*waves["ref"], level, "rise"), "g2": edge_slope(*waves["refb"], level, "fall")}
    rises = {"g1": transition_time(*waves["refb"], 0.0, corner.vdd, "fall"),
             "g2": transition_time(*waves["refi"], 0.0, corner.vdd, "rise")}
    return {"icp_up": icp_up, "icp_down": icp_down, "q0": q0, "leak": leak, "reset_pulse": pulse,
            "slopes": slopes, "rises": rises}


def read_hold(folder, vmid):
    waves = waveform.read_wrdata(str(folder / "hold"), ["vctrl", "vc1", "vmid"])
    t, vc1 = waves["vc1"]
    final = float(np.mean(waves["vmid"][1][t >= t[-1] - 0.2e-6]))
    taus = [settling_time_constant(t, waves[node][1], final) for node in ("vctrl", "vc1")]
    return max(taus)


def read_noise(log):
    pump = parse_noise_density(log.split("@gate")[0])
    gates = {}
    for block in log.split("@gate ")[1:]:
        name = block.split()[0]
        gates[name] = parse_noise_density(block, "inoise_spectrum")
    if sorted(gates) != ["g1", "g2"]:
        raise RuntimeError(f"noise of gates {sorted(gates)} read, g1 and g2 expected")
    return pump, gates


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


def vb_var_noise(netlist, corner, runner, band, vctrl):
    """rq_bias's noise density (V^2/Hz) on VB_VAR and on the slices' mean gate, and its flicker
    share there, at the offsets of one .noise run; and the gain from that mean gate to frequency,
    from twin runs with VB_VAR loaded and not."""
    gates = varactor_gates(netlist)
    load = VB_VAR_LOAD_A
    with ThreadPoolExecutor(max_workers=2) as pool:
        twins = [pool.submit(runner.run, f"vb_var_gain{'' if current else '_reference'}",
                             vb_var_gain_deck(netlist, corner, band, vctrl, gates, current)) for current in (load, 0.0)]
        log = runner.run("vb_var_noise", vb_var_noise_deck(netlist, corner, band, vctrl, gates))
        for twin in twins:
            twin.result()
    probes = ["ip", "in", "vctrl", "vb_var"] + gates
    loaded, reference = (waveform.read_wrdata(str(corner.folder / name), probes)
                         for name in ("vb_var_gain", "vb_var_gain_reference"))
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
    """The QVCO's phase noise by source at 1 MHz, from the impulse sensitivity and .noise."""
    text = oscillator_text(netlist, corner, band) + f"VCTL CTL 0 {vctrl:.5f}\n"
    oscillator = qvco_noise.Oscillator(corner.folder, netlist.preamble(OSCILLATOR_CELLS) + ".options klu\n", text,
                                       lambda suffix: start_text(corner, suffix), runner, time_step(corner) / 1000,
                                       say, qvco_noise.SHARED | {"CTL"})
    phase_noise, isf, offsets, frequency = qvco_noise.estimate(oscillator, corner.netlist.read_text(), gain)
    at = list(offsets).index(NOISE_OFFSET_HZ)
    sources = {}
    for group, values in phase_noise.items():
        if values[at] > 0:
            sources[group] = 10 * math.log10(values[at])
    return sources, frequency


def step_and_pump(netlist, corner, runner, band, vctrl, vmid):
    """The VCTRL step at the lock point (longer, without the chain, until the varactor pole's tail
    lies inside it), then the pump and HOLD runs, which load VCTRL with the capacitance it gave."""
    after = STEP_AFTER_S
    folder = corner.folder

    def twins(after, chain):
        """The stepped run and its unstepped twin, side by side."""
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(runner.run, name, step_deck(netlist, corner, band, vctrl, after, chain, stepped))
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

    # pump, PFD and HOLD side by side
    deck, refs, offsets = pump_deck(netlist, corner, vctrl, step["cvctrl"])
    with ThreadPoolExecutor(max_workers=2) as pool:
        pump_job = pool.submit(runner.run, "pump", deck)
        hold_job = pool.submit(runner.run, "hold", hold_deck(netlist, corner, vmid, step["cvctrl"]))
        pump_job.result()
        hold_job.result()
    return step, read_pump(folder, corner, refs, offsets), read_hold(folder, vmid), after


def measure(mode, corner=None):
    """The loop's figures at the corner, as Params' fields and the runs' own figures. The model
    takes every band at nine points; the loop takes every band at VMID and the band the search
    picks at five, and no halved-step check."""
    corner = corner or Corner(signoff=True)
    netlist = Netlist(corner)
    runner = Runner(corner.folder)
    folder = corner.folder
    say(f"corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, fref {corner.fref / 1e6:g} MHz, "
        f"target {corner.target / 1e9:.4f} GHz, {mode}")
    figures = {}

    # rq_amp's threshold beside the operating point, filter and monitor
    began = time.monotonic()
    with ThreadPoolExecutor(max_workers=1) as pool:
        threshold_job = pool.submit(detector.threshold_v, corner.folder, netlist.preamble(), corner.vdd, corner.fref)
        log = runner.run("quiet", quiet_deck(netlist, corner))
        threshold = threshold_job.result()
    vmid, (r, c1, c2), (window_low, window_high, hysteresis) = read_quiet(folder, log, corner)
    say(f"VMID {vmid:.4f} V; filter R {r / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF; "
        f"monitor window {window_low:.4f} to {window_high:.4f} V, hysteresis {hysteresis * 1e3:.1f} mV")

    # the amplitude code: for the model, of every band as the calibration reaches it there; for
    # the loop, as the sequence runs it, in band 000 for the band search and then in the band
    # that the search picks
    every = mode == "model"
    figures["amp_threshold_v"] = threshold
    codes, trials = amplitude_codes(netlist, corner, runner, vmid, BANDS if every else (0,), threshold)
    report_codes(codes, trials)
    if every:
        figures.update({f"amp_code_b{band}": codes[band] for band in BANDS})
    else:
        figures["amp_code_start"] = codes[0]
        codes = {band: codes[0] for band in BANDS}
    netlist.amplitude_codes = codes
    say(f"rq_amp's threshold {threshold:.4f} V a side; amplitude search: "
        f"{(time.monotonic() - began) / 60:.1f} minutes")

    # tuning curves: nine points a band, or (for the loop) VMID alone and the lock band's five; the
    # bands in four runs side by side
    count = MODEL_POINTS if every else LOOP_POINTS
    tried = tuple(range(count)) if every else (count // 2,)
    parts = [tuple(BANDS)[start:start + TUNE_BANDS_A_RUN] for start in range(0, len(BANDS), TUNE_BANDS_A_RUN)]
    began = time.monotonic()
    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        runs = [pool.submit(runner.run, f"tune_part{part}", tune_deck(netlist, corner, vmid, tried, codes, count)[0])
                for part, codes in enumerate(parts, 1)]
        for run in runs:
            run.result()
    say(f"tuning runs, {len(tried)} point(s) a band in {len(parts)} parts: "
        f"{(time.monotonic() - began) / 60:.1f} minutes")
    indices = {code: list(tried) for code in BANDS}
    if every:
        bands, drift = read_bands(folder, indices)
        band, vctrl = find_lock(bands, vmid, corner.target)
    else:
        centres = {code: point_frequency(folder, f"tune_{code}_{count // 2}", TUNE_SETTLE_S, TUNE_STOP_S)
                   for code in BANDS}
        band = search_band(centres, corner.target)
        vctrl = vmid
    say(f"lock point from {len(tried)} point(s) a band: band {band} at {vctrl:.4f} V")
    if not every:
        # the code again in the chosen band, as the sequence's AMP state searches it
        found, trials = amplitude_codes(netlist, corner, runner, vmid, (band,), threshold)
        report_codes(found, trials)
        netlist.amplitude_codes[band] = found[band]
        figures["amp_code_lock"] = found[band]

    # the lock point's checks, and beside them the loop's lock band at its other points (for the
    # loop all five, VMID again at the lock band's own code)
    grid = window_points(corner, vmid, count)
    extra = [(index, grid[index]) for index in range(count) if every is False or index not in tried]
    decks = [("points", check_deck(netlist, corner, band, vctrl, [], halving=every))]
    if extra:
        decks.insert(0, ("checks", check_deck(netlist, corner, band, vctrl, extra, points=False)))
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = [pool.submit(runner.run, name, deck) for name, deck in decks]
        for run in runs:
            run.result()
    if not every:
        indices = {band: list(range(count))}
        bands, drift = read_bands(folder, indices)
    figures["tune_drift_ppm"] = drift * 1e6
    band, vctrl = find_lock(bands, vmid, corner.target) if every else (band, lock_vctrl(bands[band], corner.target))
    if vctrl is None:
        raise RuntimeError(f"band {band}, which the search picks, does not reach {corner.target / 1e9:.4f} GHz")
    say(f"lock point: band {band} at {vctrl:.4f} V; the tuning runs settled to {drift * 1e6:.0f} ppm "
        f"between the halves of their reading windows")

    def bias_noise_after_step():
        step_job.result()
        return vb_var_noise(netlist, corner, runner, band, vctrl), pushed_noise(netlist, corner, runner, band, vctrl)

    # the step and then the pump on one side; for the model, the noise runs beside them, since
    # they need the step's gain only at their end
    with ThreadPoolExecutor(max_workers=4) as pool:
        step_job = pool.submit(step_and_pump, netlist, corner, runner, band, vctrl, vmid)
        if every:
            edge_job = pool.submit(runner.run, "edge_noise", noise_deck(netlist, corner, vctrl))
            oscillator_job = pool.submit(oscillator_noise, netlist, corner, runner, band, vctrl,
                                         lambda: step_job.result()[0]["gain"])
            # rq_bias's runs wait for the step and pump runs, so that they take no core from the free run
            vb_var_job = pool.submit(bias_noise_after_step)
        step, pump, hold_tau, after = step_job.result()
        if every:
            edge_log = edge_job.result()
            qvco, frequency = oscillator_job.result()
            bias, pushed = vb_var_job.result()
    full, hot = (point_frequency(folder, name) for name in ("point_full", "point_hot"))
    freq_tc = (hot / full - 1) / TEMPERATURE_STEP_K
    say(f"at the lock point {full / 1e9:.5f} GHz, 10 K hotter {hot / 1e9:.5f} GHz")
    if every:
        figures["halved_step_ppm"] = (point_frequency(folder, "point_half") / full - 1) * 1e6
        say(f"halving the time step moves the lock point's frequency by {figures['halved_step_ppm']:+.0f} ppm")
    say(f"step: static {step['gain'] / 1e6:.1f} MHz/V, immediate share {step['share']:.3f}, "
        f"pole {step['pole'] / 1e6:.2f} MHz; VCTRL load {step['cvctrl'] * 1e12:.3f} pF "
        f"({step['cvctrl_immediate'] * 1e12:.3f} pF 3 ns after the step); divider delay "
        f"{step['div_delay'] * 1e12:.0f} ps over {step['div_edges']} edges")
    say(f"pump up {pump['icp_up'] * 1e6:.2f} uA, down {pump['icp_down'] * 1e6:.2f} uA, leakage "
        f"{pump['leak'] * 1e9:+.2f} nA, reset pulse {pump['reset_pulse'] * 1e12:.0f} ps, HOLD time constant "
        f"{hold_tau * 1e9:.0f} ns")

    # noise, for the model only: the loop's agreement run needs none
    sources = {}
    if every:
        pump_density, gates = read_noise(edge_log)
        jitters = {gate: edge_jitter(gates[gate], pump["slopes"][gate], pump["rises"][gate]) for gate in gates}
        buffer_jitter = math.sqrt(sum(value ** 2 for value in jitters.values()))
        buffer_dbc = floor_dbc(buffer_jitter, corner.fref)
        # the PFD's output chains: four gates to UP, three to DN, each taken as the reference buffer's gate
        # of its size; the flip-flops and rq_div16's dynamic stages hold no switching point to bias
        # them at, so they are left out and this floor reads low
        chain_jitter = math.sqrt(2 * jitters["g1"] ** 2 + jitters["g2"] ** 2 + jitters["g1"] ** 2
                                 + 2 * jitters["g1"] ** 2 + jitters["g2"] ** 2)
        divider_pfd_dbc = floor_dbc(chain_jitter, corner.fref)
        say(f"pump noise {pump_density:.3e} A^2/Hz with both currents on; edge jitter {jitters['g1'] * 1e15:.1f} fs "
            f"(inv_2) and {jitters['g2'] * 1e15:.1f} fs (inv_4): buffer floor {buffer_dbc:.1f} dBc/Hz, PFD "
            f"floor {divider_pfd_dbc:.1f} dBc/Hz")
        sources.update(qvco)

        # rq_bias's noise on the slices' mean gate, through the gain that a load on VB_VAR measured
        at = int(np.argmin(np.abs(bias["offsets"] - NOISE_OFFSET_HZ)))
        figures.update({"vb_var_node_nv": math.sqrt(bias["node"][at]) * 1e9,
                        "vb_var_gate_nv": math.sqrt(bias["gates"][at]) * 1e9,
                        "vb_var_flicker_share": float(bias["flicker"][at]), "vb_var_gain": bias["gain"]})
        say(f"rq_bias's noise at {bias['offsets'][at] / 1e6:g} MHz: {figures['vb_var_node_nv']:.2f} nV/rtHz on "
            f"VB_VAR, {figures['vb_var_gate_nv']:.2f} nV/rtHz on the mean of {bias['count']} slice gates, "
            f"{100 * figures['vb_var_flicker_share']:.0f} % of it flicker; rq_bias gives "
            f"{100 * bias['gates'][at] / bias['whole'][at]:.0f} % of all the noise there")
        say(f"{bias['load'] * 1e6:.0f} uA from VB_VAR moved it {bias['node_shift'] * 1e3:+.1f} mV and the mean gate "
            f"against VCTRL {bias['shift'] * 1e3:+.1f} mV: {bias['gain'] / 1e6:+.1f} MHz/V from the mean gate, "
            f"against {-step['gain'] / 1e6:+.1f} MHz/V if the step's gain were shared equally by every gate")
        sources["vb_var"] = {"offsets_hz": [float(value) for value in bias["offsets"]],
                             "density_v2_hz": [float(value) for value in bias["gates"]],
                             "gain_hz_v": bias["gain"]}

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
        sources.update({"pump_a2_hz": pump_density, "divider_pfd_dbc": divider_pfd_dbc,
                        "reference": {"crystal": [[float(k), v] for k, v in REFERENCE_DBC.items()],
                                      "buffer_dbc": buffer_dbc}})
    figures["cpu_s"] = runner.cpu
    say(f"ngspice CPU {runner.cpu:.0f} s")
    fields = {
        "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "fref": corner.fref, "ratio": corner.ratio,
        "icp_up": pump["icp_up"], "icp_down": pump["icp_down"], "leak": pump["leak"],
        "reset_pulse": pump["reset_pulse"], "div_delay": step["div_delay"],
        "r": r, "c1": c1, "c2": c2, "cvctrl": step["cvctrl"],
        "vmid": vmid, "window_low": window_low, "window_high": window_high, "hysteresis": hysteresis,
        "hold_tau": hold_tau, "bands": {str(code): [list(v), list(f)] for code, (v, f) in bands.items()},
        "kvco_dynamic_ratio": step["share"], "varactor_pole": "inf" if math.isinf(step["pole"]) else step["pole"],
        "freq_tc": freq_tc, "noise": sources, "amp_codes": [netlist.amplitude_code(code) for code in BANDS],
    }
    figures.update({"lock_band_search": band, "lock_vctrl_search": vctrl, "kvco_static": step["gain"],
                    "cvctrl_immediate": step["cvctrl_immediate"], "leak": pump["leak"], "q0": pump["q0"],
                    "step_after_s": after})
    return fields, figures
