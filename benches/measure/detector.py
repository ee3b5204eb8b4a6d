"""rq_amp's threshold in volts of single-ended tank swing"""

import pathlib
import re
import subprocess

import numpy as np

F_TANK_HZ = 3.2e9
# the ramp: from well below the threshold to well above it, slow beside the detector; the
# thresholds lie within 0.52 to 0.59 V over the corners and eight samples (`make amp`), so the
# ramp's ends leave more than ten of the samples' 8 to 9 mV sigma on each side
RAMP_START_V = 0.42
RAMP_END_V = 0.70
RAMP_S = 0.28e-6
# then a fine ramp around the coarse reading: 2 mV a decision
FINE_BELOW_V = 0.02
FINE_ABOVE_V = 0.02
FINE_RAMP_S = 0.2e-6
# the bias and the held nodes settle, and CK clears the latch's power-up state, before the ramp
SETTLE_S = 40e-9
# 12 steps a tank cycle: 9 to 50 steps read the same threshold on the fine ramp, 8 and 6 steps
# read it 2 and 4 mV high (tt, hand runs)
STEP_S = 1 / F_TANK_HZ / 12
EDGE_S = 100e-12
# One session runs a coarse ramp over the thresholds of every corner and sample, then a fine one.
# The coarse ramp at 2 mV/ns reads 0 to 24 mV above the threshold: its 20 mV decisions and about
# 7 ns of the held node's lag. The fine ramp starts 33 mV below that reading, where the held node
# has settled from the operating point by the time the ramp nears the threshold.
SESSION_START_V = 0.47
SESSION_END_V = 0.65
COARSE_RATE_V_S = 2e6
FINE_RATE_V_S = 0.2e6
FINE_START_BELOW_V = 0.033
FINE_SPAN_V = 0.038
FINE_MARGIN_V = 0.008
FINE_ATTEMPTS = 4

CIRCUIT = """\
{preamble}
* supply, rq_amp's own to read its current; enable through 1 kOhm
VDD VDD 0 {vdd}
VDDA VDDA 0 {vdd}
VSS VSS 0 0
XREN {en} EN VSS sky130_fd_pr__res_high_po w=1 l=3

* bias
XBIAS VDD VSS EN NB_TAIL NB_CML NB_CP VMID VB_VAR VB_BUF VB_DIV VPTAT VAMP rq_bias

* amplitude
VAMPL AMPL 0 {amplitude}
* four quadrature tank nodes around VDD, each through 0.2 kOhm of kit resistor
BIP SIP 0 V = {vdd} + v(AMPL) * sin(2 * pi * {f:.6e} * time)
BIN SIN 0 V = {vdd} - v(AMPL) * sin(2 * pi * {f:.6e} * time)
BQP SQP 0 V = {vdd} - v(AMPL) * cos(2 * pi * {f:.6e} * time)
BQN SQN 0 V = {vdd} + v(AMPL) * cos(2 * pi * {f:.6e} * time)
XRIP SIP IP VSS sky130_fd_pr__res_high_po w=2 l=1
XRIN SIN IN VSS sky130_fd_pr__res_high_po w=2 l=1
XRQP SQP QP VSS sky130_fd_pr__res_high_po w=2 l=1
XRQN SQN QN VSS sky130_fd_pr__res_high_po w=2 l=1

* reference clock: CMOS edges through 1 kOhm
VCKS CKS 0 PULSE(0 {vdd} {ck_delay:.6e} {edge:.3e} {edge:.3e} {ck_high:.6e} {ck_period:.6e})
XRCK CKS CK VSS sky130_fd_pr__res_high_po w=1 l=3

XAMP VDDA VSS IP IN QP QN CK EN AMPHI VB_BUF VAMP NB_CML rq_amp
* rq_ctrl's input and its wire
CLOAD AMPHI VSS 5f
.options method=trap
"""

RAMP_CONTROL = """\
.control
set num_threads=1
tran {step:.4e} {stop:.6e} 0 {step:.4e}
meas tran amp_i avg i(VDDA) from={t0:.6e} to={stop:.6e}
wrdata {name}.txt v(AMPL) v(CK) v(AMPHI)
.endc
.end
"""

FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|singular matrix",
                     re.IGNORECASE | re.MULTILINE)


def circuit_text(preamble, vdd, fref_hz, amplitude, en="VDD"):
    """Bias, tank sources, CK and rq_amp; amplitude is VAMPL's source text, en EN's driver."""
    period = 1 / fref_hz
    return CIRCUIT.format(preamble=preamble.rstrip("\n"), vdd=f"{vdd:g}", en=en,
                          amplitude=amplitude, f=F_TANK_HZ, ck_delay=period / 4, edge=EDGE_S,
                          ck_high=period / 2 - EDGE_S, ck_period=period)


