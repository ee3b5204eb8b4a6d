"""Loop bench"""

import argparse
import math
import os
import resource
import shutil
import sys
import time
from concurrent import futures
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402
import settling  # noqa: E402
import twins  # noqa: E402
from measure import lock  # noqa: E402
from measure.corner import Corner, signoff_source  # noqa: E402
from model import edges, loop  # noqa: E402
from model.params import Params  # noqa: E402

GENERATOR = "benches/loop.py (benches/characterise.py) at corner {corner}, {cells}"
# ngspice runs at once inside this bench, its block measurements included
PROCESSES = 2
# Both twins start as soon as the preset is ready, beside the settling run: in the whole CI run
# of 4ec8cb8 the late run waited 4 minutes for the settling run at ss, and the bench took 26.3
# minutes, past the 25 that a run may take.
RUN_PROCESSES = 3
HALVED_FIGURES = ("correction_share", "agree_pct", "bw_fit_mhz", "damping_fit", "charge_difference_fc")


def say(text):
    print(f"loop: {text}", flush=True)


class Runner(characterise.Runner):
    """The block measurements' runner, PROCESSES runs at once."""

    def __init__(self, folder, limit=PROCESSES):
        super().__init__(folder, limit)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(function, *arguments):
    """A function's result with its wall and ngspice CPU seconds, taken in the process that runs
    it, one task at a time."""
    began, cpu = time.monotonic(), os.times()
    result = function(*arguments)
    after = os.times()
    spent = after.children_user + after.children_system - cpu.children_user - cpu.children_system
    return result, time.monotonic() - began, spent


def log_minutes(name, wall, cpu):
    say(f"{name}: {wall / 60:.1f} minutes wall, {cpu / 60:.1f} minutes CPU")


def parameters(fields, folder, cells):
    """Params from the measured fields, written as JSON with the generator and the cells' views
    named."""
    params = Params.from_dict(dict(fields, source=GENERATOR.format(corner=fields["corner"], cells=cells)))
    path = Path(folder) / f"params_{params.corner}.json"
    params.to_json(path)
    say(f"parameters in {path}")
    return params


def aligned_offset(params):
    """The divided clock's locked offset from the pump's measured currents, reset pulse and
    leakage: where an aligned cycle's net charge is cancelled."""
    q0 = (params.icp_up - params.icp_down) * params.reset_pulse + params.leak / params.fref
    return q0, lock.locked_offset(q0, params.icp_up, params.icp_down)


def model_twins(params, band, vctrl, on_error, late_error, cycles):
    """The loop model from the twins' preset, once with each run's first phase error: both
    errors at the first cycles + 1 reference edges, and the late less the on-time (s)."""
    period = 1 / params.fref
    tracks = []
    for error in (on_error, late_error):
        model = edges.Loop(params, band=band, vctrl=vctrl, phase_error=error)
        # the model's first reference edge comes half a period in
        references, divided = model.advance((cycles + 1) * period)
        times, errors = edges.pair_edges(references, divided, period)
        expected = (np.arange(cycles + 1) + 0.5) * period
        if len(times) < cycles + 1 or np.max(np.abs(times[:cycles + 1] - expected)) > 1e-3 * period:
            raise RuntimeError(f"the model from a first error of {error * 1e12:.1f} ps lost a divided edge")
        tracks.append(errors[:cycles + 1])
    return tracks[0], tracks[1], tracks[1] - tracks[0]


def step_fit(times, difference, step):
    """Bandwidth (Hz), damping, delay (s) and rms residual (s) of a second-order loop with a
    delay, fitted to a step response."""
    natural, damping, delay, rms = lock.fit_error_response(times, difference, step)
    return lock.closed_loop_bandwidth(natural, damping) / (2 * math.pi), damping, delay, rms


