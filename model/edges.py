"""Edge-by-edge loop"""

import bisect
import math
import numbers

import numpy as np

from model import loop as linear
from model.params import DEFAULT_TRIM, TRIM_SCALE

# the plan's QVCO start-up allowance (architecture, Loop section, lock-time budget)
OSCILLATOR_START = 0.2e-6

# Gauss-Legendre, three points on [0, 1]
GAUSS_NODES = (0.5 - 0.5 * math.sqrt(0.6), 0.5, 0.5 + 0.5 * math.sqrt(0.6))
GAUSS_WEIGHTS = (5 / 18, 8 / 18, 5 / 18)

# sub-steps of the phase integral: one per this much VCTRL movement
SUBSTEP_VOLTS = 0.005
MAX_SUBSTEPS = 2000

# a transient smaller than this is over: its whole phase is below 1e-17 s
SETTLED_VOLTS = 1e-9


class Trajectory:
    """A node voltage between events: alpha + beta t + sum of gamma exp(-lambda t)."""

    __slots__ = ("alpha", "beta", "terms")

    def __init__(self, alpha, beta=0.0, terms=()):
        self.alpha = alpha
        self.beta = beta
        self.terms = tuple((g, l) for g, l in terms if abs(g) > SETTLED_VOLTS)

    def __call__(self, t):
        value = self.alpha + self.beta * t
        for gamma, rate in self.terms:
            value += gamma * math.exp(-rate * t)
        return value

    def lowpass(self, start, rate, t):
        """x(t) of x' = rate (v - x), x(0) = start: the varactor's bias pole following v."""
        decay = math.exp(-rate * t)
        value = start * decay + self.alpha * (1 - decay) + self.beta * (t - (1 - decay) / rate)
        for gamma, other in self.terms:
            if abs(rate - other) < 1e-9 * rate:
                value += gamma * rate * t * decay
            else:
                value += gamma * rate / (rate - other) * (math.exp(-other * t) - decay)
        return value

    def fastest(self):
        """Largest decay rate of its terms (0 if none)."""
        return max((rate for _, rate in self.terms), default=0.0)


