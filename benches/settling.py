"""Settling run of the loop"""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from cells import subcircuits  # noqa: E402
from measure import loopdeck, waveform  # noqa: E402
from measure.corner import Corner  # noqa: E402
from measure.lock import lock_figures, phase_error_track  # noqa: E402
from model.loop import lock_point  # noqa: E402

INTEGRATOR = ROOT / "benches" / "behavioural" / "phase_integrator.spice"
TOP = ROOT / "spice" / "rq_pll.spice"
REPLACED = {"rq_qvco", "rq_coil", "rq_buf", "rq_div2", "rq_divdummy", "rq_div16", "rq_amp"}
CONTROLS = {"EN": 1, "BIASEN": 1, "CPEN": 1, "HOLD": 0, "TRIM0": 1, "TRIM1": 0}
PINS = {"VDD", "VSS", "REF", "DIVCK", "VLO", "VHI", "PHOK"}
EDGE = 50e-12
STEP = 0.5e-9
START_ERROR = 0.2e-9
FIRST_EDGE = 4e-9
BEFORE_STEP = 1.0
AFTER_STEP = 4.0
LAST_CYCLES = 20
MAX_STEP = 500e-12
SETTLING = "settling run (behavioural oscillator and dividers, PFD, pump, filter, bias and monitor on transistors)"


def progress(text, label="settling"):
    print(f"{label}: {text}", flush=True)


def field(fit, name):
    """A fitted value from a Params object or a plain mapping."""
    value = fit.get(name) if isinstance(fit, dict) else getattr(fit, name, None)
    if value is None:
        raise ValueError(f"fit: no {name}")
    return value


def corner_of(corner):
    """The corner's supply, temperature and reference, from signoff's environment for a name."""
    if not isinstance(corner, str):
        return corner
    found = Corner()
    if found.name != corner:
        raise ValueError(f"corner {corner} asked for, but the environment is set for {found.name}")
    return found


def curve(fit, band):
    """The band's tuning curve as rising arrays (vctrl, frequency)."""
    bands = field(fit, "bands")
    if band not in bands:
        raise ValueError(f"fit: no tuning curve for band {band}")
    vctrl, frequency = (np.asarray(part, dtype=float) for part in bands[band])
    if len(vctrl) < 2 or vctrl.shape != frequency.shape:
        raise ValueError(f"fit: band {band}'s curve needs two or more (vctrl, frequency) points")
    if np.any(np.diff(vctrl) <= 0) or not np.all(np.isfinite(frequency)):
        raise ValueError(f"fit: band {band}'s curve is not rising in vctrl or not finite")
    return vctrl, frequency


def slope(fit, band, vctrl):
    """Static Kvco of the band's curve at vctrl, Hz/V."""
    volts, frequency = curve(fit, band)
    k = int(np.clip(np.searchsorted(volts, vctrl) - 1, 0, len(volts) - 2))
    return float((frequency[k + 1] - frequency[k]) / (volts[k + 1] - volts[k]))


def filter_fit(frequency, impedance):
    """R, C1 and C2 of a series R and C1 with C2 across, from its impedance over frequency.

    Y (1 + j w R C1) = j w (C1 + C2) - w^2 R C1 C2 is linear in a = R C1, b = C1 + C2 and
    c = R C1 C2; each row is scaled by 1/|Y| so that every frequency counts alike.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or len(frequency) < 3:
        raise ValueError("filter: need three or more impedance points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise ValueError("filter: non-finite impedance")
    if np.any(frequency <= 0) or np.any(impedance == 0):
        raise ValueError("filter: zero frequency or impedance")

    # solve the linear form
    w = 2 * math.pi * frequency
    y = 1 / impedance
    scale = np.abs(y)
    columns = np.column_stack([-1j * w * y, 1j * w, -(w**2) + 0j]) / scale[:, None]
    right = y / scale
    matrix = np.vstack([columns.real, columns.imag])
    vector = np.concatenate([right.real, right.imag])
    units = np.array([1e-6, 1e-10, 1e-18])
    (a, b, c), *_ = np.linalg.lstsq(matrix * units, vector, rcond=None)
    a, b, c = a * units[0], b * units[1], c * units[2]

    # unpack
    if not (a > 0 and b > 0 and c > 0):
        raise ValueError("filter: impedance is not a series R-C with a capacitor across")
    c2 = c / a
    c1 = b - c2
    if c1 <= 0:
        raise ValueError("filter: impedance is not a series R-C with a capacitor across")
    return {"r": a / c1, "c1": c1, "c2": c2}


def logical(text):
    return loopdeck.logical_lines(text)


def cells_text():
    """The cells as this run simulates them: signoff's netlist, or the project's own files."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        return Path(netlist).read_text()
    return "\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("rq_*.spice")))


