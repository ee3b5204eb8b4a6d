"""Loop model bench"""

# `model` measures the blocks at the corner (benches/characterise.py), writes the loop's
# parameters, runs the model and prints its figures, with the loop over the reference range at
# the bands of rq_ctrl's cold starts. The loop bench is benches/loop.py.

import argparse
import dataclasses
import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from measure.corner import Corner, signoff_source  # noqa: E402
import characterise  # noqa: E402
import sweep  # noqa: E402
from model import cosim, loop, noise  # noqa: E402
from model.params import BIAS_NOISE_KEYS, Params  # noqa: E402

GENERATOR = "benches/pll.py {mode} (benches/characterise.py) at corner {corner}, {cells}"
SWING_V = 0.3
NOISE_OFFSET_HZ = 1e6
# the reference sweep's co-simulations side by side: the model bench's cores
SWEEP_PROCESSES = 4


def say(text):
    print(f"pll: {text}", flush=True)


def parameters(fields, mode, folder, cells):
    """Params from the measured fields, written as JSON with the generator and the cells' views
    named."""
    fields = dict(fields, source=GENERATOR.format(mode=mode, corner=fields["corner"], cells=cells))
    params = Params.from_dict(fields)
    path = Path(folder) / f"params_{params.corner}.json"
    params.to_json(path)
    say(f"parameters in {path}")
    return params


def loop_figures(params):
    """Lock point, and bandwidth, peaking and phase margin there and at VMID -+ 0.3 V."""
    band, vctrl = loop.lock_point(params)
    kvco = loop.kvco_at(params, band, vctrl)
    figures = {"lock_band": band, "lock_vctrl_v": vctrl, "kvco_lock_mhz_v": kvco / 1e6,
               "bw_mhz": loop.bandwidth_hz(params, kvco) / 1e6, "peaking_db": loop.peaking_db(params, kvco),
               "phase_margin_deg": loop.phase_margin_deg(params, kvco)}
    for name, level in (("low", params.vmid - SWING_V), ("high", params.vmid + SWING_V)):
        gain = loop.kvco_at(params, band, level)
        figures[f"kvco_{name}_mhz_v"] = gain / 1e6
        figures[f"bw_{name}_mhz"] = loop.bandwidth_hz(params, gain) / 1e6
        figures[f"peaking_{name}_db"] = loop.peaking_db(params, gain)
    return figures, kvco


def print_measured(params, figures):
    """The measured parameters themselves."""
    print(f"icp_up_ua = {params.icp_up * 1e6:.3f}")
    print(f"icp_down_ua = {params.icp_down * 1e6:.3f}")
    print(f"leak_na = {params.leak * 1e9:.3f}")
    print(f"reset_pulse_ps = {params.reset_pulse * 1e12:.1f}")
    print(f"div_delay_ps = {params.div_delay * 1e12:.1f}")
    print(f"cvctrl_pf = {params.cvctrl * 1e12:.3f}")
    print(f"r_kohm = {params.r / 1e3:.3f}")
    print(f"c1_pf = {params.c1 * 1e12:.2f}")
    print(f"c2_pf = {params.c2 * 1e12:.3f}")
    print(f"vmid_v = {params.vmid:.4f}")
    print(f"hold_tau_ns = {params.hold_tau * 1e9:.1f}")
    print(f"hysteresis_mv = {params.hysteresis * 1e3:.2f}")
    print(f"kvco_step_ratio = {params.kvco_dynamic_ratio:.4f}")
    if math.isinf(params.varactor_pole):
        say("no slow part in the VCTRL step: varactor pole at infinity")
    else:
        print(f"varactor_pole_mhz = {params.varactor_pole / 1e6:.3f}")
    print(f"freq_tc_ppm_k = {params.freq_tc * 1e6:.2f}")
    for code, (volts, frequencies) in params.bands.items():
        print(f"f_vmid_b{code}_ghz = {np.interp(params.vmid, volts, frequencies) / 1e9:.5f}")
    print(f"tune_drift_ppm = {figures['tune_drift_ppm']:.1f}")
    print(f"halved_step_ppm = {figures['halved_step_ppm']:.1f}")