class Loop:
    """The PLL from edge to edge: tri-state PFD, pump, filter, oscillator and divider.

    State: oscillator cycles toward the next divided edge, VCTRL, the C1 node and the
    varactors' lagging bias (when the varactor pole is finite). The filter is integrated
    exactly between events; the oscillator's phase is the integral of its band curve at the
    varactors' effective control voltage, a VCTRL + (1 - a) Vpole.

    It starts at rest and running, every control on: band and VCTRL as given (VCTRL None: where
    the band runs at ratio x fref plus freq_offset (Hz at the oscillator), or VMID if the band
    cannot), the first reference edge half a period in and the first divided edge phase_error
    (s, positive: later) after it. VCTRL beyond the measured points follows the end slopes; the
    pump's compliance is the supply, VCTRL and C1 stay within 0 .. VDD. The monitor is
    evaluated at events.
    """

    def __init__(self, params, *, band=3, vctrl=None, phase_error=0.0, freq_offset=0.0):
        self.params = params
        self.curves = linear.curves(params)
        if band not in self.curves:
            raise ValueError(f"band {band!r}: not in the parameters")
        self.band = band
        period = 1.0 / params.fref
        if not abs(phase_error) < 0.5 * period:
            raise ValueError(f"phase_error {phase_error!r} s: must lie within half a reference period")
        if vctrl is not None and freq_offset != 0.0:
            raise ValueError("give vctrl or freq_offset, not both")

        # controls, all on: a running loop
        self.hold = False
        self.cp_on = True
        self.vco_on = True
        self.bias_on = True
        self.trim = DEFAULT_TRIM
        self.temperature = params.temp
        self.forced = None
        # the pump's polarity follows the varactors' orientation (+1: UP charges VCTRL up)
        self.pump_polarity = 1 if params.rising else -1

        # filter at rest at the start voltage
        target = params.ratio * params.fref
        if vctrl is None:
            vctrl = self.curves[band].inverse(target + freq_offset, 0.0, params.vdd)
            if vctrl is None:
                vctrl = params.vmid
        self.v = float(vctrl)
        self.v1 = self.v
        self.vpole = self.v
        self.t = 0.0

        # reference from half a period on
        self.fref = params.fref
        self.reference_present = True
        self._reference_origin = 0.5 * period
        self._reference_index = 0

        # oscillator and divider: the first divided edge phase_error after the first reference edge
        self.running = True
        self._start_at = None
        self.pending = []
        self._suppress = 0
        frequency = self.frequency
        first = self._reference_origin + phase_error
        crossing = first - params.div_delay
        if crossing >= 0:
            self.cycles = (params.ratio - frequency * crossing) % params.ratio
        else:
            self.pending.append(first)
            self.cycles = (frequency * -crossing) % params.ratio

        # PFD and monitor
        self.up = False
        self.down = False
        self._reset_at = None
        self.vlo = False
        self.vhi = False
        self._monitor()

    # readable state
    @property
    def vctrl(self):
        return self.v

    @property
    def frequency(self):
        """Oscillator frequency (Hz) now."""
        return self._frequency(self._effective(self.v, self.vpole))

    def _effective(self, v, vpole):
        if math.isinf(self.params.varactor_pole):
            return v
        a = self.params.kvco_dynamic_ratio
        return a * v + (1 - a) * vpole

    def _frequency(self, veff):
        veff = min(max(veff, 0.0), self.params.vdd)
        scale = 1 + self.params.freq_tc * (self.temperature - self.params.temp)
        return max(self.curves[self.band](veff) * scale, 1.0)

    # controls and disturbances
    def set_controls(self, *, band=None, hold=None, cp_on=None, vco_on=None, bias_on=None, trim=None):
        """Change the logic's outputs; each holds until changed."""
        if band is not None:
            if band not in self.curves:
                raise ValueError(f"band {band!r}: not in the parameters")
            self.band = band
        if hold is not None:
            self.hold = bool(hold)
        if cp_on is not None:
            self.cp_on = bool(cp_on)
        if trim is not None:
            if trim not in TRIM_SCALE:
                raise ValueError(f"trim {trim!r}: not a pump code 0 to 3")
            self.trim = trim
        if bias_on is not None:
            self.bias_on = bool(bias_on)
        if vco_on is not None:
            self.vco_on = bool(vco_on)
        self._oscillator_enable()
        self._monitor()

    def set_reference(self, freq_hz=None, present=True):
        """A new reference frequency from now on (phase kept), or its loss (no more edges)."""
        if freq_hz is not None:
            if isinstance(freq_hz, bool) or not isinstance(freq_hz, numbers.Real) or not 0 < freq_hz < math.inf:
                raise ValueError(f"reference frequency {freq_hz!r}: not a positive number")
            if self.reference_present:
                left = (self._next_reference() - self.t) * self.fref
                self._reference_origin, self._reference_index = self.t + left / freq_hz, 0
            self.fref = float(freq_hz)
        if not present:
            self.reference_present = False
        elif not self.reference_present:
            self.reference_present = True
            self._reference_origin, self._reference_index = self.t + 1.0 / self.fref, 0

    def step_reference_phase(self, seconds):
        """Move every later reference edge by seconds (positive: later)."""
        self._reference_origin += seconds
        while self._next_reference() <= self.t:
            self._reference_index += 1

    def inject_slip(self, cycles=1):
        """The oscillator gains (or, negative, loses) whole divided cycles."""
        if cycles > 0:
            spacing = 0.25 / self.fref
            for k in range(cycles):
                bisect.insort(self.pending, self.t + self.params.div_delay + k * spacing)
        else:
            self._suppress += -cycles

    def set_temperature(self, celsius):
        """Oscillator temperature; the curves move by freq_tc from the parameters' temperature."""
        self.temperature = float(celsius)

    def force_vctrl(self, volts):
        """Hold VCTRL at volts (None releases it); the C1 node follows through R."""
        self.forced = None if volts is None else float(volts)

    # time
    def _next_reference(self):
        return self._reference_origin + self._reference_index / self.fref

    def _oscillator_enable(self):
        on = self.vco_on and self.bias_on
        if not on:
            self.running = False
            self._start_at = None
        elif not self.running and self._start_at is None:
            self._start_at = self.t + OSCILLATOR_START

    def _pump_current(self):
        """Net current into VCTRL: up and down at the trim's scale, with the leakage."""
        p = self.params
        current = p.leak
        if self.cp_on and self.bias_on and not self.hold:
            scale = TRIM_SCALE[self.trim]
            current += self.pump_polarity * scale * (p.icp_up * self.up - p.icp_down * self.down)
        return current

    def _trajectories(self):
        """VCTRL and C1 node until the next event, from the state now."""
        p = self.params
        current = self._pump_current()
        c1, c2, r = p.c1, p.c_vctrl_node, p.r
        v, v1 = self.v, self.v1
        hold = self.hold and self.bias_on
        h = 1.0 / p.hold_tau if hold else 0.0

        # VCTRL forced; C1 through R, and to VMID when held
        if self.forced is not None:
            rate = 1 / (r * c1) + h
            settle = (self.forced / (r * c1) + h * p.vmid) / rate
            return Trajectory(self.forced), Trajectory(settle, 0.0, ((v1 - settle, rate),))

        # no capacitance on VCTRL: it sits I R above C1
        if c2 == 0.0:
            if hold:
                return (Trajectory(p.vmid + current * r, 0.0, ((v1 - p.vmid, h),)),
                        Trajectory(p.vmid, 0.0, ((v1 - p.vmid, h),)))
            return Trajectory(v1 + current * r, current / c1), Trajectory(v1, current / c1)

        # charge and difference: Q = C2 V + C1 V1 ramps, D = V - V1 relaxes with R C1 C2 / (C1 + C2)
        if not hold:
            total = c1 + c2
            rate = total / (r * c1 * c2)
            charge = c2 * v + c1 * v1
            final = current * r * c1 / total
            delta = (v - v1) - final
            vt = Trajectory((charge + c1 * final) / total, current / total, ((c1 * delta / total, rate),))
            v1t = Trajectory((charge - c2 * final) / total, current / total, ((-c2 * delta / total, rate),))
            return vt, v1t

        # both nodes tied to VMID: two real modes of x' = A x + b
        g2, g1 = 1 / (r * c2), 1 / (r * c1)
        a = ((-g2 - h, g2), (g1, -g1 - h))
        b = (current / c2 + h * p.vmid, h * p.vmid)
        det = a[0][0] * a[1][1] - a[0][1] * a[1][0]
        steady = ((-a[1][1] * b[0] + a[0][1] * b[1]) / det, (a[1][0] * b[0] - a[0][0] * b[1]) / det)
        trace = a[0][0] + a[1][1]
        root = math.sqrt(max(trace * trace - 4 * det, 0.0))
        modes = ((trace + root) / 2, (trace - root) / 2)
        vectors = [(g2, g2 + h + mu) for mu in modes]
        e0, e1 = v - steady[0], v1 - steady[1]
        span = vectors[0][0] * vectors[1][1] - vectors[1][0] * vectors[0][1]
        k0 = (e0 * vectors[1][1] - e1 * vectors[1][0]) / span
        k1 = (vectors[0][0] * e1 - vectors[0][1] * e0) / span
        vt = Trajectory(steady[0], 0.0, ((k0 * vectors[0][0], -modes[0]), (k1 * vectors[1][0], -modes[1])))
        v1t = Trajectory(steady[1], 0.0, ((k0 * vectors[0][1], -modes[0]), (k1 * vectors[1][1], -modes[1])))
        return vt, v1t

    def _control(self, vt):
        """Effective varactor voltage over the interval, as a function of time from now."""
        p = self.params
        if math.isinf(p.varactor_pole):
            return vt
        a, start = p.kvco_dynamic_ratio, self.vpole
        rate = 2 * math.pi * p.varactor_pole
        return lambda t: a * vt(t) + (1 - a) * vt.lowpass(start, rate, t)

    def _substeps(self, control, vt, length):
        """Sub-steps for the phase integral, counted from VCTRL's movement and its fastest mode."""
        v0, vm, v2 = control(0.0), control(0.5 * length), control(length)
        movement = abs(v2 - v0) + 2 * abs(vm - 0.5 * (v0 + v2))
        count = 1 + int(movement / SUBSTEP_VOLTS)
        fastest = max(vt.fastest(), 2 * math.pi * self.params.varactor_pole
                      if not math.isinf(self.params.varactor_pole) else 0.0)
        count = max(count, int(fastest * length / 2))
        return min(count, MAX_SUBSTEPS)

    def _integral(self, control, t0, t1):
        """Oscillator cycles from t0 to t1 by three-point Gauss-Legendre."""
        width = t1 - t0
        total = 0.0
        for node, weight in zip(GAUSS_NODES, GAUSS_WEIGHTS):
            total += weight * self._frequency(control(t0 + node * width))
        return total * width

    def _step(self, length):
        """Run the filter and oscillator for up to length, stopping early where the divider's
        count completes; True if it did."""
        vt, v1t = self._trajectories()
        control = self._control(vt)
        crossed = False
        taken = length
        settled = (vt.beta == 0.0 and not vt.terms
                   and (math.isinf(self.params.varactor_pole) or abs(self.vpole - vt.alpha) < SETTLED_VOLTS))
        if self.running and length > 0 and settled:
            # constant frequency
            frequency = self._frequency(vt.alpha)
            need = self.params.ratio - self.cycles
            if frequency * length >= need:
                taken, crossed = need / frequency, True
                self.cycles = 0.0
            else:
                self.cycles += frequency * length
        elif self.running and length > 0:
            count = self._substeps(control, vt, length)
            need = self.params.ratio - self.cycles
            bounds = [length * k / count for k in range(count + 1)]
            done = 0.0
            for left, right in zip(bounds, bounds[1:]):
                piece = self._integral(control, left, right)
                if done + piece >= need:
                    # Newton within the sub-step
                    t = left + (right - left) * (need - done) / piece
                    for _ in range(8):
                        error = done + self._integral(control, left, t) - need
                        move = error / self._frequency(control(t))
                        t = min(max(t - move, left), right)
                        if abs(move) < 1e-18:
                            break
                    taken, crossed = t, True
                    break
                done += piece
            self.cycles = 0.0 if crossed else self.cycles + done
        # move the state
        self.v = vt(taken)
        self.v1 = v1t(taken)
        if not math.isinf(self.params.varactor_pole):
            self.vpole = vt.lowpass(self.vpole, 2 * math.pi * self.params.varactor_pole, taken)
        else:
            self.vpole = self.v
        vdd = self.params.vdd
        self.v, self.v1 = min(max(self.v, 0.0), vdd), min(max(self.v1, 0.0), vdd)
        self.t += taken
        return crossed

    def _monitor(self):
        """VLO and VHI with their hysteresis, low while the bias is off."""
        p = self.params
        if not self.bias_on:
            self.vlo = self.vhi = False
            return
        half = 0.5 * p.hysteresis
        if self.vlo:
            self.vlo = not self.v > p.window_low + half
        else:
            self.vlo = self.v < p.window_low - half
        if self.vhi:
            self.vhi = not self.v < p.window_high - half
        else:
            self.vhi = self.v > p.window_high + half

    def advance(self, t_end):
        """Run to t_end; return the reference and divided rising edges in (t, t_end]."""
        if not t_end >= self.t:
            raise ValueError(f"advance to {t_end!r} s: before the loop's time {self.t!r} s")
        references, divided = [], []
        p = self.params
        while True:
            # next event
            candidates = [t_end]
            if self.reference_present:
                candidates.append(self._next_reference())
            if self.pending:
                candidates.append(self.pending[0])
            if self._reset_at is not None:
                candidates.append(self._reset_at)
            if self._start_at is not None:
                candidates.append(self._start_at)
            t_next = min(candidates)

            # run to it, or to the oscillator's crossing before it
            if self._step(max(t_next - self.t, 0.0)):
                if self._suppress:
                    self._suppress -= 1
                else:
                    bisect.insort(self.pending, self.t + p.div_delay)
                self._monitor()
                continue
            self.t = t_next

            # events now
            if self._start_at is not None and self._start_at <= self.t:
                self._start_at = None
                self.running = True
                self.cycles = 0.0
            if self._reset_at is not None and self._reset_at <= self.t:
                self._reset_at = None
                self.up = self.down = False
            if self.reference_present and self._next_reference() <= self.t:
                self._reference_index += 1
                references.append(self.t)
                if self._reset_at is None:
                    self.up = True
            if self.pending and self.pending[0] <= self.t:
                self.pending.pop(0)
                divided.append(self.t)
                if self._reset_at is None:
                    self.down = True
            if self.up and self.down and self._reset_at is None:
                self._reset_at = self.t + p.reset_pulse
            self._monitor()
            if self.t >= t_end and not self._due(t_end):
                return references, divided

    def _due(self, t_end):
        """An event still waiting at t_end."""
        return ((self.reference_present and self._next_reference() <= t_end)
                or (self.pending and self.pending[0] <= t_end)
                or (self._reset_at is not None and self._reset_at <= t_end)
                or (self._start_at is not None and self._start_at <= t_end))


