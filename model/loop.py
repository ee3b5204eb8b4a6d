"""Linear loop analysis"""

import bisect
import math

import numpy as np
from scipy import optimize


class TuningCurve:
    """One band's frequency over VCTRL: monotone cubic through the measured points.

    Fritsch-Carlson slopes keep the curve monotone between points, so the slope (Kvco)
    is continuous; the end slopes are the end segments' secants, so Kvco at the window's ends
    is what the tuning bench reports there, and beyond the end points the curve goes on straight.
    """

    def __init__(self, vctrl, frequency):
        v = [float(x) for x in vctrl]
        f = [float(x) for x in frequency]
        secants = [(f[i + 1] - f[i]) / (v[i + 1] - v[i]) for i in range(len(v) - 1)]

        # slopes at the points
        slopes = [0.0] * len(v)
        slopes[0], slopes[-1] = secants[0], secants[-1]
        for i in range(1, len(v) - 1):
            left, right = secants[i - 1], secants[i]
            if left * right <= 0:
                slopes[i] = 0.0
            else:
                h0, h1 = v[i] - v[i - 1], v[i + 1] - v[i]
                w0, w1 = 2 * h1 + h0, h1 + 2 * h0
                slopes[i] = (w0 + w1) / (w0 / left + w1 / right)
        # cubic of each segment in t = vctrl - v[i]
        self.v = v
        self.f = f
        self.slopes = slopes
        self.segments = []
        for i, h in enumerate(secants):
            width = v[i + 1] - v[i]
            c2 = (3 * h - 2 * slopes[i] - slopes[i + 1]) / width
            c3 = (slopes[i] + slopes[i + 1] - 2 * h) / width ** 2
            self.segments.append((f[i], slopes[i], c2, c3))

    def __call__(self, vctrl):
        """Frequency (Hz) at vctrl (V)."""
        v = self.v
        if vctrl <= v[0]:
            return self.f[0] + self.slopes[0] * (vctrl - v[0])
        if vctrl >= v[-1]:
            return self.f[-1] + self.slopes[-1] * (vctrl - v[-1])
        i = bisect.bisect_right(v, vctrl) - 1
        a0, a1, a2, a3 = self.segments[i]
        t = vctrl - v[i]
        return a0 + t * (a1 + t * (a2 + t * a3))

    def slope(self, vctrl):
        """Static Kvco (Hz/V) at vctrl."""
        v = self.v
        if vctrl <= v[0]:
            return self.slopes[0]
        if vctrl >= v[-1]:
            return self.slopes[-1]
        i = bisect.bisect_right(v, vctrl) - 1
        _, a1, a2, a3 = self.segments[i]
        t = vctrl - v[i]
        return a1 + t * (2 * a2 + 3 * t * a3)

    def inverse(self, frequency, low, high):
        """The vctrl in [low, high] where the curve runs at frequency, or None."""
        g_low, g_high = self(low) - frequency, self(high) - frequency
        if g_low * g_high > 0:
            return None
        if g_low == 0:
            return low
        return optimize.brentq(lambda x: self(x) - frequency, low, high, xtol=1e-12)


def curves(params):
    """Band code -> TuningCurve."""
    return {code: TuningCurve(*points) for code, points in params.bands.items()}


def kvco_at(params, band, vctrl):
    """Kvco (Hz/V) the loop sees from a VCTRL step: the band's slope at vctrl times the dynamic ratio."""
    if band not in params.bands:
        raise ValueError(f"band {band!r}: not in the parameters")
    return TuningCurve(*params.bands[band]).slope(vctrl) * params.kvco_dynamic_ratio


def lock_point(params, fref=None):
    """(band, vctrl) where the loop locks to ratio x fref, as the logic gets there.

    The search picks the band whose f(VMID) is nearest the target; when VCTRL would lie outside
    the monitor's window there, the logic steps one band toward the centre, once, and a target
    still outside the window is out of reach (cal_fail): ValueError.
    """
    target = params.ratio * (params.fref if fref is None else fref)
    bands = curves(params)
    band = min(bands, key=lambda code: abs(math.log(bands[code](params.vmid) / target)))
    for _ in range(2):
        curve = bands[band]
        vctrl = curve.inverse(target, 0.0, params.vdd)
        if vctrl is not None and params.window_low <= vctrl <= params.window_high:
            return band, vctrl
        # step toward the centre: code 0 is the highest band
        above = target > max(curve(params.window_low), curve(params.window_high))
        band = band - 1 if above else band + 1
        if band not in bands:
            break
    raise ValueError(f"target {target / 1e9:.4f} GHz: out of reach within the window after one band step")


