"""QVCO quadrature and coupling figures"""

import math
import os
import pathlib
import sys

import numpy as np

import re

from measure import qvco_bench, waveform
from measure.tank import quadrature_error, spacings
from measure.waveform import phasor

DECK = pathlib.Path(__file__).resolve().parent / "qvco_quad.sp"
START_S = 16e-9
# the search's trials: the deck's own start (.ic 0.1 V apart) at 31 steps a cycle, read over the
# last 2 ns of 8 ns
TRIAL_STOP_S = 8e-9
TRIAL_STEP_S = 10e-12
NAMES = [
    "ip", "in", "qp", "qn", "ck0", "ck90", "ck180", "ck270",
    "gip", "gin", "gqp", "gqn", "sip", "sin", "sqp", "sqn",
]


def coupling(gate, cross, quad, source):
    """Embedded phase shift phi in degrees and coupling ratio m of one core, from phasors.

    gate, cross, quad and source are the fundamental phasors of the core's differential gate
    voltage, the two tank voltages coupled to its gates (its own tank, inverted, through CCC and
    the other core's through CQC) and its differential source voltage. The gate voltage is split
    into real shares of the cross and the quadrature input; m is the quadrature share over the
    cross share, each weighted by its input's amplitude. The source node is capacitive only (CS,
    the MOS part and the tails' junctions), so the drain current leads the source voltage by
    90 deg; phi is then how far the drain current leads the gate voltage: 90 deg plus the phase
    of the source voltage against the gate voltage.
    """
    matrix = np.array([[cross.real, quad.real], [cross.imag, quad.imag]])
    if abs(np.linalg.det(matrix)) < 1e-6 * abs(cross) * abs(quad):
        raise ValueError("the cross and quadrature inputs are in phase, so the gate drive cannot be split")
    share_cross, share_quad = np.linalg.solve(matrix, [gate.real, gate.imag])
    if not share_cross > 0:
        raise ValueError(f"the cross share of the gate drive is {share_cross:.3f}, not positive")
    m = share_quad * abs(quad) / (share_cross * abs(cross))
    phi = 90.0 + math.degrees(np.angle(source / gate))
    return phi, m


def margin(phi, m):
    """sin(2 phi) - m: positive where I leading Q is the only stable mode."""
    return math.sin(math.radians(2 * phi)) - m


def peak_stress(data, start):
    """Largest |Vds| and |Vgd| of the four core devices after start."""
    t = data["ip"][0]
    keep = t >= start
    vds = vgd = 0.0
    for drain, gate, source in (("ip", "gip", "sip"), ("in", "gin", "sin"), ("qp", "gqp", "sqp"), ("qn", "gqn", "sqn")):
        vd = data[drain][1][keep]
        vds = max(vds, float(np.max(np.abs(vd - data[source][1][keep]))))
        vgd = max(vgd, float(np.max(np.abs(data[gate][1][keep] - vd))))
    return vds, vgd


def say(text):
    print(f"qvco_quad: {text}", flush=True)


def main():
    folder = qvco_bench.run_folder("qvco_quad")
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    except ValueError:
        print("qvco_quad: SIGNOFF_VDD is not a number", file=sys.stderr)
        return 1

    # the code that the calibration reaches in band 011, then the deck's measurement there with
    # HOLD low as in the locked loop
    preamble = qvco_bench.setting("qvco_quad")[1]
    code, printed = qvco_bench.deck_session(folder, DECK, preamble, vdd, say, TRIAL_STOP_S, TRIAL_STEP_S)
    for line in printed.splitlines():
        if re.match(r"^\s*(qvco_ma|buf_ma)\s*=", line):
            print(line.strip())
    figures(folder, vdd)
    say(f"ngspice CPU {qvco_bench.child_cpu_s() / 60:.2f} minutes in all")
    return 0


def figures(folder, vdd):
    """The quadrature, coupling and stress figures from the run in folder."""
    data = waveform.read_wrdata(os.path.join(folder, "quad"), NAMES)
    t = data["ip"][0]
    if t[-1] < START_S + 3e-9:
        raise ValueError(f"the run ends at {t[-1]:g} s, before the reading window")

    # tank phases from the differential voltages
    i = data["ip"][1] - data["in"][1]
    q = data["qp"][1] - data["qn"][1]
    frequency = waveform.frequency(t, i, 0.0, START_S)
    tank = spacings(i, q, -i, -q, t, 0.0, START_S)
    print(f"qvco_quad: {frequency / 1e9:.4f} GHz, tank spacings " + " ".join(f"{s:.2f}" for s in tank))
    print(f"quad_err_deg = {quadrature_error(tank):.3f}")

    # buffer outputs
    outputs = [data[name][1] for name in ("ck0", "ck90", "ck180", "ck270")]
    out = spacings(*outputs, t, vdd / 2, START_S)
    print("qvco_quad: output spacings " + " ".join(f"{s:.2f}" for s in out))
    print(f"out_err_deg = {quadrature_error(out):.3f}")

    # coupling in each core
    def tone(v):
        return phasor(t, v, frequency, START_S)

    vi, vq = tone(i), tone(q)
    results = []
    for core, gate, source, cross, quad in (
        ("I", data["gip"][1] - data["gin"][1], data["sip"][1] - data["sin"][1], -vi, -vq),
        ("Q", data["gqp"][1] - data["gqn"][1], data["sqp"][1] - data["sqn"][1], -vq, vi),
    ):
        phi, m = coupling(tone(gate), cross, quad, tone(source))
        results.append((phi, m))
        print(f"qvco_quad: core {core} phi {phi:.2f} deg, m {m:.3f}, margin {margin(phi, m):.3f}")
    print(f"phi_deg = {np.mean([phi for phi, _ in results]):.2f}")
    print(f"m = {np.mean([m for _, m in results]):.3f}")
    print(f"coupling_margin = {min(margin(phi, m) for phi, m in results):.3f}")

    # amplitude and device stress
    print(f"f_ghz = {frequency / 1e9:.4f}")
    print(f"amplitude_v = {abs(vi) / 2:.3f}")
    vds, vgd = peak_stress(data, START_S)
    print(f"vds_peak_v = {vds:.3f}")
    print(f"vgd_peak_v = {vgd:.3f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"qvco_quad: {error}", file=sys.stderr)
        sys.exit(1)