def pair_edges(references, divided, period):
    """Reference edges that have a divided edge within half a period, and divided minus reference (s)."""
    references = np.asarray(references, dtype=float)
    divided = np.asarray(divided, dtype=float)
    for name, times in (("reference", references), ("divided", divided)):
        if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) < 0):
            raise ValueError(f"{name} edges: not a finite rising list of times")
    if len(divided) == 0:
        return references[:0], references[:0]

    # nearest divided edge on either side
    after = np.clip(np.searchsorted(divided, references), 0, len(divided) - 1)
    before = np.clip(after - 1, 0, len(divided) - 1)
    early, late = divided[before], divided[after]
    nearest = np.where(np.abs(early - references) <= np.abs(late - references), early, late)
    error = nearest - references
    keep = np.abs(error) < 0.5 * period
    return references[keep], error[keep]


def phase_step_response(params, step=0.5e-9, cycles=400, start=None, before=50):
    """A locked loop's response to a reference phase step.

    start: Loop keyword arguments (band, vctrl, phase_error, freq_offset); by default the
    lock point's band and VCTRL. The loop runs `before` reference cycles, the reference
    moves `step` seconds later, and it runs `cycles` more. Returns the reference edges'
    times from the step and the divided edge minus the reference edge (s) at each.
    """
    if start is None:
        band, vctrl = linear.lock_point(params)
        start = {"band": band, "vctrl": vctrl}
    pll = Loop(params, **start)
    period = 1.0 / params.fref
    step_time = pll._reference_origin + (before - 0.5) * period
    references, divided = pll.advance(step_time)
    pll.step_reference_phase(step)
    more_ref, more_div = pll.advance(step_time + cycles * period)
    times, errors = pair_edges(references + more_ref, divided + more_div, period)
    return times - step_time, errors