def deck_text(preamble, vdd, fref_hz, name, start_v=RAMP_START_V, end_v=RAMP_END_V,
              ramp_s=RAMP_S):
    """The threshold deck for one corner: the amplitude held, then a linear ramp."""
    stop = SETTLE_S + ramp_s
    ramp = f"PWL(0 {start_v:.5f} {SETTLE_S:.6e} {start_v:.5f} {stop:.6e} {end_v:.5f})"
    return ("* rq_amp threshold: quadrature tank sines with a rising amplitude\n"
            + circuit_text(preamble, vdd, fref_hz, ramp)
            + RAMP_CONTROL.format(step=STEP_S, stop=stop, t0=SETTLE_S, name=name))


def run_deck(folder, name, deck):
    """Run one deck in batch mode and return its log; any ngspice error raises."""
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", "-o", str(log_path), str(deck_path)], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = log_path.read_text() if log_path.is_file() else ""
    if result.returncode != 0 or FAILURE.search(log):
        tail = "\n".join(log.splitlines()[-15:])
        raise RuntimeError(f"amp: ngspice failed on {name} (exit {result.returncode})\n{tail}")
    return log


def measured(log, name):
    """A measure's value from an ngspice log; a missing one raises."""
    found = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not found:
        raise RuntimeError(f"amp: the log holds no {name}")
    return float(found.group(1))


def read_waveform(path, vectors=3):
    """Time and each vector from ngspice's wrdata file (time, amplitude, CK and AMPHI here)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuntimeError(f"amp: waveform {path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RuntimeError(f"amp: waveform {path} is garbled: {error}") from None
    # wrdata writes a time column before each vector
    if data.shape[0] < 2 or data.shape[1] != 2 * vectors:
        raise RuntimeError(f"amp: waveform {path} has {data.shape[1]} columns, not {2 * vectors}")
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"amp: waveform {path} holds values that are not numbers")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RuntimeError(f"amp: waveform {path}: time does not rise")
    return (time, *(data[:, 2 * k + 1] for k in range(vectors)))


def crossings(time, values, level):
    """Times at which values rise through level, linearly interpolated."""
    above = values >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def threshold_from(time, amplitude, ck, amphi, vdd, start_s):
    """The amplitude at which AMPHI first rose after start_s, and AMPHI's delay after CK.

    AMPHI must be low at start_s, once CK has cleared the latch's power-up state, and rise once
    the amplitude passes the threshold; the comparator decides on CK's rising edge, so the
    threshold is read halfway between the amplitudes at the last two CK rises before AMPHI's.
    """
    half = vdd / 2
    if not time[0] <= start_s < time[-1]:
        raise RuntimeError(f"amp: start {start_s:g} s lies outside the waveform")
    if np.interp(start_s, time, amphi) >= half:
        raise RuntimeError("amp: AMPHI is already high at the start")
    rises = crossings(time, amphi, half)
    rises = rises[rises > start_s]
    if rises.size == 0:
        raise RuntimeError(f"amp: AMPHI never rose up to an amplitude of {amplitude[-1]:.3f} V")
    edges = crossings(time, ck, half)
    edges = edges[edges <= rises[0]]
    if edges.size < 2:
        raise RuntimeError("amp: AMPHI rose before two CK edges")
    # the threshold lies between the last decision below it and the first above it
    below, above = np.interp(edges[-2:], time, amplitude)
    return float((below + above) / 2), float(rises[0] - edges[-1])


def ramp(folder, preamble, vdd, fref_hz, name, start_v, end_v, ramp_s):
    """One ramp's threshold, AMPHI's delay after CK and rq_amp's current over the ramp."""
    print(f"amp: deck {folder / name}.sp, ramp {start_v:.4f} to {end_v:.4f} V over "
          f"{ramp_s * 1e6:g} us, CK {fref_hz / 1e6:g} MHz", flush=True)
    wave = folder / f"{name}.txt"
    if wave.exists():
        wave.unlink()
    log = run_deck(folder, name, deck_text(preamble, vdd, fref_hz, name, start_v, end_v, ramp_s))
    current = -measured(log, "amp_i")
    time, amplitude, ck, amphi = read_waveform(wave)
    threshold, delay = threshold_from(time, amplitude, ck, amphi, vdd, SETTLE_S)
    print(f"amp: threshold {threshold:.4f} V, AMPHI {delay * 1e9:.2f} ns after CK, "
          f"{current * 1e6:.1f} uA", flush=True)
    return threshold, delay, current


def measure(folder, preamble, vdd, fref_hz, name="amp"):
    """Threshold (V of swing) from a coarse ramp and a fine one around it, AMPHI's delay after
    CK (s) and rq_amp's current (A) over the coarse ramp."""
    # resolve it: ngspice runs in the folder, and a relative deck path would not be found there
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not (vdd > 0 and fref_hz > 0):
        raise ValueError(f"amp: supply {vdd!r} or reference {fref_hz!r} is not positive")
    coarse, delay, current = ramp(folder, preamble, vdd, fref_hz, name, RAMP_START_V,
                                  RAMP_END_V, RAMP_S)
    fine, _, _ = ramp(folder, preamble, vdd, fref_hz, f"{name}_fine", coarse - FINE_BELOW_V,
                      coarse + FINE_ABOVE_V, FINE_RAMP_S)
    return fine, delay, current


