"""Loop phase noise and jitter"""

# kvco everywhere is the step gain that model.loop.kvco_at gives. L(f) is single-sideband phase
# noise in 1/Hz, half the one-sided phase density.

import math

import numpy as np

from model import loop
from model.params import BIAS_NOISE_KEYS

BOLTZMANN = 1.380649e-23
JITTER_BAND = (10e3, 50e6)


def _s(f):
    return 2j * math.pi * np.asarray(f, dtype=float)


def _offsets(f, name):
    f = np.asarray(f, dtype=float)
    if np.any(f <= 0):
        raise ValueError(f"{name}: offsets must be positive")
    return f


def log_log(offsets, values, f):
    """values at f, straight in log-log between the points and along the end segments' slopes
    outside them; zero where a neighbouring point is zero."""
    x = np.log(np.asarray(offsets, dtype=float))
    y = np.asarray(values, dtype=float)
    z = np.log(np.asarray(f, dtype=float))
    if np.all(y > 0):
        ly = np.log(y)
        inside = np.interp(z, x, ly)
        low = ly[0] + (z - x[0]) * (ly[1] - ly[0]) / (x[1] - x[0])
        high = ly[-1] + (z - x[-1]) * (ly[-1] - ly[-2]) / (x[-1] - x[-2])
        return np.exp(np.where(z < x[0], low, np.where(z > x[-1], high, inside)))
    # a part that vanishes at some offsets (a flicker term below the white floor): linear in log f
    return np.maximum(np.interp(z, x, y), 0.0)


def to_phase(params, kvco, f):
    """Output phase per volt at VCTRL with the loop closed: 2 pi Kvco(s)/s / (1 + loop gain)."""
    s = _s(f)
    return 2 * math.pi * loop.oscillator_gain(params, kvco, s) / s * loop.error_transfer(params, kvco, f)


# ---- the QVCO and its bias

def oscillator_free(params, f, group):
    """One QVCO source group's free-running L(f), from its ISF and .noise spectrum."""
    entry = params.noise["qvco"][group]
    f = _offsets(f, f"qvco {group}")
    return log_log(entry["offsets_hz"], 10 ** (np.asarray(entry["dbc_hz"]) / 10), f)


def oscillator_source(params, kvco, f, group):
    """One QVCO source group, high-passed by the loop."""
    return oscillator_free(params, f, group) * np.abs(loop.error_transfer(params, kvco, f)) ** 2


def bias_density(params, name, f):
    """rq_bias's noise density on a bias node (V^2/Hz), log-log between the measured offsets and
    along the end segments' slopes outside them (the model bench measures past the jitter band)."""
    entry = params.noise[name]
    return log_log(entry["offsets_hz"], entry["density_v2_hz"], _offsets(f, name))


def bias_free(params, name, f):
    """rq_bias's noise on a bias node as free-running phase noise: K^2 S_v(f) / (2 f^2)."""
    f = np.asarray(f, dtype=float)
    return params.noise[name]["gain_hz_v"] ** 2 * bias_density(params, name, f) / (2 * f ** 2)


def bias_source(params, kvco, f, name):
    """rq_bias's noise on a bias node, high-passed by the loop like the QVCO's own."""
    return bias_free(params, name, f) * np.abs(loop.error_transfer(params, kvco, f)) ** 2


# ---- pump and filter

def pump_share(params):
    """Share of each reference period for which the pump conducts in lock: the reset pulse."""
    return params.reset_pulse * params.fref


def pump_density(params, f):
    """The pump's output noise current averaged over the locked cycle (A^2/Hz).

    A state held for a share d of each period passes d of its white noise, which is broadband
    against the reference, and d^2 of its flicker, which is slow against it: the charge that slow
    noise gives in one period is d times its current for the whole period.
    """
    pump = params.noise["pump"]
    f = _offsets(f, "pump")
    share = pump_share(params)
    density = np.zeros(len(np.atleast_1d(f)))
    for state, weight in (("on", share), ("off", 1.0 - share)):
        entry = pump[state]
        density = density + weight * entry["white_a2_hz"]
        density = density + weight ** 2 * log_log(pump["offsets_hz"], entry["flicker_a2_hz"], f)
    return density


def pump_source(params, kvco, f):
    """Pump current noise over the locked cycle, through Z(s) to the output."""
    s = _s(f)
    phase = np.abs(loop.filter_impedance(params, s) * to_phase(params, kvco, f)) ** 2
    return 0.5 * pump_density(params, f) * phase


