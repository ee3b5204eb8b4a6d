"""Twin transistor runs of the loop"""

import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import settling  # noqa: E402
from measure import loopdeck, waveform  # noqa: E402
from measure.lock import count_error, cycle_charges, twin_difference, window_charge  # noqa: E402

LATE = 100e-12
CYCLES = 30
CHARGE_CYCLES = 10
EDGE = 50e-12
# refine the preset past this frequency error, at most PRESET_RUNS pre-runs in all
PRESET_TOLERANCE = 300e-6
PRESET_LIMIT = 1e-3
PRESET_RUNS = 3
VECTORS = {"refi": "v(xpll.refi)", "divck": "v(divck)", "vctrl": "v(xpll.vctrl)",
           "pump": f"i(v.xpll.{loopdeck.AMMETER.lower()})", "supply": "i(vdd)"}
RUN = "twin transistor runs (every block on transistors, buffers and 20 fF loads, from one preset)"


def progress(text, label="twins"):
    print(f"{label}: {text}", flush=True)


def preset(corner, band, vctrl, folder, fit):
    """The twins' common start: band, the fit's amplitude code, and a VCTRL whose frequency lies
    within PRESET_TOLERANCE of the target, with the tanks' amplitude and the divided clock's
    phase from a pre-run with the pump off, and the operating point with it on."""
    began = time.monotonic()
    corner = settling.corner_of(corner)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    body = loopdeck.netlist(corner, set(), ammeter=True)
    codes = list(settling.field(fit, "amp_codes"))
    kvco = settling.slope(fit, band, vctrl)
    progress(f"preset at {corner.name}: band {band}, VCTRL {vctrl:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V from the fit")

    # pre-runs until the frequency at the preset is near the target
    # The tanks' start lifts VCTRL over the pre-run's window, so its frequency is taken back to
    # the preset along the fit's slope.
    cpu, runs = 0.0, []
    while True:
        frequency, amplitude, div_edges, buffer_delay, seconds, read = loopdeck.pre_run(
            corner, body, band, vctrl, folder, f"twins{len(runs)}", codes=codes)
        cpu += seconds
        at_preset = frequency - kvco * (read - vctrl)
        error = at_preset / corner.target - 1
        runs.append({"vctrl": vctrl, "read": read, "frequency": frequency, "error": error})
        progress(f"pre-run {len(runs)}: VCTRL {vctrl:.4f} V (window {read:.4f} V), {error * 1e6:+.0f} ppm at the"
                 f" preset ({(frequency / corner.target - 1) * 1e6:+.0f} ppm over the window)")
        if abs(error) <= PRESET_TOLERANCE or len(runs) == PRESET_RUNS:
            break
        vctrl += (corner.target - at_preset) / kvco
    if abs(error) > PRESET_LIMIT:
        progress(f"the preset stays {error * 1e6:+.0f} ppm off after {len(runs)} pre-runs, past"
                 f" {PRESET_LIMIT * 1e6:.0f} ppm")
    op = loopdeck.operating_point(corner, body, band, 1, folder, codes=codes, vctrl=vctrl)
    return {"corner": corner, "folder": folder, "body": body, "codes": codes, "band": band, "vctrl": vctrl,
            "kvco": kvco, "amplitude": amplitude, "div_edges": div_edges, "buffer_delay": buffer_delay,
            "op": op, "preset_ppm": error * 1e6, "window_ppm": (frequency / corner.target - 1) * 1e6,
            "pre_runs": runs, "cpu_s": cpu, "wall_s": time.monotonic() - began}


def reference_start(corner, first_divided, buffer_delay, offset, late=LATE):
    """Start of the on-time reference's first edge: its buffered edge `offset` before the first
    divided edge, brought into the first period; the late run's comes `late` before it. The
    buffer's delay runs from the edge's middle."""
    start = (first_divided - buffer_delay - offset - EDGE / 2) % corner.tref
    if start - late < 2 * EDGE:
        start += corner.tref
    return start


