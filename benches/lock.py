# Whole loop on transistors

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import waveform  # noqa: E402
from measure.corner import Corner  # noqa: E402
from measure.lock import lock_figures, phase_error_track, track_agreement  # noqa: E402
from measure.loopdeck import (  # noqa: E402
    CELLS, PRE_SKIP, STEPS_PER_CYCLE, deck, initial_conditions, mean_power, netlist,
    operating_point, reference_source, run, tune)

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import edges  # noqa: E402
from model.params import Params  # noqa: E402

SETTLE = 0.3e-6
STEP = 0.5e-9
AFTER = 1.0e-6
LAST_CYCLES = 20


def main_run(corner, body, band, vctrl, final, folder, codes):
    op = operating_point(corner, body, band, 1, folder, codes=codes, vctrl=vctrl)
    _, amplitude, div_edges, buffer_delay, _, _ = final
    if len(div_edges) < 2:
        raise SystemExit("lock: the divider gave fewer than two edges in the pre-run")
    ic_lines, coil_current = initial_conditions(op, corner, vctrl, amplitude)
    end = SETTLE + AFTER
    first = div_edges[0] - buffer_delay
    reference = reference_source(corner, first, end, SETTLE, STEP)
    step = corner.tvco / STEPS_PER_CYCLE
    vectors = "v(ref) v(xpll.refi) v(divck) v(xpll.vctrl) i(vdd)"
    analysis = (f"save {vectors}\n"
                f"tran {step:.4e} {end:.4e} 0 {step:.4e} uic\n"
                f"wrdata lock.dat {vectors}")
    seconds = run(deck(corner, body, band, 1, reference, analysis, ic_lines, coil_current, codes=codes),
                  "lock", folder)
    return seconds


def figures(corner, folder):
    data = waveform.read_wrdata(folder / "lock.dat", ["ref", "refi", "divck", "vctrl", "supply"])
    t = data["refi"][0]
    ref_edges = waveform.crossings(t, data["refi"][1], corner.vdd / 2, "rise")
    div_edges = waveform.crossings(t, data["divck"][1], corner.vdd / 2, "rise")
    result = lock_figures(ref_edges, div_edges, last=LAST_CYCLES)
    power = mean_power(t, data["supply"][1], corner.vdd, ref_edges[-LAST_CYCLES - 1])
    times, error = phase_error_track(ref_edges, div_edges)
    before = error[(times > SETTLE - 0.2e-6) & (times < SETTLE)]
    return result, power, before, data["vctrl"][1][-1]


def start_frequency(folder, band):
    """The oscillator's frequency in the last pre-run of the band, where the main run starts."""
    for tag in (f"band{band}_refine", f"band{band}_set"):
        path = folder / f"pre_{tag}.dat"
        if path.is_file():
            data = waveform.read_wrdata(path, ["ip", "in", "divck", "ref", "refi", "vctrl"])
            t = data["ip"][0]
            keep = t >= PRE_SKIP
            return waveform.frequency(t[keep], data["ip"][1][keep] - data["in"][1][keep], 0.0)
    raise SystemExit(f"lock: no pre-run of band {band} in {folder}")


