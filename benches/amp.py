"""rq_amp alone: threshold, decision delay, current, settling and the off state"""

import os
import pathlib
import sys

import numpy as np

from cells import KIT
from measure import detector
from measure.corner import Corner

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_LIBRARY = KIT / "libs.tech" / "combined" / "sky130.lib.spice"
CELLS = ["rq_bias", "rq_amp"]

# swing steps between the threshold ramp's ends, each held long enough to settle
LOW_V = detector.RAMP_START_V
HIGH_V = detector.RAMP_END_V
STEP_UP_S = 60e-9
STEP_DOWN_S = 200e-9
STEP_STOP_S = 360e-9
STEP_EDGE_S = 1e-9
# DET less REF at each decision within 2 mV of where it ends, about 2.5 mV of swing
SETTLE_TOL_V = 2e-3
# DET less REF is read this long before each CK rise, past the last edge's kickback
BEFORE_EDGE_S = 0.3e-9
OFF_S = 60e-9

STEP_CONTROL = """\
.control
set num_threads=1
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata {name}.txt v(XAMP.DET) v(XAMP.REF) v(CK) v(AMPHI)
.endc
.end
"""

OFF_CONTROL = """\
.control
set num_threads=1
tran {step:.4e} {stop:.6e} 0 {step:.4e}
meas tran off_i avg i(VDDA) from={start:.6e} to={stop:.6e}
meas tran off_amphi max v(AMPHI) from={start:.6e} to={stop:.6e}
.endc
.end
"""


def preamble(corner):
    """Header and netlist from signoff, or the kit's typical models for a hand run."""
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        return f".include {corner.header}\n.include {corner.netlist}\n"
    lines = [f".lib {KIT_LIBRARY} {corner.process}", f".temp {corner.temp:g}"]
    lines += [f".include {ROOT / 'spice' / (cell + '.spice')}" for cell in CELLS]
    return "\n".join(lines) + "\n"


def settle_time(time, difference, ck, vdd, start, end):
    """Time from start to the first CK rise after which DET less REF stays within the band
    of its value at the last rise before end, read just before each rise."""
    edges = detector.crossings(time, ck, vdd / 2)
    edges = edges[(edges > start) & (edges < end)]
    if edges.size < 3:
        raise RuntimeError("amp: fewer than three CK edges after the step")
    values = np.interp(edges - BEFORE_EDGE_S, time, difference)
    outside = np.nonzero(np.abs(values - values[-1]) > SETTLE_TOL_V)[0]
    if outside.size == 0:
        raise RuntimeError("amp: DET was already within its band at the first edge after the step")
    if outside[-1] >= edges.size - 2:
        raise RuntimeError(f"amp: DET had not settled {(end - start) * 1e9:.0f} ns after the step")
    return edges[outside[-1] + 1] - start


def decision_cycles(time, ck, amphi, vdd, start, level_high):
    """CK rises after start until AMPHI shows the new level."""
    edges = detector.crossings(time, ck, vdd / 2)
    edges = edges[edges > start]
    for count, edge in enumerate(edges, 1):
        after = np.interp(edge + 5e-9, time, amphi)
        if (after > vdd / 2) == level_high:
            return count
    raise RuntimeError("amp: AMPHI never took the new level after the step")


def steps(folder, text, corner):
    """DET's settling and AMPHI's cycles after a swing step up and one down."""
    shape = (f"PWL(0 {LOW_V} {STEP_UP_S:.6e} {LOW_V} {STEP_UP_S + STEP_EDGE_S:.6e} {HIGH_V} "
             f"{STEP_DOWN_S:.6e} {HIGH_V} {STEP_DOWN_S + STEP_EDGE_S:.6e} {LOW_V})")
    deck = ("* rq_amp settling: swing steps up and down\n"
            + detector.circuit_text(text, corner.vdd, corner.fref, shape)
            + STEP_CONTROL.format(step=detector.STEP_S, stop=STEP_STOP_S, name="amp_steps"))
    wave = folder / "amp_steps.txt"
    if wave.exists():
        wave.unlink()
    detector.run_deck(folder, "amp_steps", deck)
    time, det, ref, ck, amphi = detector.read_waveform(wave, vectors=4)
    up = settle_time(time, det - ref, ck, corner.vdd, STEP_UP_S, STEP_DOWN_S)
    down = settle_time(time, det - ref, ck, corner.vdd, STEP_DOWN_S, STEP_STOP_S)
    up_cycles = decision_cycles(time, ck, amphi, corner.vdd, STEP_UP_S, True)
    down_cycles = decision_cycles(time, ck, amphi, corner.vdd, STEP_DOWN_S, False)
    return up, down, up_cycles, down_cycles


def off_state(folder, text, corner):
    """rq_amp's current and AMPHI's highest level with EN low and CK running, the tanks still
    (a swing that starts with EN low charges the held nodes through the followers for a while)."""
    deck = ("* rq_amp with EN low\n"
            + detector.circuit_text(text, corner.vdd, corner.fref, "DC 0", en="VSS")
            + OFF_CONTROL.format(step=detector.STEP_S, stop=OFF_S, start=OFF_S / 3))
    log = detector.run_deck(folder, "amp_off", deck)
    return -detector.measured(log, "off_i"), detector.measured(log, "off_amphi")


def main():
    signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    corner = Corner(signoff=signoff)
    folder = corner.folder if signoff else ROOT / "build" / "hand" / "amp_bench"
    folder.mkdir(parents=True, exist_ok=True)
    text = preamble(corner)
    print(f"amp: corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, "
          f"CK {corner.fref / 1e6:g} MHz", flush=True)
    threshold, delay, current = detector.measure(folder, text, corner.vdd, corner.fref)
    up, down, up_cycles, down_cycles = steps(folder, text, corner)
    off_current, off_amphi = off_state(folder, text, corner)
    print(f"threshold_v = {threshold:.4f}")
    print(f"amphi_delay_ns = {delay * 1e9:.3f}")
    print(f"amp_ua = {current * 1e6:.2f}")
    print(f"settle_up_ns = {up * 1e9:.1f}")
    print(f"settle_down_ns = {down * 1e9:.1f}")
    print(f"amphi_up_cycles = {up_cycles}")
    print(f"amphi_down_cycles = {down_cycles}")
    print(f"amp_off_ua = {off_current * 1e6:.4f}")
    print(f"amphi_off_v = {off_amphi:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"amp: {error}", file=sys.stderr)
        sys.exit(1)