def run(start_state, offset, late, name, cycles=CYCLES, steps=loopdeck.STEPS_PER_CYCLE):
    """One twin: the loop from the preset for `cycles` reference cycles, its reference placed so
    that the divided clock is `offset` + `late` after it. Returns its edges and records."""
    began = time.monotonic()
    corner, folder = start_state["corner"], start_state["folder"]
    divided, delay = start_state["div_edges"], start_state["buffer_delay"]
    if len(divided) < 1:
        raise RuntimeError("the pre-run gave no divided edge")
    start = reference_start(corner, divided[0], delay, offset)
    end = start + (cycles + 0.5) * corner.tref
    reference = loopdeck.reference_source(corner, start - late, end, None, 0.0, EDGE)
    ic_lines, coil_current = loopdeck.initial_conditions(start_state["op"], corner, start_state["vctrl"],
                                                         start_state["amplitude"])
    saved = " ".join(VECTORS.values())
    step = corner.tvco / steps
    analysis = f"save {saved}\ntran {step:.4e} {end:.4e} 0 {step:.4e} uic\nwrdata {name}.dat {saved}"
    deck = loopdeck.deck(corner, start_state["body"], start_state["band"], 1, reference, analysis, ic_lines,
                         coil_current, codes=start_state["codes"], klu=True)
    progress(f"{name}: {end * 1e9:.1f} ns, {steps} steps a cycle, reference's first edge at"
             f" {(start - late) * 1e9:.3f} ns", name)
    cpu = loopdeck.run(deck, name, folder)
    result = read_run(folder / f"{name}.dat", corner.vdd)
    result.update({"cpu_s": cpu, "wall_s": time.monotonic() - began, "late_s": late, "steps": steps,
                   "reference_start_s": start - late})
    progress(f"{name}: {result['wall_s'] / 60:.1f} minutes, {cpu:.0f} s CPU", name)
    return result


def read_run(path, vdd):
    """Edges and records of a twin run's waveforms."""
    data = waveform.read_wrdata(path, list(VECTORS))
    t = data["refi"][0]
    ref_edges = waveform.crossings(t, data["refi"][1], vdd / 2, "rise")
    div_edges = waveform.crossings(t, data["divck"][1], vdd / 2, "rise")
    if len(ref_edges) < 2 or len(div_edges) < 2:
        raise ValueError(f"{path}: {len(ref_edges)} reference and {len(div_edges)} divided edges")
    return {"t": t, "ref_edges": ref_edges, "div_edges": div_edges, "vctrl": data["vctrl"][1],
            "pump": data["pump"][1], "supply": data["supply"][1]}


def figures(on_time, late, vdd, cycles=CYCLES, charge_cycles=CHARGE_CYCLES):
    """The twins' own figures: the on-time run's count and power, each run's pump charge over
    the first charge_cycles, their phase errors and difference, and each cycle's charge."""
    times, on_errors, late_errors, difference = twin_difference(
        (on_time["ref_edges"], on_time["div_edges"]), (late["ref_edges"], late["div_edges"]), cycles, LATE)
    charges = {name: window_charge(run["t"], run["pump"], run["ref_edges"], charge_cycles)
               for name, run in (("on_time", on_time), ("late", late))}
    power = loopdeck.mean_power(on_time["t"], on_time["supply"], vdd, on_time["ref_edges"][0])
    per_cycle = {name: cycle_charges(run["t"], run["pump"], run["ref_edges"], cycles)
                 for name, run in (("on_time", on_time), ("late", late))}
    return {"count_err": count_error(on_time["ref_edges"], on_time["div_edges"], cycles),
            "charge_on_time": charges["on_time"], "charge_late": charges["late"],
            "charge_difference": charges["late"] - charges["on_time"], "power_w": power,
            "times": times, "on_errors": on_errors, "late_errors": late_errors, "difference": difference,
            "cycle_errors": np.concatenate([on_errors[:cycles], late_errors[:cycles]]),
            "cycle_charges": np.concatenate([per_cycle["on_time"], per_cycle["late"]])}


def save_track(path, result, model):
    """The twins' phase errors cycle by cycle, and the model's late less on-time response."""
    np.savetxt(path, np.column_stack([result["times"], result["on_errors"], result["late_errors"],
                                      result["difference"], model]),
               header="time from the first reference edge (s), on-time error (s), late error (s), late less on time (s),"
                      " the model's late less on time (s)")


def read_track(path):
    """Columns of save_track's file: times, on-time and late errors, the runs' and the model's
    late less on-time responses."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if rows.shape[1] != 5 or len(rows) < 2 or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: not five columns of cycle times and errors")
    return tuple(rows.T)
