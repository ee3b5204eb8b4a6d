"""PFD and pump: dead zone, reset pulse, pump currents, phase window"""

import os
import sys

import numpy as np

import measure
from measure.charge import cycle_charges

NAMES = ["iprobe", "ref_source", "div_source", "reset_b", "vctrl", "up", "down", "phok"]
WARMUP_CYCLES = 3
ZERO_PS = 0.5
SMALL_PS = 200.0
LARGE_PS = 500.0

# comparisons of the dead zone's pattern, then of each of the phase window's two ramps
PATTERN_CYCLES = 27
RAMP_CYCLES = 32
# PHOK changes within this time after a comparison ends (the flip-flop's clock to Q, with margin)
LATCH_WINDOW_NS = 1.0
# a ramp must reach this far below and above the trip
UNDER = 0.7
OVER = 1.3


def nearest_offsets(ref_edges, sig_edges):
    """Per reference edge, the nearest signal edge on either side minus the reference edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    sig_edges = np.asarray(sig_edges, dtype=float)
    if len(ref_edges) == 0 or len(sig_edges) == 0:
        raise ValueError("no edges to pair")
    index = np.clip(np.searchsorted(sig_edges, ref_edges), 1, len(sig_edges) - 1)
    before = sig_edges[index - 1]
    after = sig_edges[index]
    if len(sig_edges) == 1:
        before = after = np.full_like(ref_edges, sig_edges[0])
    return np.where(np.abs(after - ref_edges) < np.abs(before - ref_edges), after, before) - ref_edges


def pump_response(offsets, charges, warmup=WARMUP_CYCLES):
    """Offset charge, up and down currents, and each small offset's share of its ideal charge.

    offsets are DIV after REF in seconds per cycle (positive: REF leads, the pump sources).
    Returns (q0, i_up, i_down, small) with small a list of (offset, gain).
    """
    offsets = np.asarray(offsets, dtype=float)[warmup:]
    charges = np.asarray(charges, dtype=float)[warmup:]
    if len(offsets) != len(charges):
        raise ValueError("one charge per offset is needed")

    # charge at zero offset, away from the large offsets' after-effects
    zero = np.abs(offsets) < ZERO_PS * 1e-12
    zero[1:] &= np.abs(offsets[:-1]) <= SMALL_PS * 1e-12
    if np.count_nonzero(zero) < 2:
        raise ValueError("fewer than two cycles at zero offset")
    q0 = float(np.mean(charges[zero]))

    # currents from the large offsets
    up = offsets > LARGE_PS * 1e-12
    down = offsets < -LARGE_PS * 1e-12
    if not np.any(up) or not np.any(down):
        raise ValueError("no large offset of each sign")
    i_up = float(np.mean((charges[up] - q0) / offsets[up]))
    i_down = float(np.mean((charges[down] - q0) / offsets[down]))
    if not (i_up > 0 and i_down > 0):
        raise ValueError(f"pump currents of the wrong sign: up {i_up:g} A, down {i_down:g} A")

    # share of the ideal charge at small offsets
    small = []
    for offset, charge in zip(offsets, charges):
        if ZERO_PS * 1e-12 <= abs(offset) <= SMALL_PS * 1e-12:
            current = i_up if offset > 0 else i_down
            small.append((float(offset), float((charge - q0) / (current * offset))))
    if not small:
        raise ValueError("no small offsets")
    return q0, i_up, i_down, small


def small_signal_currents(small, i_up, i_down):
    """Least-squares slopes of charge against offset over the small offsets of each sign, in A.

    Returns (up, down), both positive for a pump that sources on REF leading.
    """
    slopes = []
    for sign, current in ((1, i_up), (-1, i_down)):
        offsets = np.array([offset for offset, _ in small if sign * offset > 0])
        if len(offsets) < 2:
            raise ValueError("two small offsets of each sign are needed for a slope")
        charges = np.array([gain * offset * current for offset, gain in small if sign * offset > 0])
        slopes.append(float(np.sum(offsets * charges) / np.sum(offsets * offsets)))
    return slopes[0], slopes[1]


def dead_zone(small):
    """Largest |offset| whose charge is below half the ideal charge; 0 when none is."""
    short = [abs(offset) for offset, gain in small if gain < 0.5]
    return max(short) if short else 0.0


def low_widths(t, v, level):
    """Widths of the low pulses of v (falling to the next rising crossing)."""
    falls = measure.waveform.crossings(t, v, level, "fall")
    rises = measure.waveform.crossings(t, v, level, "rise")
    widths = []
    for fall in falls:
        later = rises[rises > fall]
        if len(later):
            widths.append(later[0] - fall)
    if not widths:
        raise ValueError("no low pulse")
    return np.array(widths)


def high_pulses(t, v, level):
    """Start and width of each whole high pulse of v (rising to the next falling crossing)."""
    rises = measure.waveform.crossings(t, v, level, "rise")
    falls = measure.waveform.crossings(t, v, level, "fall")
    starts, widths = [], []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            starts.append(rise)
            widths.append(later[0] - rise)
    if not widths:
        raise ValueError("no high pulse")
    return np.array(starts), np.array(widths)


def levels_after(t, v, level, starts, widths):
    """v's level (True above level) after each pulse: midway from its end to the next pulse's
    start, and one LATCH_WINDOW_NS past the end of the last. Raises when a reading lies past the
    record."""
    starts = np.asarray(starts, dtype=float)
    ends = starts + np.asarray(widths, dtype=float)
    reads = np.append((ends[:-1] + starts[1:]) / 2, ends[-1] + LATCH_WINDOW_NS * 1e-9)
    if reads[-1] > t[-1]:
        raise ValueError("the record ends before PHOK's last reading")
    return np.interp(reads, t, v) > level


def phok_trip(widths, levels):
    """The pulse width at which PHOK falls: midway between the longest pulse that left it high
    and the shortest that took it low. Raises unless every pulse below the trip left it high and
    every one above took it low, with at least one of each."""
    widths = np.asarray(widths, dtype=float)
    levels = np.asarray(levels, dtype=bool)
    if widths.shape != levels.shape or widths.ndim != 1:
        raise ValueError("one PHOK level per pulse width is needed")
    if not np.any(levels) or np.all(levels):
        raise ValueError("PHOK stayed at one level over every width")
    longest_high = widths[levels].max()
    shortest_low = widths[~levels].min()
    if shortest_low <= longest_high:
        raise ValueError(f"PHOK fell at {shortest_low * 1e9:.3f} ns but held at {longest_high * 1e9:.3f} ns")
    return (longest_high + shortest_low) / 2


def ramp_trip(t, pulse, t_phok, phok, level, span):
    """The trip width from one ramp: the long signal's pulses (UP or DN) that start within span
    (start, stop) and PHOK after each. Returns (trip, shortest width, longest width); raises when
    the ramp does not reach UNDER times the trip below and OVER times above."""
    starts, widths = high_pulses(t, pulse, level)
    inside = (starts >= span[0]) & (starts < span[1])
    if np.count_nonzero(inside) < 4:
        raise ValueError(f"{np.count_nonzero(inside)} pulses in the ramp, too few")
    levels = levels_after(t_phok, phok, level, starts, widths)[inside]
    widths = widths[inside]
    trip = phok_trip(widths, levels)
    if widths.min() > UNDER * trip or widths.max() < OVER * trip:
        raise ValueError(f"the ramp's widths {widths.min() * 1e9:.3f} to {widths.max() * 1e9:.3f} ns do not "
                         f"reach {UNDER:g} and {OVER:g} times the trip")
    return trip, widths.min(), widths.max()


def changes_outside(t, v, level, ends, window=LATCH_WINDOW_NS * 1e-9):
    """Changes of v that do not follow one of ends within window: a PHOK latched as each comparison
    ends has none."""
    ends = np.sort(np.asarray(ends, dtype=float))
    changes = np.sort(np.concatenate([measure.waveform.crossings(t, v, level, "rise"),
                                      measure.waveform.crossings(t, v, level, "fall")]))
    outside = []
    for change in changes:
        before = ends[ends <= change]
        if not len(before) or change - before[-1] > window:
            outside.append(change)
    return np.array(outside)


def operating_point_failed(log_text):
    """True when ngspice gave up on the operating point and ran on from a guess."""
    return "source stepping failed" in log_text.lower()


def read_run(bench, file_name, names):
    """The waves that the deck wrote in the run folder, or None when ngspice gave up on the
    operating point, which is said on stderr."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    log = os.path.join(folder, "run.log")
    if os.path.isfile(log):
        with open(log) as handle:
            if operating_point_failed(handle.read()):
                print(f"{bench}: the operating point failed; see {log}", file=sys.stderr)
                return None
    path = os.path.join(folder, file_name)
    print(f"{bench}: reading {path}", flush=True)
    return measure.waveform.read_wrdata(path, names)