def filter_nodes(top, cells):
    """VCTRL and the C1 node of the filter inside rq_pll, as xpll.NET names."""
    nodes = loopdeck.filter_nodes(top)
    ports = loopdeck.subcircuit_ports(cells, "rq_lpf")
    inside = set()
    for line in logical(subcircuits(cells)["rq_lpf"])[1:-1]:
        fields = line.split()
        if fields and fields[0][0] in "xX":
            inside |= set([net for net in fields[1:] if "=" not in net][:-1])
        elif fields and fields[0][0] in "rRcC":
            inside |= set(fields[1:3])
    inside -= set(ports) | {"VSS", "0"}
    nodes |= {f"xpll.xlpf.{net.lower()}" for net in inside}
    others = sorted(nodes - {"xpll.vctrl"})
    if "xpll.vctrl" not in nodes or len(others) != 1:
        raise ValueError(f"filter nodes {sorted(nodes)}: expected VCTRL and one C1 node")
    return "xpll.vctrl", others[0]


def filter_values(corner, body, folder):
    """R, C1 and C2 of rq_lpf as simulated at the corner, from its impedance."""
    ports = loopdeck.subcircuit_ports(cells_text(), "rq_lpf")
    nets = ["0" if port.upper() == "VSS" else port for port in ports]
    if "VCTRL" not in [port.upper() for port in ports]:
        raise ValueError("rq_lpf has no VCTRL port")
    analysis = ("ac dec 20 1k 100meg\n"
                "let zr = real(v(vctrl))\nlet zi = imag(v(vctrl))\n"
                "wrdata filter.dat zr zi")
    text = "\n".join([
        "* rq_lpf impedance", body,
        f"XLPF {' '.join(nets)} rq_lpf",
        "IAC 0 VCTRL DC 0 AC 1",
        "RDC VCTRL 0 1e13",
        ".control", "set wr_vecnames", "set wr_singlescale", analysis, ".endc", ".end", ""])
    loopdeck.run(text, "filter", folder)
    data = waveform.read_wrdata(folder / "filter.dat", ["zr", "zi"])
    frequency = data["zr"][0]
    values = filter_fit(frequency, data["zr"][1] + 1j * data["zi"][1])
    progress(f"filter as simulated: R {values['r'] / 1e3:.3f} kOhm, C1 {values['c1'] * 1e12:.2f} pF,"
             f" C2 {values['c2'] * 1e12:.3f} pF, R C1 {values['r'] * values['c1'] * 1e6:.3f} us")
    return values


def settling_top(top, integrator_line):
    """rq_pll with the oscillator, coils, buffers and dividers replaced by the phase integrator."""
    pll = subcircuits(top).get("rq_pll")
    if pll is None:
        raise ValueError("no rq_pll in the top netlist")
    lines = logical(pll)
    head = lines[0].split()

    # drop the replaced instances
    kept = []
    for line in lines[1:-1]:
        fields = line.split()
        if fields and fields[0][0] in "xX":
            cell = [item for item in fields[1:] if "=" not in item][-1]
            if cell.lower() in REPLACED:
                continue
        kept.append(line)
    kept.append(integrator_line)

    # drop wire loads left on nets that nothing drives any more
    uses = {}
    for line in kept:
        fields = line.split()
        if fields and not fields[0].startswith("*") and fields[0][0] not in "cC":
            for net in fields[1:]:
                uses[net.upper()] = uses.get(net.upper(), 0) + 1
    body = []
    for line in kept:
        fields = line.split()
        if fields and fields[0][0] in "cC" and fields[1].upper() not in uses:
            continue
        body.append(line)
    ports = [port for port in head[2:] if "=" not in port
             and (port.upper() in uses or port.upper() in ("VDD", "VSS"))]
    text = "\n".join([f".subckt rq_pll_settling {' '.join(ports)}"] + body + [".ends rq_pll_settling"])
    return text, ports