def filter_source(params, kvco, f):
    """4kTR of the filter's resistor, divided onto VCTRL by C1 and C2 with the load."""
    s = _s(f)
    density = 4 * BOLTZMANN * (params.temp + 273.15) * params.r
    c1, c2 = params.c1, params.c_vctrl_node
    divider = c1 / (c1 + c2 + s * params.r * c1 * c2)
    return 0.5 * density * np.abs(divider * to_phase(params, kvco, f)) ** 2


# ---- reference and edges

def reference_source(params, kvco, f):
    """The reference crystal (dBc/Hz points, log-log) through the jitter transfer."""
    offsets, levels = zip(*params.noise["reference"]["crystal"])
    crystal = np.interp(np.log10(_offsets(f, "reference")), np.log10(offsets), levels)
    return 10 ** (crystal / 10) * np.abs(loop.jitter_transfer(params, kvco, f)) ** 2


def edge_timing(params, name, f):
    """One stage's edge timing density (s^2/Hz, one-sided): its white variance sampled once an
    edge, 2 sigma^2 / rate, and its flicker part."""
    entry = params.noise["edges"][name]
    f = _offsets(f, name)
    white = 2 * entry["white_s2"] / entry["rate_hz"]
    return white + log_log(entry["offsets_hz"], entry["flicker_s2_hz"], f)


def edge_source(params, kvco, f, name):
    """One stage's edge jitter at the output. A reference-side stage (reference buffer, PFD,
    dividers) moves the edges that the PFD compares, so its timing acts as the reference's phase
    2 pi fref t, through the jitter transfer; an output buffer's adds at the output, unfiltered."""
    timing = edge_timing(params, name, f)
    if params.noise["edges"][name]["side"] == "output":
        return 0.5 * (2 * math.pi * params.ratio * params.fref) ** 2 * timing
    reference = 0.5 * (2 * math.pi * params.fref) ** 2 * timing
    return reference * np.abs(loop.jitter_transfer(params, kvco, f)) ** 2


# ---- every source

def output_phase_noise(params, kvco, f):
    """Source -> single-sideband phase noise at the CMOS outputs (1/Hz) at offsets f."""
    if not params.noise:
        raise ValueError("noise: this parameter set was measured without its noise sources")
    sources = {f"qvco_{group}": oscillator_source(params, kvco, f, group) for group in params.noise["qvco"]}
    for name in BIAS_NOISE_KEYS:
        sources[name] = bias_source(params, kvco, f, name)
    sources["pump"] = pump_source(params, kvco, f)
    sources["filter_r"] = filter_source(params, kvco, f)
    sources["reference"] = reference_source(params, kvco, f)
    for name in params.noise["edges"]:
        sources[name] = edge_source(params, kvco, f, name)
    return sources


def rms_jitter(offsets, ssb, f_out):
    """sqrt(2 x integral of L(f) df) / (2 pi f_out), trapezoids in log offset."""
    offsets = np.asarray(offsets, dtype=float)
    ssb = np.asarray(ssb, dtype=float)
    if offsets.ndim != 1 or offsets.shape != ssb.shape or len(offsets) < 2:
        raise ValueError("jitter: offsets and phase noise must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(ssb))):
        raise ValueError("jitter: a non-finite offset or phase noise")
    if np.any(np.diff(offsets) <= 0) or offsets[0] <= 0:
        raise ValueError("jitter: offsets must be positive and rising")
    if np.any(ssb < 0):
        raise ValueError("jitter: negative phase noise density")
    if not f_out > 0:
        raise ValueError("jitter: output frequency must be positive")
    weighted = ssb * offsets
    area = float(np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(np.log(offsets))))
    return math.sqrt(2 * area) / (2 * math.pi * f_out)


def jitter_budget(params, kvco, band=JITTER_BAND, points=4000):
    """Source -> rms jitter (s) over the band, with "total" (root sum of squares of the sources,
    which are uncorrelated) and "linear_sum"."""
    if not params.noise:
        raise ValueError("noise: this parameter set was measured without its noise sources")
    offsets = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
    f_out = params.ratio * params.fref
    budget = {name: rms_jitter(offsets, ssb, f_out)
              for name, ssb in output_phase_noise(params, kvco, offsets).items()}
    budget["total"] = math.sqrt(sum(value ** 2 for value in budget.values()))
    budget["linear_sum"] = sum(value for name, value in budget.items() if name != "total")
    return budget