def main():
    waves = read_run("pfd", "pfd_wave.txt", NAMES)
    if waves is None:
        return 1

    # offsets at the sources, whose falling ramps make the detector's rising edges
    t, ref = waves["ref_source"]
    level = (np.max(ref) + np.min(ref)) / 2
    all_edges = measure.waveform.crossings(t, ref, level, "fall")
    if len(all_edges) < PATTERN_CYCLES + 2 * RAMP_CYCLES:
        raise ValueError(f"{len(all_edges)} reference edges, fewer than the pattern's and the ramps'")
    ref_edges = all_edges[:PATTERN_CYCLES]
    div_edges = measure.waveform.crossings(*waves["div_source"], level, "fall")
    offsets = nearest_offsets(ref_edges, div_edges)
    print(f"pfd: {len(ref_edges)} comparisons", flush=True)

    # charge per comparison
    t_probe, current = waves["iprobe"]
    charges = cycle_charges(t_probe, current, ref_edges)
    q0, i_up, i_down, small = pump_response(offsets, charges)
    for offset, gain in small:
        print(f"pfd: offset {offset * 1e12:+7.2f} ps, {100 * gain:6.1f} % of the ideal charge", flush=True)

    # reset pulse, over the pattern's comparisons
    period = np.median(np.diff(all_edges))
    t_reset, reset_b = waves["reset_b"]
    pattern = t_reset < ref_edges[-1] + period / 2
    widths = low_widths(t_reset[pattern], reset_b[pattern], level)

    # the pump's conduction: UP and DN both high, over the pattern's comparisons
    t_up, up_wave = waves["up"]
    t_down, down_wave = waves["down"]
    if len(t_up) != len(t_down) or np.any(t_up != t_down):
        raise ValueError("UP and DN are not on one time scale")
    both = np.minimum(up_wave, down_wave)[t_up < ref_edges[-1] + period / 2]
    overlap = high_pulses(t_up[t_up < ref_edges[-1] + period / 2], both, level)[1]

    up, down = small_signal_currents(small, i_up, i_down)
    print(f"dead_zone_ps = {dead_zone(small) * 1e12:.2f}")
    print(f"least_gain_pct = {100 * min(gain for _, gain in small):.1f}")
    print(f"reset_pulse_ps = {np.median(widths) * 1e12:.1f}")
    print(f"overlap_ps = {np.median(overlap) * 1e12:.1f}")
    print(f"icp_up_ua = {up * 1e6:.2f}")
    print(f"icp_down_ua = {down * 1e6:.2f}")
    print(f"mismatch_pct = {200 * (up - down) / (up + down):.2f}")
    print(f"long_up_ua = {i_up * 1e6:.2f}")
    print(f"long_down_ua = {i_down * 1e6:.2f}")
    print(f"offset_charge_fc = {q0 * 1e15:.3f}")

    # phase window: UP long on the first ramp, DN long on the second
    ramps = all_edges[PATTERN_CYCLES:PATTERN_CYCLES + 2 * RAMP_CYCLES]
    spans = {"UP": (ramps[0] - period / 2, ramps[RAMP_CYCLES - 1] + period / 2),
             "DN": (ramps[RAMP_CYCLES] - period / 2, ramps[-1] + period / 2)}
    t_phok, phok = waves["phok"]
    trips = {}
    ends = []
    for name, wave in (("UP", "up"), ("DN", "down")):
        trips[name], shortest, longest = ramp_trip(*waves[wave], t_phok, phok, level, spans[name])
        print(f"pfd: {name} from {shortest * 1e9:.3f} to {longest * 1e9:.3f} ns: PHOK high below "
              f"{trips[name] * 1e9:.3f} ns and low above", flush=True)
        starts, widths = high_pulses(*waves[wave], level)
        ends.extend(starts + widths)
    ramp = t_phok >= spans["UP"][0]
    outside = changes_outside(t_phok[ramp], phok[ramp], level, ends)
    print(f"pfd: PHOK changed {len(outside)} times other than as a comparison ended", flush=True)
    print(f"phok_trip_up_ns = {trips['UP'] * 1e9:.3f}")
    print(f"phok_trip_down_ns = {trips['DN'] * 1e9:.3f}")
    print(f"phok_trip_ns = {min(trips.values()) * 1e9:.3f}")
    print(f"phok_latched = {int(len(outside) == 0)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