def settling_deck(corner, body, top, tuning, parameters, reference, ic, end, max_step, vectors):
    integrator = ("XOSC VDD VSS VCTRL DIVCK rq_phase_integrator "
                  + " ".join(f"{name}={value:.9g}" for name, value in parameters.items()))
    subcircuit, ports = settling_top(top, integrator)
    pins = []
    lines = ["* rhizo-quad settling run", body, INTEGRATOR.read_text(),
             ".func tuning(v) = pwl(v, " + ", ".join(f"{v:.6g}, {f:.9g}" for v, f in tuning) + ")",
             subcircuit,
             "* Trap's default truncation tolerance (trtol 7) samples the integrator's edges coarsely",
             "* and moves the divided clock by 10 to 25 ps with the time step; trtol 1 holds it to 1 ps.",
             ".options trtol=1",
             "* KLU in place of Sparse: the same solution in less CPU",
             ".options klu",
             f"VDD VDD 0 {corner.vdd:g}", "* controls through 1 kOhm"]
    for port in ports:
        name = port.upper()
        pins.append("0" if name == "VSS" else name)
        if name in PINS:
            continue
        if name not in CONTROLS:
            raise ValueError(f"rq_pll's pin {port} has no level in the settling run")
        lines.append(f"V{name} S{name} 0 {corner.vdd if CONTROLS[name] else 0.0:g}")
        lines.append(f"R{name} S{name} {name} 1k")
    lines += [f"XPLL {' '.join(pins)} rq_pll_settling",
              "* reference through 50 Ohm, 50 ps edges",
              f"VREF SREF 0 PWL({reference})", "RREF SREF REF 50"]
    lines += [f".ic v({node})={value:.9g}" for node, value in ic.items()]
    saved = " ".join(vectors)
    lines += [".control", "set wr_vecnames", "set wr_singlescale", f"save {saved}",
              f"tran 10p {end:.6e} 0 {max_step:.4e}", f"wrdata settle.dat {saved}", ".endc", ".end", ""]
    return "\n".join(lines)