def print_bias_noise(params, figures):
    """rq_bias's noise on VB_VAR and the slices' gates, on the tail reference's filtered node and on
    the PTAT tap at 1 MHz, their pushing gains, and the phase noise each gives."""
    print(f"vb_var_node_nv = {figures['vb_var_node_nv']:.2f}")
    print(f"vb_var_gate_nv = {figures['vb_var_gate_nv']:.2f}")
    print(f"vb_var_flicker_share = {figures['vb_var_flicker_share']:.3f}")
    print(f"vb_var_gain_mhz_v = {figures['vb_var_gain'] / 1e6:.2f}")
    for name in ("nb_tail", "vptat"):
        print(f"{name}_node_nv = {figures[f'{name}_node_nv']:.3f}")
        print(f"{name}_flicker_share = {figures[f'{name}_flicker_share']:.3f}")
        print(f"{name}_gain_mhz_v = {figures[f'{name}_gain'] / 1e6:.3f}")
    for name in BIAS_NOISE_KEYS:
        print(f"pn_{name}_dbc = {10 * math.log10(float(noise.bias_free(params, name, [NOISE_OFFSET_HZ])[0])):.2f}")
    say("vb_var_*_nv: rq_bias's devices alone, nV/rtHz at 1 MHz on VB_VAR and on the slices' mean gate "
        "(.noise at the lock point's bias, oscillator at rest); vb_var_gain_mhz_v: from the mean gate against VCTRL "
        "to frequency, twin runs with VB_VAR loaded; nb_tail and vptat likewise on the tail filter's node NTF "
        "and the PTAT tap VPT2 inside rq_qvco, twin runs with NB_TAIL and VPTAT loaded; pn_*_dbc: "
        "free-running, an estimate")


def print_amplitude(figures):
    """rq_amp's threshold and the code that the search reaches in the bands it runs in, band 000's
    code elsewhere (the model), or in band 000 and the lock band (the loop)."""
    print(f"amp_threshold_v = {figures['amp_threshold_v']:.4f}")
    names = [f"amp_code_b{code}" for code in range(8)] if "amp_code_b0" in figures else ["amp_code_start",
                                                                                          "amp_code_lock"]
    for name in names:
        print(f"{name} = {figures[name]}")
    if "amp_searched" in figures:
        say(f"amp_code_b*: searched in bands {figures['amp_searched']}, band 000's code in the others; full tuning "
            f"curves in bands {figures['full_bands']}, the others at the window's ends and VMID")


def print_noise(params, figures):
    """The QVCO's phase noise by group at 1 MHz, each stage's edge jitter and the pump's noise."""
    for group in params.noise["qvco"]:
        print(f"pn_{group}_dbc = {10 * math.log10(float(noise.oscillator_free(params, [NOISE_OFFSET_HZ], group)[0])):.2f}")
    print(f"isf_steps_per_cycle = {1 / (figures['qvco_frequency'] * figures['isf_step_s']):.1f}")
    for name, entry in params.noise["edges"].items():
        print(f"edge_{name}_fs = {math.sqrt(entry['white_s2']) * 1e15:.2f}")
    print(f"pump_on_white_a2_hz = {figures['pump_on_white']:.4e}")
    print(f"pump_on_flicker_1mhz_a2_hz = {figures['pump_on_flicker_1mhz']:.4e}")
    print(f"pump_off_white_a2_hz = {figures['pump_off_white']:.4e}")
    print(f"pump_share = {noise.pump_share(params):.5f}")
    say("pn_*_dbc: the QVCO's groups free-running at 1 MHz, from the ISF (kicks at isf_steps_per_cycle) and the "
        "devices' .noise; edge_*_fs: each stage's white edge jitter, frozen .noise at each crossing over its slope; "
        "pump_*: its output noise current with both currents on and both off, .noise at the lock point's VCTRL; "
        "every one an estimate")


def lock_time(params, folder):
    """lock_us from the logic's co-simulation with the model."""
    return cosim.cold_start_lock_us(params, str(folder))


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Parts:
    """Wall minutes and child CPU of each part of a bench, logged as each ends."""

    def __init__(self):
        self.began = time.monotonic()
        self.cpu = child_cpu()
        self.first = self.began, self.cpu

    def total(self):
        return (time.monotonic() - self.first[0]) / 60, (child_cpu() - self.first[1]) / 60

    def done(self, name):
        now, cpu = time.monotonic(), child_cpu()
        say(f"{name}: {(now - self.began) / 60:.1f} minutes, {cpu - self.cpu:.0f} s CPU of child processes")
        self.began, self.cpu = now, cpu