# rq_pfd's PHOK trip: the UP width at which PHOK falls, phok_trip_ns of the pfd bench at tt
# (schematic, the kit's cells as laid out; DN trips at 1.122 ns)
PHOK_TRIP = 1.052e-9


class PhaseWindow:
    """rq_pfd's PHOK as the model sees it.

    A tri-state PFD on the edges that Loop.advance returns: UP rises on a reference edge and DN
    on a divided edge, both fall reset_pulse after the second, and an edge during the reset is
    lost. At the end of each reset PHOK takes a new level, high when the longer of UP and DN was
    shorter than trip, and holds it until the next reset ends.
    """

    def __init__(self, reset_pulse, trip=PHOK_TRIP, level=True):
        for name, value in (("reset_pulse", reset_pulse), ("trip", trip)):
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not 0 < value < math.inf:
                raise ValueError(f"{name} {value!r} s: not a positive time")
        self.reset_pulse = float(reset_pulse)
        self.trip = float(trip)
        self.level = bool(level)
        self.t = -math.inf
        self._up_since = None
        self._down_since = None
        self._reset_at = None

    def feed(self, references, divided, t_end):
        """PHOK's changes of level up to t_end, as [(time, level)], from the reference and divided
        edges after the last call's t_end and up to this one's."""
        edges = []
        for kind, times in ((0, references), (1, divided)):
            for time in times:
                if isinstance(time, bool) or not isinstance(time, numbers.Real) or not math.isfinite(time):
                    raise ValueError(f"edge {time!r}: not a time")
                if not self.t < time <= t_end:
                    raise ValueError(f"edge at {time!r} s lies outside ({self.t!r}, {t_end!r}] s")
                edges.append((float(time), kind))
        changes = []
        for time, kind in sorted(edges):
            self._finish(time, changes)
            if self._reset_at is not None:
                continue
            if kind == 0 and self._up_since is None:
                self._up_since = time
            elif kind == 1 and self._down_since is None:
                self._down_since = time
            if self._up_since is not None and self._down_since is not None:
                self._reset_at = time + self.reset_pulse
        self._finish(t_end, changes)
        self.t = t_end
        return changes

    def _finish(self, time, changes):
        """End a reset that is due by time, and take PHOK's new level."""
        if self._reset_at is None or self._reset_at > time:
            return
        width = self._reset_at - min(self._up_since, self._down_since)
        level = width < self.trip
        if level != self.level:
            changes.append((self._reset_at, level))
        self.level = level
        self._up_since = self._down_since = self._reset_at = None
