"""QVCO start-up mode bench"""

import math
import sys

import numpy as np

import measure
from measure.qvco_bench import AMPLITUDE_V, BAND, FIRST_STEP_S, bench_search, child_cpu_s, kick_commands, setting

# starts: Q delayed behind I by theta (90 is the wanted mode, 270 the other one)
THETAS_DEG = list(range(0, 360, 45))
# The slowest start (270 deg) settles by 7.98 ns at ss; each start's final lag over 13 to 16 ns is
# within 0.013 deg of the one over 22 to 25 ns (tt and ss, two samples each, on the extraction).
STOP_S = 16e-9
WINDOW_S = 3e-9
# 31 steps a cycle: 6 ps read the same final lag to 0.01 deg and start-up to 0.3 ns (one start
# at tt and one at ss, hand runs, schematic)
STEP_S = 10e-12
TOLERANCE_DEG = 10.0
RUNNING_V = 0.1

TANKS = ["ip", "in", "qp", "qn"]


def say(text):
    print(f"qvco_modes: {text}", flush=True)


def start_commands(theta_deg, data_path):
    """Session commands for one start: the kicks moved to theta, then a transient from the
    operating point, so the tail filter's nodes, the code lines and the bias start at their own
    levels. HOLD stays high and bypasses the tail filter, as in the VCO state where the
    oscillator starts."""
    return kick_commands(theta_deg, AMPLITUDE_V) + [
        f"tran {FIRST_STEP_S:g} {STOP_S:g} 0 {STEP_S:g}",
        f"wrdata {data_path} v(ip) v(in) v(qp) v(qn)", "destroy all"]


def settling_time(t, wave_i, wave_q, amplitude_i, amplitude_q):
    """Start of the run's tail in which every I cycle has Q lagging by 90 deg within the
    tolerance and both cores above half their final amplitude; NaN if the last cycle fails."""
    edges = measure.waveform.crossings(t, wave_i, 0.0, "rise")
    offsets = measure.waveform.edge_offsets(edges[:-1], measure.waveform.crossings(t, wave_q, 0.0, "rise"))
    count = len(offsets)
    lags = 360.0 * offsets / np.diff(edges)[:count]
    errors = (lags - 90.0 + 180.0) % 360.0 - 180.0

    # cycle by cycle
    bad = np.abs(errors) > TOLERANCE_DEG
    for index in range(count):
        inside = (t >= edges[index]) & (t <= edges[index + 1])
        bad[index] |= np.max(np.abs(wave_i[inside])) < 0.5 * amplitude_i
        bad[index] |= np.max(np.abs(wave_q[inside])) < 0.5 * amplitude_q
    if count == 0 or bad[-1]:
        return math.nan
    failing = np.nonzero(bad)[0]
    return edges[failing[-1] + 1] if len(failing) else edges[0]


def analyse(data_path):
    """Final lag of Q behind I, final amplitudes, settling time and frequency of one start."""
    waves = measure.waveform.read_wrdata(str(data_path), TANKS)
    t = waves["ip"][0]
    if t[-1] < 0.999 * STOP_S:
        raise RuntimeError(f"{data_path} stops at {t[-1]:.3e} s")
    wave_i = waves["ip"][1] - waves["in"][1]
    wave_q = waves["qp"][1] - waves["qn"][1]
    start = STOP_S - WINDOW_S
    final = t >= start
    amplitude_i = 0.5 * (wave_i[final].max() - wave_i[final].min())
    amplitude_q = 0.5 * (wave_q[final].max() - wave_q[final].min())
    if min(amplitude_i, amplitude_q) < RUNNING_V:
        return math.nan, amplitude_i, amplitude_q, math.nan, math.nan

    # lag and frequency over the last 3 ns
    lag = measure.waveform.lag_deg(t, wave_i, wave_q, 0.0, start=start)
    frequency = measure.waveform.frequency(t, wave_i, 0.0, start=start)
    startup = settling_time(t, wave_i, wave_q, amplitude_i, amplitude_q)
    return lag, amplitude_i, amplitude_q, startup, frequency


def main():
    folder, preamble, vdd, _ = setting()
    say(f"run folder {folder}, vdd {vdd} V, band {BAND[0] + 2 * BAND[1] + 4 * BAND[2]}")

    # the amplitude code that the calibration reaches in this band, and the eight starts in the
    # same session at that code
    began = child_cpu_s()
    session, code = bench_search(folder, preamble, vdd, say)
    try:
        for theta in THETAS_DEG:
            say(f"start {theta} deg: {STOP_S * 1e9:.0f} ns transient from the operating point")
            before = session.cpu_s()
            session.send(start_commands(theta, f"start_{theta:03d}.txt"))
            say(f"start {theta} deg: {(session.cpu_s() - before) / 60:.2f} CPU minutes")
    finally:
        session.close()
    say(f"the threshold, the search and the starts took {(child_cpu_s() - began) / 60:.2f} CPU minutes")

    # eight starts
    count = 0
    lags, startups = [], []
    for theta in THETAS_DEG:
        data_path = folder / f"start_{theta:03d}.txt"
        lag, amplitude_i, amplitude_q, startup, frequency = analyse(data_path)
        error = (lag - 90.0 + 180.0) % 360.0 - 180.0 if math.isfinite(lag) else math.nan
        good = math.isfinite(error) and abs(error) <= TOLERANCE_DEG
        count += good
        if not math.isfinite(lag):
            say(f"start {theta} deg: the oscillator does not run, amplitudes "
                f"{amplitude_i:.3f} and {amplitude_q:.3f} V")
            continue
        say(f"start {theta} deg: Q lags I by {lag:.2f} deg at {frequency / 1e9:.4f} GHz, "
            f"amplitudes {amplitude_i:.3f} and {amplitude_q:.3f} V, "
            f"{'I leads Q' if good else 'NOT I leading Q by 90 deg'}")
        print(f"final_lag_deg_{theta} = {lag:.3f}")
        lags.append(lag)
        if math.isfinite(startup):
            print(f"startup_ns_{theta} = {startup * 1e9:.3f}")
            startups.append(startup)
        else:
            say(f"start {theta} deg: never settles in the wanted mode")

    # summary
    say(f"I leads Q by 90 +- {TOLERANCE_DEG:.0f} deg in {count} of {len(THETAS_DEG)} starts at code {code}; "
        f"ngspice CPU {child_cpu_s() / 60:.2f} minutes in all")
    print(f"i_leads_q = {count}")
    if lags:
        print(f"lag_mean_deg = {np.mean(lags):.4f}")
    if len(startups) == len(THETAS_DEG):
        print(f"startup_ns = {max(startups) * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        say(f"failed: {error}")
        sys.exit(1)