# s-domain loop; kvco everywhere is the step gain that kvco_at gives
def filter_impedance(params, s):
    """VCTRL over pump current: series R and C1, in parallel with C2 and the oscillator's load."""
    c1, c2, r = params.c1, params.c_vctrl_node, params.r
    total = c1 + c2
    return (1 + s * r * c1) / (s * total * (1 + s * r * c1 * c2 / total))


def oscillator_gain(params, kvco, s):
    """Kvco(s) in Hz/V: kvco is the step gain (kvco_at); the static slope is kvco over the ratio.

    A VCTRL step first moves the varactor by the ratio a of the step and the rest follows
    through the bias pole wp: Kvco(s) = Kstatic (a + (1 - a) wp / (s + wp)).
    """
    a = params.kvco_dynamic_ratio
    static = abs(kvco) / a
    if math.isinf(params.varactor_pole):
        return static + 0 * s
    wp = 2 * math.pi * params.varactor_pole
    return static * (a + (1 - a) * wp / (s + wp))


def delay(params, s, sampling=True):
    """PFD sampling (half a reference period) and divider delay around the loop."""
    seconds = params.div_delay + (0.5 / params.fref if sampling else 0.0)
    return np.exp(-s * seconds)


def forward(params, kvco, s):
    """Output phase over phase error: Icp/(2 pi) Z(s) 2 pi Kvco(s)/s."""
    return params.icp / (2 * math.pi) * filter_impedance(params, s) * 2 * math.pi * oscillator_gain(params, kvco, s) / s


def open_loop(params, kvco, f, delays=True):
    """Loop gain at offsets f (Hz): forward gain over N with the loop's delays."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    gain = forward(params, kvco, s) / params.ratio
    return gain * delay(params, s) if delays else gain


def jitter_transfer(params, kvco, f, delays=True):
    """Output phase over reference phase: N times the closed loop (1 at low offset is N)."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    gain = forward(params, kvco, s)
    if delays:
        sampled = gain * np.exp(-s * 0.5 / params.fref)
        return sampled / (1 + sampled * np.exp(-s * params.div_delay) / params.ratio)
    return gain / (1 + gain / params.ratio)


def error_transfer(params, kvco, f, delays=True):
    """Output phase over phase injected at the oscillator: 1 / (1 + loop gain)."""
    return 1 / (1 + open_loop(params, kvco, f, delays))


def _grid(params):
    """Offsets for searches: 1 kHz to half the reference."""
    return np.logspace(3, math.log10(0.5 * params.fref), 800)


def _jitter_db(params, kvco, f, delays):
    """|H|/N in dB."""
    return 20 * np.log10(np.abs(jitter_transfer(params, kvco, f, delays)) / params.ratio)


def bandwidth_hz(params, kvco, delays=True):
    """-3 dB offset of the jitter transfer |H|/N."""
    grid = _grid(params)
    level = _jitter_db(params, kvco, grid, delays) + 10 * math.log10(2)
    below = np.nonzero(level < 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("jitter transfer: no -3 dB point between 1 kHz and half the reference")
    i = below[0]
    return optimize.brentq(lambda x: _jitter_db(params, kvco, x, delays) + 10 * math.log10(2),
                           grid[i - 1], grid[i], xtol=1e-3)


def peaking_db(params, kvco, delays=True):
    """Largest |H|/N in dB (0 when it never rises above 1)."""
    grid = _grid(params)
    level = _jitter_db(params, kvco, grid, delays)
    i = int(np.argmax(level))
    if i in (0, len(grid) - 1):
        return max(0.0, float(level[i]))
    found = optimize.minimize_scalar(lambda x: -_jitter_db(params, kvco, 10 ** x, delays),
                                     bounds=(math.log10(grid[i - 1]), math.log10(grid[i + 1])),
                                     method="bounded", options={"xatol": 1e-6})
    return max(0.0, float(-found.fun))


def crossover_hz(params, kvco, delays=True):
    """Offset where the loop gain falls through 1."""
    grid = _grid(params)
    magnitude = np.abs(open_loop(params, kvco, grid, delays))
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("loop gain: no crossover between 1 kHz and half the reference")
    i = below[0]
    return optimize.brentq(lambda x: abs(open_loop(params, kvco, x, delays)) - 1, grid[i - 1], grid[i], xtol=1e-3)


def phase_margin_deg(params, kvco, delays=True):
    """180 degrees plus the loop gain's phase at crossover."""
    fc = crossover_hz(params, kvco, delays)
    grid = np.logspace(0, math.log10(fc), 400)
    phase = np.unwrap(np.angle(open_loop(params, kvco, grid, delays)))
    # start from -180 degrees, the two integrators, not from +180
    if phase[0] > 0:
        phase -= 2 * math.pi
    return 180.0 + math.degrees(phase[-1])