def session_deck(preamble, vdd, fref_hz, en="VDD"):
    """The threshold deck for a session: the amplitude a PULSE source that each ramp alters."""
    return ("* rq_amp threshold: quadrature tank sines with a rising amplitude\n"
            + circuit_text(preamble, vdd, fref_hz, f"PULSE({SESSION_START_V} {SESSION_END_V} {SETTLE_S:.6e} "
                                                    f"{(SESSION_END_V - SESSION_START_V) / COARSE_RATE_V_S:.6e} 1e-9 1 2)", en)
            + ".end\n")


def ramp_commands(name, start_v, end_v, rate_v_s):
    """Session commands for one ramp: the amplitude held at start_v while the bias and held
    nodes settle, then rising at rate_v_s to end_v, with rq_amp's current over the ramp."""
    ramp_s = (end_v - start_v) / rate_v_s
    stop = SETTLE_S + ramp_s
    return [f"alter @vampl[pulse] = [ {start_v:.5f} {end_v:.5f} {SETTLE_S:.6e} {ramp_s:.6e} 1e-9 1 2 ]",
            f"tran {STEP_S:.4e} {stop:.6e} 0 {STEP_S:.4e}",
            f"meas tran amp_i avg i(VDDA) from={SETTLE_S:.6e} to={stop:.6e}",
            f"wrdata {name}.txt v(AMPL) v(CK) v(AMPHI)",
            "destroy all"]


def session_ramp(session, vdd, name, start_v, end_v, rate_v_s):
    """One ramp in a session: its threshold, AMPHI's delay after CK and rq_amp's current."""
    wave = session.folder / f"{name}.txt"
    if wave.exists():
        wave.unlink()
    printed = session.send(ramp_commands(name, start_v, end_v, rate_v_s))
    current = -measured(printed, "amp_i")
    threshold, delay = threshold_from(*read_waveform(wave), vdd, SETTLE_S)
    return threshold, delay, current


def session_measure(session, vdd, name="amp", start_v=SESSION_START_V, end_v=SESSION_END_V, say=print):
    """Threshold (V of swing), AMPHI's delay after CK at it (s) and rq_amp's current (A) over
    the fine ramp, in a session whose deck is session_deck's.

    A coarse ramp at 2 mV/ns finds the threshold to within its 20 mV decisions and its lag; a
    fine one at 0.2 mV/ns then reads it to 2 mV a decision, as the fine deck of measure() does.
    The held node is still settling from the operating point at the fine ramp's start, so a
    reading less than FINE_MARGIN_V above it, a fine ramp that starts above the threshold, or one
    that ends below it moves the ramp and runs again.
    """
    coarse, _, _ = session_ramp(session, vdd, name, start_v, end_v, COARSE_RATE_V_S)
    say(f"amp: coarse ramp {start_v:.3f} to {end_v:.3f} V at {COARSE_RATE_V_S / 1e6:g} mV/ns reads "
        f"{coarse:.4f} V")
    low = coarse - FINE_START_BELOW_V
    for attempt in range(1, FINE_ATTEMPTS + 1):
        high = low + FINE_SPAN_V
        label = f"{name}_fine" if attempt == 1 else f"{name}_fine{attempt}"
        try:
            threshold, delay, current = session_ramp(session, vdd, label, low, high, FINE_RATE_V_S)
        except RuntimeError as error:
            if "already high" in str(error):
                low -= FINE_SPAN_V - 2 * FINE_MARGIN_V
            elif "never rose" in str(error):
                low += FINE_SPAN_V - 2 * FINE_MARGIN_V
            else:
                raise
            say(f"amp: the fine ramp missed the threshold ({error}); it moves to start at {low:.4f} V")
            continue
        if threshold - low < FINE_MARGIN_V:
            low -= 2 * FINE_MARGIN_V
            say(f"amp: the fine ramp read {threshold:.4f} V, too near its start; it moves to start at "
                f"{low:.4f} V")
            continue
        say(f"amp: fine ramp {low:.4f} to {high:.4f} V reads {threshold:.4f} V, AMPHI "
            f"{delay * 1e9:.2f} ns after CK, {current * 1e6:.1f} uA")
        return threshold, delay, current
    raise RuntimeError(f"amp: no fine ramp of {FINE_ATTEMPTS} held the threshold near {coarse:.4f} V")


def threshold_v(folder, preamble, vdd, fref_hz, name="amp"):
    """rq_amp's threshold at the corner, in V of single-ended swing on all four tank nodes, from
    a coarse and a fine ramp in one ngspice session."""
    from measure.session import Session

    # resolve it: ngspice runs in the folder, and a relative deck path would not be found there
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not (vdd > 0 and fref_hz > 0):
        raise ValueError(f"amp: supply {vdd!r} or reference {fref_hz!r} is not positive")
    print(f"amp: session {folder / name}.sp, CK {fref_hz / 1e6:g} MHz", flush=True)
    session = Session(folder, name, session_deck(preamble, vdd, fref_hz))
    try:
        session.send(["set num_threads=1"])
        return session_measure(session, vdd, name, say=lambda text: print(text, flush=True))[0]
    finally:
        session.close()