def reference_sweep(params, folder):
    """The band that rq_ctrl picks and the VCTRL where the loop locks, from a cold start in
    co-simulation at each reference of the range, and the loop's figures there."""
    frefs = sweep.references()
    runs = [(dataclasses.replace(params, fref=fref), Path(folder) / "sweep" / f"fref_{fref / 1e6:06.2f}")
            for fref in frefs]
    say(f"sweep: {len(frefs)} references from {frefs[0] / 1e6:.2f} to {frefs[-1] / 1e6:.2f} MHz, a cold start "
        f"each in co-simulation, {SWEEP_PROCESSES} side by side, in {Path(folder) / 'sweep'}")
    sys.stdout.flush()
    results = cosim.cold_starts(runs, SWEEP_PROCESSES)
    for fref, result in zip(frefs, results):
        if isinstance(result, BaseException):
            say(f"sweep: {fref / 1e6:.2f} MHz failed: {result}")
    table = sweep.rows(params, frefs, results)
    walls = [result["wall_s"] for result in results]
    say(f"sweep: each cold start {min(walls):.1f} to {max(walls):.1f} s of wall time")
    return table


def print_sweep(params, table):
    """The sweep's extremes as figures, and a line a reference."""
    worst = sweep.extremes(table)
    print(f"bw_min_mhz = {worst['bw_min']['bw'] / 1e6:.4f}")
    print(f"bw_max_mhz = {worst['bw_max']['bw'] / 1e6:.4f}")
    print(f"peaking_max_db = {worst['peaking_max']['peaking']:.4f}")
    for name, row in worst.items():
        print(f"{name}_fref_mhz = {row['fref'] / 1e6:.2f}")
        print(f"{name}_band = {row['band']}")
        print(f"{name}_vctrl_v = {row['vctrl']:.4f}")
    say("bw_min_mhz, bw_max_mhz and peaking_max_db: the loop over the references below, each at the band and the "
        "VCTRL of its cold start in co-simulation (rq_ctrl's RTL against the model)")
    for row in table:
        say(f"sweep {row['fref'] / 1e6:6.2f} MHz: band {row['band']}, VCTRL {row['vctrl']:.4f} V "
            f"(VMID {row['offset']:+.4f} V), Kvco {row['kvco_static'] / 1e6:.1f} static {row['kvco'] / 1e6:.1f} loop "
            f"MHz/V, bw {row['bw'] / 1e6:.4f} MHz, peaking {row['peaking']:.4f} dB")
    differs = 0
    for row in table:
        band = sweep.model_band(params, row["fref"])
        if band != row["band"]:
            differs += 1
            picked = "finds it out of reach" if band is None else f"picks band {band}"
            say(f"sweep {row['fref'] / 1e6:6.2f} MHz: the model's lock point (nearest f(VMID)) {picked}, the "
                f"co-simulation band {row['band']}")
    if not differs:
        say("sweep: the model's lock point (nearest f(VMID)) picks the co-simulation's band at every reference")

    # Kvco where the sweep locks, over VMID -+ 0.3 V; the slices' pole against the crossover
    low, high = sweep.kvco_span(params, [row["band"] for row in table], SWING_V)
    print(f"kvco_span_min_mhz_v = {low[0] / 1e6:.1f}")
    print(f"kvco_span_max_mhz_v = {high[0] / 1e6:.1f}")
    say(f"kvco_span_*: the tuning curves' slope over VMID -+ {SWING_V:g} V in the bands the sweep locks in, least "
        f"in band {low[1]} at {low[2]:.3f} V, greatest in band {high[1]} at {high[2]:.3f} V")
    crossover = max(loop.crossover_hz(dataclasses.replace(params, fref=row["fref"]), row["kvco"]) for row in table)
    print(f"crossover_max_mhz = {crossover / 1e6:.4f}")
    if math.isinf(params.varactor_pole):
        say("no slow part in the VCTRL step: no varactor pole, so no slice Q estimate from it")
    else:
        print(f"pole_over_crossover = {params.varactor_pole / crossover:.2f}")
        print(f"varactor_q_est = {sweep.slice_q(params.ratio * params.fref, params.varactor_pole, params.kvco_dynamic_ratio):.1f}")
        say("varactor_q_est: (f / pole) (1 - share) / share from the VCTRL step at the lock point, the slices' "
            "average over the cycle; an estimate")