def twin_figures(params, state, on_time, late, offset):
    """Every figure of a twin pair, from the runs and the model from the same preset."""
    found = twins.figures(on_time, late, state["corner"].vdd)
    share_of = lock.correction_share(found["charge_difference"], params.icp_up, twins.LATE, twins.CHARGE_CYCLES)
    _, _, model = model_twins(params, state["band"], state["vctrl"], found["on_errors"][0], found["late_errors"][0],
                              twins.CYCLES)
    bandwidth, damping, delay, rms = step_fit(found["times"], found["difference"], twins.LATE)
    model_bandwidth, model_damping, model_delay, model_rms = step_fit(found["times"], model, twins.LATE)
    gain, zero = lock.charge_offset(found["cycle_errors"], found["cycle_charges"])
    found.update({
        "correction_sign": lock.correction_sign(found["charge_difference"], params.rising),
        "correction_share": share_of, "agree_pct": lock.agreement_pct(model, found["difference"], twins.LATE),
        "model_difference": model, "bw_fit_mhz": bandwidth / 1e6, "damping_fit": damping,
        "delay_fit_ns": delay * 1e9, "fit_rms_ps": rms * 1e12, "model_bw_fit_mhz": model_bandwidth / 1e6,
        "model_damping_fit": model_damping, "model_delay_fit_ns": model_delay * 1e9,
        "model_fit_rms_ps": model_rms * 1e12, "charge_difference_fc": found["charge_difference"] * 1e15,
        "pump_gain_ua": gain * 1e6, "charge_offset_ps": zero * 1e12, "offset_s": offset})
    return found


