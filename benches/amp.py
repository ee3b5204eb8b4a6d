"""rq_amp alone: threshold, decision delay, current, settling and the off state"""

import os
import pathlib
import re
import sys

import numpy as np

from cells import KIT
from measure import detector
from measure.corner import Corner
from measure.session import Session

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_LIBRARY = KIT / "libs.tech" / "combined" / "sky130.lib.spice"
CELLS = ["rq_bias", "rq_amp"]

# the specification's temperature range; each corner also runs at the other end
TEMPERATURE_ENDS_C = (-40.0, 125.0)
# the coarse ramp reaches past the thresholds of both temperature ends
RAMP_START_V = 0.40
RAMP_END_V = 0.76

# swing steps between the old threshold ramp's ends, each held long enough to settle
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

# rq_ctrl's amplitude search takes 10 reference cycles a bit (AMP_STEP_CYCLES), of which its
# output register and AMPHI's two-flop synchroniser take 3
SEARCH_STEP_CYCLES = 7

ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


def preamble(corner):
    """Header and netlist from signoff, or the kit's typical models for a hand run."""
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        return f".include {corner.header}\n.include {corner.netlist}\n"
    lines = [f".lib {KIT_LIBRARY} {corner.process}", f".temp {corner.temp:g}"]
    lines += [f".include {ROOT / 'spice' / (cell + '.spice')}" for cell in CELLS]
    return "\n".join(lines) + "\n"


def temperatures(own_c, ends=TEMPERATURE_ENDS_C):
    """The corner's own temperature first, then each end of the range that it is not."""
    return [own_c] + [end for end in ends if end != own_c]


def longest(delays):
    """The longest of {temperature: delay} with its temperature."""
    if not delays:
        raise ValueError("no delay was measured")
    temperature = max(delays, key=delays.get)
    return delays[temperature], temperature


def settle_cycles(settle_s, fref_hz):
    """A settling time in reference cycles."""
    if not (settle_s >= 0 and fref_hz > 0):
        raise ValueError(f"settling {settle_s!r} s or reference {fref_hz!r} Hz is not valid")
    return settle_s * fref_hz


def analysis_temperature(printed):
    """The temperature at which ngspice ran the last analysis in a session's output."""
    found = ANALYSIS_TEMP.findall(printed)
    if not found:
        raise RuntimeError("amp: ngspice printed no analysis temperature")
    return float(found[-1])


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


def step_commands(name):
    """Session commands for a swing step up at STEP_UP_S and back down at STEP_DOWN_S."""
    width = STEP_DOWN_S - STEP_UP_S - STEP_EDGE_S
    return [f"alter @vampl[pulse] = [ {LOW_V} {HIGH_V} {STEP_UP_S:.6e} {STEP_EDGE_S:.3e} {STEP_EDGE_S:.3e} "
            f"{width:.6e} 1 ]",
            f"tran {detector.STEP_S:.4e} {STEP_STOP_S:.6e} 0 {detector.STEP_S:.4e}",
            f"wrdata {name}.txt v(XAMP.DET) v(XAMP.REF) v(CK) v(AMPHI)",
            "destroy all"]


def steps(session, corner, name):
    """DET's settling and AMPHI's cycles after a swing step up and one down, and the
    temperature that they ran at."""
    wave = session.folder / f"{name}.txt"
    if wave.exists():
        wave.unlink()
    printed = session.send(step_commands(name))
    time, det, ref, ck, amphi = detector.read_waveform(wave, vectors=4)
    up = settle_time(time, det - ref, ck, corner.vdd, STEP_UP_S, STEP_DOWN_S)
    down = settle_time(time, det - ref, ck, corner.vdd, STEP_DOWN_S, STEP_STOP_S)
    up_cycles = decision_cycles(time, ck, amphi, corner.vdd, STEP_UP_S, True)
    down_cycles = decision_cycles(time, ck, amphi, corner.vdd, STEP_DOWN_S, False)
    return up, down, up_cycles, down_cycles, analysis_temperature(printed)


def off_state(session):
    """rq_amp's current and AMPHI's highest level with EN low and CK running, the tanks still
    (a swing that starts with EN low charges the held nodes through the followers for a while)."""
    start = OFF_S / 3
    printed = session.send(["alter vens dc = 0", "alter @vampl[pulse] = [ 0 0 1e-9 1e-9 1e-9 1 2 ]",
                            f"tran {detector.STEP_S:.4e} {OFF_S:.6e} 0 {detector.STEP_S:.4e}",
                            f"meas tran off_i avg i(VDDA) from={start:.6e} to={OFF_S:.6e}",
                            f"meas tran off_amphi max v(AMPHI) from={start:.6e} to={OFF_S:.6e}",
                            "destroy all"])
    return -detector.measured(printed, "off_i"), detector.measured(printed, "off_amphi")


