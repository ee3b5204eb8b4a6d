"""Loop phase noise and jitter"""

# kvco everywhere is the step gain that model.loop.kvco_at gives

import math

import numpy as np

from model import loop
from model.params import BIAS_NOISE_KEYS

BOLTZMANN = 1.380649e-23
JITTER_BAND = (10e3, 50e6)


def _s(f):
    return 2j * math.pi * np.asarray(f, dtype=float)


def to_phase(params, kvco, f):
    """Output phase per volt at VCTRL with the loop closed: 2 pi Kvco(s)/s / (1 + loop gain)."""
    s = _s(f)
    return 2 * math.pi * loop.oscillator_gain(params, kvco, s) / s * loop.error_transfer(params, kvco, f)


def oscillator_source(params, kvco, f, name):
    """One QVCO source: its 1 MHz figure over 1/f^2, high-passed by the loop."""
    f = np.asarray(f, dtype=float)
    free = 10 ** (params.noise[name] / 10) * (1e6 / f) ** 2
    return free * np.abs(loop.error_transfer(params, kvco, f)) ** 2


def bias_density(params, name, f):
    """rq_bias's noise density on a bias node (V^2/Hz), log-log between the measured offsets and
    along the end segments' slopes outside them (the model bench measures past the jitter band)."""
    entry = params.noise[name]
    f = np.asarray(f, dtype=float)
    if np.any(f <= 0):
        raise ValueError(f"{name}: offsets must be positive")
    x, y = np.log(entry["offsets_hz"]), np.log(entry["density_v2_hz"])
    z = np.log(f)
    inside = np.interp(z, x, y)
    low = y[0] + (z - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
    high = y[-1] + (z - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
    return np.exp(np.where(z < x[0], low, np.where(z > x[-1], high, inside)))


def bias_free(params, name, f):
    """rq_bias's noise on a bias node as free-running phase noise: K^2 S_v(f) / (2 f^2)."""
    f = np.asarray(f, dtype=float)
    return params.noise[name]["gain_hz_v"] ** 2 * bias_density(params, name, f) / (2 * f ** 2)


def bias_source(params, kvco, f, name):
    """rq_bias's noise on a bias node, high-passed by the loop like the QVCO's own."""
    return bias_free(params, name, f) * np.abs(loop.error_transfer(params, kvco, f)) ** 2


def pump_source(params, kvco, f):
    """Pump current noise, weighted by the reset pulse's share of each period, through Z(s)."""
    duty = params.reset_pulse * params.fref
    current = params.noise["pump_a2_hz"] * duty
    s = _s(f)
    phase = np.abs(loop.filter_impedance(params, s) * to_phase(params, kvco, f)) ** 2
    return 0.5 * current * phase


def filter_source(params, kvco, f):
    """4kTR of the filter's resistor, divided onto VCTRL by C1 and C2 with the load."""
    s = _s(f)
    density = 4 * BOLTZMANN * (params.temp + 273.15) * params.r
    c1, c2 = params.c1, params.c_vctrl_node
    divider = c1 / (c1 + c2 + s * params.r * c1 * c2)
    return 0.5 * density * np.abs(divider * to_phase(params, kvco, f)) ** 2


def reference_input(params, f):
    """Reference phase noise (dBc/Hz turned to 1/Hz): crystal points in log-log, plus the buffer's floor."""
    reference = params.noise["reference"]
    offsets, levels = zip(*reference["crystal"])
    crystal = np.interp(np.log10(np.asarray(f, dtype=float)), np.log10(offsets), levels)
    return 10 ** (crystal / 10) + 10 ** (reference["buffer_dbc"] / 10)


def reference_source(params, kvco, f):
    """Reference through the jitter transfer."""
    return reference_input(params, f) * np.abs(loop.jitter_transfer(params, kvco, f)) ** 2


def divider_pfd_source(params, kvco, f):
    """Divider and PFD floor, referred to the reference, through the jitter transfer."""
    floor = 10 ** (params.noise["divider_pfd_dbc"] / 10)
    return floor * np.abs(loop.jitter_transfer(params, kvco, f)) ** 2


def output_phase_noise(params, kvco, f):
    """Source -> single-sideband phase noise at the output (1/Hz) at offsets f."""
    sources = {f"qvco_{name}": oscillator_source(params, kvco, f, name) for name in params.oscillator_sources}
    for name in BIAS_NOISE_KEYS:
        sources[name] = bias_source(params, kvco, f, name)
    sources["pump"] = pump_source(params, kvco, f)
    sources["filter_r"] = filter_source(params, kvco, f)
    sources["reference"] = reference_source(params, kvco, f)
    sources["divider_pfd"] = divider_pfd_source(params, kvco, f)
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
    """Source -> rms jitter (s) over the band, with "total" (root sum of squares) and "linear_sum"."""
    if not params.noise:
        raise ValueError("noise: this parameter set was measured without its noise sources")
    offsets = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
    f_out = params.ratio * params.fref
    budget = {name: rms_jitter(offsets, ssb, f_out)
              for name, ssb in output_phase_noise(params, kvco, offsets).items()}
    budget["total"] = math.sqrt(sum(value ** 2 for value in budget.values()))
    budget["linear_sum"] = sum(value for name, value in budget.items() if name != "total")
    return budget