def model_agreement(corner, folder, band, params_path):
    """The model against the main run, cycle by cycle, with the same reference step: started
    from the run's start (band, the last pre-run's frequency, the first phase error), and
    started one cycle before the step from the run's phase error and its frequency over the
    four cycles before. Returns the first's largest difference before the step (s) and both
    largest differences after it (% of the step)."""
    params = Params.from_json(params_path)
    data = waveform.read_wrdata(folder / "lock.dat", ["ref", "refi", "divck", "vctrl", "supply"])
    t = data["refi"][0]
    ref_edges = waveform.crossings(t, data["refi"][1], corner.vdd / 2, "rise")
    div_edges = waveform.crossings(t, data["divck"][1], corner.vdd / 2, "rise")
    times, errors = phase_error_track(ref_edges, div_edges)
    before = int(np.count_nonzero(times < SETTLE))
    if before < 5:
        raise SystemExit(f"lock: {before} cycles before the step, need 5")
    after = len(times) - before + 2

    # from the run's start
    start = {"band": band, "phase_error": float(errors[0]),
             "freq_offset": start_frequency(folder, band) - corner.target}
    _, model = edges.phase_step_response(params, step=STEP, cycles=after, start=start, before=before)
    before_s, after_pct = track_agreement(model, errors, before, STEP)

    # from the run's state one cycle before the step
    slope = (errors[before - 1] - errors[before - 5]) / (times[before - 1] - times[before - 5])
    state = {"band": band, "phase_error": float(errors[before - 1]),
             "freq_offset": corner.target / (1 + slope) - corner.target}
    _, model = edges.phase_step_response(params, step=STEP, cycles=after, start=state, before=1)
    _, state_pct = track_agreement(model, errors[before - 1:], 1, STEP)
    return before_s, after_pct, state_pct


def print_agreement(figures):
    before_s, after_pct, state_pct = figures
    print(f"model_before_step_ps = {before_s * 1e12:.2f}")
    print(f"model_after_step_pct = {after_pct:.2f}")
    print(f"model_from_step_state_pct = {state_pct:.2f}")
    print("lock: the model_ figures are the loop model against this run, cycle by cycle, from the run's "
          "start and from its state one cycle before the step", flush=True)


def main():
    parser = argparse.ArgumentParser(description="closed loop on transistors at one corner")
    parser.add_argument("--stand-in", default="", help="comma-separated cells run as behaviour")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/lock"))
    parser.add_argument("--model", required=True,
                        help="the loop model's parameters (JSON): the amplitude code of each band, and the "
                             "model to run from the same start")
    parser.add_argument("--band", type=int, help="with --model: the band of a run already made, which is read, not run")
    parser.add_argument("--presets", action="store_true", help="the pre-runs and the preset alone, no main run")
    parser.add_argument("--drawn", action="append", default=[], metavar="CELL=NETLIST",
                        help="run a cell from its extracted netlist in place of its schematic")
    arguments = parser.parse_args()
    if arguments.band is not None:
        if not arguments.model:
            raise SystemExit("lock: --band reads a run already made and needs --model")
        corner = Corner()
        folder = Path(arguments.folder).resolve()
        print_agreement(model_agreement(corner, folder, arguments.band, arguments.model))
        return
    stand_ins = {c for c in arguments.stand_in.split(",") if c}
    unknown = stand_ins - set(CELLS)
    if unknown:
        raise SystemExit(f"lock: no such cell {sorted(unknown)}")
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = Corner()
    print(f"lock: corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, fref"
          f" {corner.fref / 1e6:g} MHz, behaviour for {sorted(stand_ins) or 'no cell'}", flush=True)
    drawn = dict(item.split("=", 1) for item in arguments.drawn)
    for cell, path in drawn.items():
        print(f"lock: {cell} from {path}", flush=True)
    body = netlist(corner, stand_ins, drawn)
    codes = list(Params.from_json(arguments.model).amp_codes)
    print(f"lock: amplitude codes {codes} from {arguments.model}", flush=True)
    band, vctrl, kvco, final, cpu = tune(corner, body, folder, codes=codes)
    if arguments.presets:
        print(f"lock: presets alone, ngspice CPU {cpu:.0f} s", flush=True)
        return
    cpu += main_run(corner, body, band, vctrl, final, folder, codes)
    result, power, before, vctrl_end = figures(corner, folder)
    print(f"band = {band}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"vctrl_end_v = {vctrl_end:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"pre_step_error_ps = {np.mean(before) * 1e12:.2f}")
    print(f"offset_ps = {result['offset_ps']:.2f}")
    print(f"wander_ps = {result['wander_ps']:.3f}")
    print(f"freq_err_ppm = {result['freq_err_ppm']:.3f}")
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"lock: ngspice CPU {cpu:.0f} s", flush=True)
    print_agreement(model_agreement(corner, folder, band, arguments.model))


if __name__ == "__main__":
    main()