def deck_text(text, corner):
    """The session's deck: the threshold deck with EN from a source that the off state lowers."""
    circuit = detector.circuit_text(text, corner.vdd, corner.fref,
                                    f"PULSE({RAMP_START_V} {RAMP_END_V} 40n 180n 1n 1 2)", en="ENS")
    return f"* rq_amp alone at both temperature ends\n{circuit}VENS ENS 0 {corner.vdd:g}\n.end\n"


def say(text):
    print(text, flush=True)


def main():
    signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    corner = Corner(signoff=signoff)
    folder = corner.folder if signoff else ROOT / "build" / "hand" / "amp_bench"
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    say(f"amp: corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, CK {corner.fref / 1e6:g} MHz")

    # threshold, delay and settling at the corner's temperature and the range's other ends, then
    # the off state at its own
    results = {}
    with Session(folder, "amp", deck_text(preamble(corner), corner)) as session:
        session.send(["set num_threads=1"])
        for temperature in temperatures(corner.temp):
            label = f"{temperature:g}".replace("-", "m")
            session.send([f"option temp={temperature:g}"])
            threshold, delay, current = detector.session_measure(session, corner.vdd, f"amp_{label}",
                                                                 RAMP_START_V, RAMP_END_V, say)
            up, down, up_cycles, down_cycles, ran = steps(session, corner, f"amp_steps_{label}")
            if abs(ran - temperature) > 1e-6:
                raise RuntimeError(f"amp: asked for {temperature:g} C, ngspice ran at {ran:g} C")
            say(f"amp: at {ran:g} C: threshold {threshold:.4f} V, AMPHI {delay * 1e9:.3f} ns after CK, "
                f"{current * 1e6:.2f} uA; DET settles {up * 1e9:.1f} ns up and {down * 1e9:.1f} ns down")
            results[temperature] = (threshold, delay, current, up, down, up_cycles, down_cycles)
        session.send([f"option temp={corner.temp:g}"])
        off_current, off_amphi = off_state(session)

    # the corner's own figures, as before
    threshold, delay, current, up, down, up_cycles, down_cycles = results[corner.temp]
    print(f"threshold_v = {threshold:.4f}")
    print(f"amp_ua = {current * 1e6:.2f}")
    print(f"settle_up_ns = {up * 1e9:.1f}")
    print(f"settle_down_ns = {down * 1e9:.1f}")
    print(f"amphi_up_cycles = {up_cycles}")
    print(f"amphi_down_cycles = {down_cycles}")
    print(f"amp_off_ua = {off_current * 1e6:.4f}")
    print(f"amphi_off_v = {off_amphi:.4f}")

    # each temperature's, and the longest delay and settling
    for temperature, (threshold, delay, _, up, down, _, _) in results.items():
        label = f"{temperature:g}".replace("-", "m")
        say(f"amp: {temperature:g} C: threshold {threshold:.4f} V, AMPHI {delay * 1e9:.3f} ns after CK, "
            f"DET settles in {settle_cycles(max(up, down), corner.fref):.2f} reference cycles")
        print(f"threshold_{label}c_v = {threshold:.4f}")
        print(f"amphi_delay_{label}c_ns = {delay * 1e9:.3f}")
    delay, delay_at = longest({temperature: result[1] for temperature, result in results.items()})
    settle, slowest = longest({temperature: max(result[3], result[4]) for temperature, result in results.items()})
    cycles = settle_cycles(settle, corner.fref)
    say(f"amp: the longest decision, {delay * 1e9:.3f} ns after CK, is at {delay_at:g} C")
    say(f"amp: DET settles in {cycles:.2f} reference cycles at {slowest:g} C, against the {SEARCH_STEP_CYCLES} "
        f"that rq_ctrl's search step gives the detector and comparator ({SEARCH_STEP_CYCLES / cycles:.2f} times)")
    print(f"amphi_delay_ns = {delay * 1e9:.3f}")
    print(f"amphi_delay_temp_c = {delay_at:g}")
    print(f"det_settle_cycles = {cycles:.2f}")
    print(f"search_step_cycles = {SEARCH_STEP_CYCLES}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"amp: {error}", file=sys.stderr)
        sys.exit(1)