def settling_run(corner, fit, folder, max_step=MAX_STEP, label="settling"):
    """Settling run: the loop on its fitted phase integrator, through a 0.5 ns reference step.
    label starts its progress lines, so that two runs side by side can be told apart."""

    def say(text):
        progress(text, label)

    began = time.monotonic()
    corner = corner_of(corner)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    ratio = int(field(fit, "ratio"))
    fref = float(field(fit, "fref"))
    if abs(fref / corner.fref - 1) > 1e-9:
        raise ValueError(f"fit made at {fref / 1e6:g} MHz, corner runs {corner.fref / 1e6:g} MHz")
    target = ratio * fref
    tref = 1 / fref
    say(f"corner {corner.name}, target {target / 1e9:.4f} GHz")

    # filter and preset
    body = loopdeck.netlist(corner, set())
    values = filter_values(corner, body, folder)
    rc1 = values["r"] * values["c1"]
    band, vctrl = lock_point(fit)
    volts, frequency = curve(fit, band)
    say(f"preset band {band}, VCTRL {vctrl:.4f} V, Kvco {slope(fit, band, vctrl) / 1e6:.1f} MHz/V")

    # timing
    first = FIRST_EDGE
    step_at = first + round(BEFORE_STEP * rc1 / tref) * tref - tref / 2
    end = step_at + AFTER_STEP * rc1 + 2 * tref
    reference = loopdeck.reference_source(corner, first, end, step_at, STEP, EDGE)

    # phase integrator from the fit
    pole = float(field(fit, "varactor_pole"))
    dynamic = float(field(fit, "kvco_dynamic_ratio"))
    tau = 1 / (2 * math.pi * pole) if math.isfinite(pole) else 0.0
    parameters = {"fnom": target, "ratio": ratio, "delay": float(field(fit, "div_delay")),
                  "dynamic": dynamic if tau > 0 else 1.0, "tau": max(tau, 1e-12),
                  "start": first + START_ERROR, "cvctrl": float(field(fit, "cvctrl"))}

    # run
    top = TOP.read_text()
    vctrl_node, c1_node = filter_nodes(top, cells_text())
    ic = {vctrl_node: vctrl, c1_node: vctrl, "xpll.xosc.ph": 0.0}
    vectors = ["v(xpll.refi)", "v(divck)", f"v({vctrl_node})"]
    text = settling_deck(corner, body, top, zip(volts, frequency),
                         parameters, reference, ic, end, max_step, vectors)
    say(f"running {end * 1e6:.2f} us, step at {step_at * 1e6:.3f} us, time step <= {max_step * 1e12:g} ps")
    seconds = loopdeck.run(text, "settle", folder)
    result = settling_figures(folder / "settle.dat", corner.vdd, step_at, tref, (volts[0], volts[-1]))
    drift = result["pre_step_drift_ppm"] * 1e-6
    result["start"] = {"band": band, "phase_error": result["pre_step_mean_s"], "freq_offset": -drift * target}
    result.update({"corner": corner.name, "band": band, "vctrl": vctrl, "r_ohm": values["r"],
                   "c1_f": values["c1"], "c2_f": values["c2"], "rc1_s": rc1, "step_s": STEP,
                   "end_s": end, "max_step_s": max_step, "cpu_s": seconds, "run": SETTLING,
                   "wall_s": time.monotonic() - began})
    np.savetxt(folder / "track.dat", np.column_stack([result["times"], result["errors"]]),
               header="reference edge (s), divided minus reference edge (s)")
    say(f"wander {result['wander_ps']:.3f} ps, frequency error {result['freq_err_ppm']:.3f} ppm,"
        f" locked offset {result['locked_offset_ps']:.2f} ps, {seconds:.0f} s CPU")
    return result


def settling_figures(path, vdd, step_at, tref, table):
    """Phase-error track and lock figures of a settling run's waveforms."""
    data = waveform.read_wrdata(path, ["refi", "divck", "vctrl"])
    t = data["refi"][0]
    ref_edges = waveform.crossings(t, data["refi"][1], vdd / 2, "rise")
    div_edges = waveform.crossings(t, data["divck"][1], vdd / 2, "rise")
    vctrl = data["vctrl"][1]
    if vctrl.min() < table[0] or vctrl.max() > table[1]:
        raise ValueError(f"VCTRL ran {vctrl.min():.3f} to {vctrl.max():.3f} V, outside the fitted"
                         f" curve's {table[0]:.3f} to {table[1]:.3f} V")
    times, errors = phase_error_track(ref_edges, div_edges)
    if times[-1] < step_at + 2 * LAST_CYCLES * tref:
        raise ValueError("settling run ended too soon after the step")

    # before the step
    before = (times > step_at - LAST_CYCLES * tref) & (times < step_at)
    if np.count_nonzero(before) < LAST_CYCLES - 1:
        raise ValueError("too few reference edges before the step")
    drift = np.polyfit(times[before], errors[before], 1)[0]

    # last cycles
    figures = lock_figures(ref_edges, div_edges, last=LAST_CYCLES)
    return {"wander_ps": figures["wander_ps"], "freq_err_ppm": figures["freq_err_ppm"],
            "locked_offset_ps": figures["offset_ps"], "locked_offset": figures["offset_ps"] * 1e-12,
            "pre_step_mean_s": float(np.mean(errors[before])), "pre_step_drift_ppm": float(drift * 1e6),
            "start_error_s": float(errors[0]), "step_at": step_at, "times": times, "errors": errors,
            "vctrl_end": float(vctrl[-1])}