def print_twins(params, state, found):
    """The twins' rows, then what explains them."""
    print(f"count_err = {found['count_err']:d}")
    print(f"count_cycles = {twins.CYCLES:d}")
    print(f"correction_sign = {found['correction_sign']:d}")
    print(f"correction_share = {found['correction_share']:.4f}")
    print(f"agree_pct = {found['agree_pct']:.3f}")
    print(f"power_mw = {found['power_w'] * 1e3:.3f}")
    say(f"count_err over {twins.CYCLES} cycles, power_mw: the on-time run; correction_sign and correction_share: "
        f"the pump's output charge over the first {twins.CHARGE_CYCLES} cycles, late run less on-time run, against "
        f"{twins.CHARGE_CYCLES} x icp_up x {twins.LATE * 1e12:.0f} ps; agree_pct: the model's late less on-time "
        f"response against the runs', over {twins.CYCLES} cycles; {twins.RUN}")

    # charge and pump
    print(f"charge_on_time_fc = {found['charge_on_time'] * 1e15:.2f}")
    print(f"charge_late_fc = {found['charge_late'] * 1e15:.2f}")
    print(f"charge_difference_fc = {found['charge_difference_fc']:.2f}")
    print(f"icp_up_ua = {params.icp_up * 1e6:.2f}")
    print(f"icp_down_ua = {params.icp_down * 1e6:.2f}")
    print(f"pump_mismatch_pct = {200 * (params.icp_up - params.icp_down) / (params.icp_up + params.icp_down):.2f}")
    print(f"reset_pulse_ps = {params.reset_pulse * 1e12:.1f}")
    print(f"leak_na = {params.leak * 1e9:.2f}")
    print(f"locked_offset_ps = {found['offset_s'] * 1e12:.2f}")
    print(f"charge_offset_ps = {found['charge_offset_ps']:.2f}")
    print(f"pump_gain_ua = {found['pump_gain_ua']:.2f}")
    say("locked_offset_ps: where the pump's measured mismatch over the reset pulse and its leakage leave no net "
        "charge, the twins' start; charge_offset_ps and pump_gain_ua: a line through each cycle's charge against "
        "its phase error, both runs")

    # preset and step response
    print(f"preset_band = {state['band']:d}")
    print(f"preset_vctrl_v = {state['vctrl']:.4f}")
    print(f"preset_freq_ppm = {state['preset_ppm']:.1f}")
    print(f"preset_window_ppm = {state['window_ppm']:.1f}")
    print(f"preset_runs = {len(state['pre_runs']):d}")
    model_error = loop.curves(params)[state["band"]](state["vctrl"]) / (params.ratio * params.fref) - 1
    print(f"model_preset_freq_ppm = {model_error * 1e6:.1f}")
    print(f"first_error_on_time_ps = {found['on_errors'][0] * 1e12:.2f}")
    print(f"first_error_late_ps = {found['late_errors'][0] * 1e12:.2f}")
    print(f"second_error_on_time_ps = {found['on_errors'][1] * 1e12:.2f}")
    print(f"mean_error_on_time_ps = {np.mean(found['on_errors'][1:]) * 1e12:.2f}")
    print(f"step_start_ps = {found['difference'][0] * 1e12:.2f}")
    print(f"step_left_10_ps = {found['difference'][10] * 1e12:.2f}")
    print(f"step_left_end_ps = {found['difference'][-1] * 1e12:.2f}")
    print(f"model_step_left_10_ps = {found['model_difference'][10] * 1e12:.2f}")
    print(f"model_step_left_end_ps = {found['model_difference'][-1] * 1e12:.2f}")
    print(f"common_excursion_ps = {np.max(np.abs(found['on_errors'][1:] - found['offset_s'])) * 1e12:.2f}")
    print(f"bw_fit_mhz = {found['bw_fit_mhz']:.4f}")
    print(f"damping_fit = {found['damping_fit']:.4f}")
    print(f"delay_fit_ns = {found['delay_fit_ns']:.3f}")
    print(f"fit_rms_ps = {found['fit_rms_ps']:.3f}")
    print(f"model_bw_fit_mhz = {found['model_bw_fit_mhz']:.4f}")
    print(f"model_damping_fit = {found['model_damping_fit']:.4f}")
    print(f"model_delay_fit_ns = {found['model_delay_fit_ns']:.3f}")
    print(f"model_fit_rms_ps = {found['model_fit_rms_ps']:.3f}")
    kvco = loop.kvco_at(params, state["band"], state["vctrl"])
    print(f"model_kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"model_bw_mhz = {loop.bandwidth_hz(params, kvco) / 1e6:.4f}")
    print(f"model_peaking_db = {loop.peaking_db(params, kvco):.4f}")
    say("preset_freq_ppm: the last pre-run's frequency taken to the preset along the fit's slope; "
        "common_excursion_ps: the on-time run's largest distance from the locked offset after its first cycle, "
        "whose divided edge comes early from the tanks' start; *_fit: a second-order "
        "loop with a delay fitted to each late less on-time response; model_bw_mhz: the model's linear loop at the preset")


def loop_mode(folder):
    folder = Path(folder)
    began, cpu = time.monotonic(), child_cpu()
    characterise.Runner = Runner
    fields, figures = characterise.measure("loop")
    params = parameters(fields, folder, signoff_source())
    print(f"amp_threshold_v = {figures['amp_threshold_v']:.4f}")
    print(f"amp_code_start = {figures['amp_code_start']}")
    print(f"amp_code_lock = {figures['amp_code_lock']}")
    log_minutes("blocks measured", time.monotonic() - began, child_cpu() - cpu)

    # the settling run beside the twins' preset, then both twins beside the settling run
    began = time.monotonic()
    band, vctrl = loop.lock_point(params)
    q0, offset = aligned_offset(params)
    say(f"twins: band {band}, VCTRL {vctrl:.4f} V, locked offset {offset * 1e12:.2f} ps from an aligned cycle's "
        f"{q0 * 1e15:+.2f} fC (the pump's mismatch over its reset pulse, and its leakage)")
    folder_twins = folder / "twins"
    folder_twins.mkdir(exist_ok=True)
    shutil.copy(folder / ".spiceinit", folder_twins / ".spiceinit")
    sys.stdout.flush()
    with futures.ProcessPoolExecutor(max_workers=RUN_PROCESSES) as pool:
        settle_job = pool.submit(timed, settling.settling_run, Corner().name, params, str(folder))
        state, *preset_time = pool.submit(timed, twins.preset, Corner().name, band, vctrl, str(folder_twins),
                                          params).result()
        jobs = {name: pool.submit(timed, twins.run, state, offset, late, name)
                for name, late in (("on_time", 0.0), ("late", twins.LATE))}
        settled, *settle_time = settle_job.result()
        runs = {name: job.result() for name, job in jobs.items()}

    # settling figures
    print(f"wander_ps = {settled['wander_ps']:.4f}")
    print(f"freq_err_ppm = {settled['freq_err_ppm']:.4f}")
    print(f"settling_offset_ps = {settled['locked_offset_ps']:.2f}")
    say(f"wander_ps and freq_err_ppm: {settling.SETTLING}; settling_offset_ps: its locked offset, for the twins' start")

    # twin figures
    found = twin_figures(params, state, runs["on_time"][0], runs["late"][0], offset)
    twins.save_track(folder_twins / "track.dat", found, found["model_difference"])
    print_twins(params, state, found)

    # minutes
    log_minutes("settling run", *settle_time)
    log_minutes("preset", *preset_time)
    for name, (_, wall, spent) in runs.items():
        log_minutes(f"{name} run", wall, spent)
    log_minutes("runs, side by side", time.monotonic() - began, settle_time[1] + preset_time[1]
                + sum(spent for _, _, spent in runs.values()))
    return 0


def halving_change(normal, halved):
    """The twins' figures at the normal largest time step and at half of it, and the change."""
    for name, figures in (("normal", normal), ("halved", halved)):
        for key in HALVED_FIGURES + ("steps",):
            if key not in figures:
                raise ValueError(f"{name} runs: no {key}")
            value = figures[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} runs: {key} is {value!r}")
    if halved["steps"] != 2 * normal["steps"]:
        raise ValueError(f"{normal['steps']} and {halved['steps']} steps a cycle: the second is not twice the first")
    changes = {}
    for key in HALVED_FIGURES:
        changes[f"{key}_normal"] = normal[key]
        changes[f"{key}_halved"] = halved[key]
        changes[f"{key}_change"] = halved[key] - normal[key]
    return changes


def halved_mode(folder, params_path):
    """The twins at the normal largest time step and at half of it, from one preset and one
    parameters file: a convergence check run by hand in the loop bench's environment."""
    params = Params.from_json(params_path)
    corner = Corner(signoff=True)
    if params.corner != corner.name:
        raise ValueError(f"{params_path} was fitted at {params.corner}, the environment is set for {corner.name}")
    folder = Path(folder) / "halved"
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ["SIGNOFF_DIR"]) / ".spiceinit"
    if init.is_file():
        shutil.copy(init, folder / ".spiceinit")
    band, vctrl = loop.lock_point(params)
    _, offset = aligned_offset(params)
    steps = {"normal": twins.loopdeck.STEPS_PER_CYCLE, "halved": 2 * twins.loopdeck.STEPS_PER_CYCLE}
    say(f"twins from {params_path} at {steps['normal']} and {steps['halved']} steps a cycle")
    state, wall, spent = timed(twins.preset, corner.name, band, vctrl, str(folder), params)
    log_minutes("preset", wall, spent)

    # both pairs, two runs at a time, the normal pair first
    sys.stdout.flush()
    with futures.ProcessPoolExecutor(max_workers=PROCESSES) as pool:
        jobs = {(size, name): pool.submit(timed, twins.run, state, offset, late, f"{name}_{size}", twins.CYCLES,
                                          count)
                for size, count in steps.items() for name, late in (("on_time", 0.0), ("late", twins.LATE))}
        runs = {key: job.result() for key, job in jobs.items()}
    figures = {}
    for size, count in steps.items():
        found = twin_figures(params, state, runs[(size, "on_time")][0], runs[(size, "late")][0], offset)
        twins.save_track(folder / f"track_{size}.dat", found, found["model_difference"])
        figures[size] = dict(found, steps=count)
    for name, value in halving_change(figures["normal"], figures["halved"]).items():
        print(f"{name} = {value:.4f}")
    for (size, name), (_, wall, spent) in runs.items():
        log_minutes(f"{name} run, {size} step", wall, spent)
    say(f"every figure from the twin runs at corner {corner.name}; _normal at {steps['normal']} steps a cycle, "
        f"_halved at {steps['halved']}, _change halved minus normal")
    return 0


def main():
    parser = argparse.ArgumentParser(description="the loop bench: settling run and twin transistor runs")
    parser.add_argument("--halved", metavar="PARAMS_JSON",
                        help="by hand: the twins at the normal and at half the largest time step from this"
                             " parameters file, instead of the bench")
    arguments = parser.parse_args()
    corner = Corner(signoff=True)
    say(f"corner {corner.name}, run folder {corner.folder}")
    if arguments.halved:
        status = halved_mode(corner.folder, arguments.halved)
    else:
        status = loop_mode(corner.folder)
    say(f"CPU of child processes {child_cpu():.0f} s")
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        say(f"failed: {error}")
        sys.exit(1)
