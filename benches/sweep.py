"""Loop bandwidth over the reference range"""

import dataclasses
import math
import numbers

from model import loop

# the specification's reference range and its largest step
REFERENCE_LOW_HZ = 98e6
REFERENCE_HIGH_HZ = 102e6
REFERENCE_STEP_HZ = 0.25e6


def references(low=REFERENCE_LOW_HZ, high=REFERENCE_HIGH_HZ, step=REFERENCE_STEP_HZ):
    """References from low to high, both included, at most step apart and evenly spaced."""
    if not (0 < low < high and step > 0):
        raise ValueError(f"references from {low!r} to {high!r} Hz in steps of {step!r} Hz")
    count = math.ceil((high - low) / step * (1 - 1e-9))
    return [low + (high - low) * k / count for k in range(count + 1)]


def at_lock(params, fref, band, vctrl):
    """The loop locked at reference fref in band at vctrl: its Kvco (the curve's slope, and the
    loop's, which is that times the VCTRL step's immediate ratio), bandwidth and peaking."""
    moved = dataclasses.replace(params, fref=fref)
    static = loop.TuningCurve(*moved.bands[band]).slope(vctrl)
    kvco = loop.kvco_at(moved, band, vctrl)
    return {"fref": fref, "band": band, "vctrl": vctrl, "offset": vctrl - moved.vmid, "kvco_static": static,
            "kvco": kvco, "bw": loop.bandwidth_hz(moved, kvco), "peaking": loop.peaking_db(moved, kvco)}


def model_band(params, fref):
    """The band of the model's own lock point at fref (nearest f(VMID), one step at the window's
    edge), or None where it finds the target out of reach."""
    try:
        return loop.lock_point(params, fref)[0]
    except ValueError:
        return None


def _lock(params, fref, result):
    """Band and VCTRL from one co-simulation's result, or RuntimeError naming the reference."""
    name = f"{fref / 1e6:.2f} MHz"
    if result is None:
        raise RuntimeError(f"{name}: no co-simulation result")
    if isinstance(result, BaseException):
        raise RuntimeError(f"{name}: the co-simulation failed ({result})")
    if not isinstance(result, dict) or "band" not in result or "vctrl" not in result:
        raise RuntimeError(f"{name}: the co-simulation's result {result!r} has no band and VCTRL")
    band, vctrl = result["band"], result["vctrl"]
    if isinstance(band, bool) or not isinstance(band, numbers.Integral) or band not in params.bands:
        raise RuntimeError(f"{name}: band {band!r} is not one of the parameters' bands")
    if isinstance(vctrl, bool) or not isinstance(vctrl, numbers.Real) or not math.isfinite(vctrl):
        raise RuntimeError(f"{name}: VCTRL {vctrl!r}")
    return int(band), float(vctrl)


def rows(params, frefs, results):
    """at_lock at each reference with the band and VCTRL of its co-simulation.

    results: one per reference, in order, a dict with band and vctrl (V) or the exception its run
    raised. Every failed, missing or garbled result is named in one RuntimeError."""
    frefs, results = list(frefs), list(results)
    if not frefs:
        raise RuntimeError("no references")
    if len(results) != len(frefs):
        raise RuntimeError(f"{len(results)} co-simulation results for {len(frefs)} references")
    locks, failures = [], []
    for fref, result in zip(frefs, results):
        try:
            locks.append(_lock(params, fref, result))
        except RuntimeError as error:
            failures.append(str(error))
    if failures:
        raise RuntimeError(f"{len(failures)} of {len(frefs)} references without a lock: " + "; ".join(failures))
    return [at_lock(params, fref, band, vctrl) for fref, (band, vctrl) in zip(frefs, locks)]


def extremes(table):
    """The rows of least and greatest bandwidth and of greatest peaking, each the first such row."""
    if not table:
        raise ValueError("no rows")
    for row in table:
        for key in ("bw", "peaking"):
            if not math.isfinite(row[key]):
                raise ValueError(f"{row['fref'] / 1e6:.2f} MHz: {key} {row[key]!r}")
    least = min(table, key=lambda row: row["bw"])
    greatest = max(table, key=lambda row: row["bw"])
    peaking = max(table, key=lambda row: row["peaking"])
    return {"bw_min": least, "bw_max": greatest, "peaking_max": peaking}


def kvco_span(params, bands, half=0.3, count=61):
    """Least and greatest static Kvco (the curve's slope, Hz/V) over VMID +- half in the given
    bands, each as (value, band, vctrl), from count evenly spaced points a band."""
    bands = sorted(set(bands))
    if not bands or half <= 0 or count < 2:
        raise ValueError(f"bands {bands!r}, half-span {half!r} V, {count!r} points")
    found = []
    for band in bands:
        if band not in params.bands:
            raise ValueError(f"band {band!r}: not in the parameters")
        curve = loop.TuningCurve(*params.bands[band])
        for k in range(count):
            vctrl = params.vmid - half + 2 * half * k / (count - 1)
            found.append((curve.slope(vctrl), band, vctrl))
    return min(found), max(found)


def slice_q(frequency, pole, share):
    """A varactor slice's Q from its VCTRL step: Q = w Rb Cv (1 + Cv / Cc) with the bias pole
    1 / (2 pi Rb (Cc + Cv)) and the immediate share Cc / (Cc + Cv) gives Q = (f / pole) (1 - share)
    / share, the slices' average over the cycle and over the slices."""
    if not (frequency > 0 and 0 < share < 1 and pole > 0) or math.isinf(pole):
        raise ValueError(f"frequency {frequency!r} Hz, pole {pole!r} Hz, immediate share {share!r}")
    return frequency / pole * (1 - share) / share