def model_mode(folder):
    parts = Parts()
    fields, figures = characterise.measure("model")
    params = parameters(fields, "model", folder, signoff_source())
    parts.done("blocks measured")
    results, kvco = loop_figures(params)
    if results["lock_band"] != figures["lock_band_search"]:
        say(f"the model's lock point is band {results['lock_band']}, the characterisation's search gave band "
            f"{figures['lock_band_search']}")

    # jitter by source
    budget = noise.jitter_budget(params, kvco)
    for name, value in budget.items():
        if name not in ("total", "linear_sum"):
            print(f"jitter_{name}_ps = {value * 1e12:.4f}")
    print(f"jitter_ps = {budget['total'] * 1e12:.4f}")
    print(f"jitter_linear_ps = {budget['linear_sum'] * 1e12:.4f}")
    say("jitter is an estimate from .noise and impulse sensitivity, 10 kHz to 50 MHz at the CMOS outputs, the root "
        "sum of squares of the sources above, which are uncorrelated")

    # loop at the lock point and at VMID -+ 0.3 V
    print(f"lock_band = {results['lock_band']}")
    print(f"lock_vctrl_v = {results['lock_vctrl_v']:.4f}")
    print(f"kvco_lock_mhz_v = {results['kvco_lock_mhz_v']:.2f}")
    print(f"bw_mhz = {results['bw_mhz']:.4f}")
    print(f"peaking_db = {results['peaking_db']:.4f}")
    print(f"phase_margin_deg = {results['phase_margin_deg']:.2f}")
    for name in ("low", "high"):
        print(f"kvco_{name}_mhz_v = {results[f'kvco_{name}_mhz_v']:.2f}")
        print(f"bw_{name}_mhz = {results[f'bw_{name}_mhz']:.4f}")
        print(f"peaking_{name}_db = {results[f'peaking_{name}_db']:.4f}")
    # the step's static gain against the curve's slope at the lock point
    curve_slope = kvco / params.kvco_dynamic_ratio
    print(f"kvco_curve_lock_mhz_v = {curve_slope / 1e6:.2f}")
    print(f"kvco_step_static_mhz_v = {figures['kvco_static'] / 1e6:.2f}")
    scaled = kvco * figures["kvco_static"] / curve_slope
    print(f"bw_step_static_mhz = {loop.bandwidth_hz(params, scaled) / 1e6:.4f}")
    print(f"peaking_step_static_db = {loop.peaking_db(params, scaled):.4f}")
    say("bw_step_static_mhz and peaking_step_static_db: the lock point's Kvco scaled to the step's static gain, "
        "a cross-check of the tuning curve's slope")
    print_measured(params, figures)
    print_amplitude(figures)
    print_noise(params, figures)
    print_bias_noise(params, figures)
    parts.done("model at the lock point")

    # cold start with the logic
    print(f"lock_us = {lock_time(params, folder):.3f}")
    parts.done("cold start")

    # the references of the range, each at the band and VCTRL of its own cold start
    print_sweep(params, reference_sweep(params, folder))
    parts.done("reference sweep")
    for name, (wall, cpu) in figures["parts"].items():
        say(f"part {name}: {wall:.2f} minutes, {cpu:.2f} CPU minutes")
    wall, cpu = parts.total()
    print(f"bench_wall_min = {wall:.2f}")
    print(f"bench_cpu_min = {cpu:.2f}")
    say("bench_*_min: this bench's wall minutes and the CPU minutes of its child processes, at this corner")
    return 0


def main():
    parser = argparse.ArgumentParser(description="the loop model's bench")
    parser.add_argument("mode", choices=("model",))
    arguments = parser.parse_args()
    corner = Corner(signoff=True)
    say(f"{arguments.mode} at corner {corner.name}, run folder {corner.folder}")
    status = model_mode(corner.folder)
    say(f"CPU of child processes {child_cpu():.0f} s")
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        say(f"failed: {error}")
        sys.exit(1)
