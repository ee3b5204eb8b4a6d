"""PFD: UP and DN pulses in each comparison"""

import os
import sys

import numpy as np

import measure
from pfd import nearest_offsets, read_run

NAMES = ["refi", "divck", "up", "down", "reset_b", "phok"]
WARMUP_CYCLES = 3
COMPARISONS = 24
# the divided clock's offsets that the sweep must reach, at the detector's inputs, and how near
TARGETS_PS = (-100.0, 0.0, 100.0)
NEAR_PS = 15.0


def windows(ref_edges):
    """Each comparison's span: from half a period before its reference edge to half a period after."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if len(ref_edges) < 2:
        raise ValueError("two reference edges are needed for a period")
    half = np.median(np.diff(ref_edges)) / 2
    return np.column_stack([ref_edges - half, ref_edges + half])


def rises_in(t, v, level, spans):
    """How many times v rises through level within each span (start inclusive)."""
    rises = measure.waveform.crossings(t, v, level, "rise")
    return np.array([np.count_nonzero((rises >= start) & (rises < stop)) for start, stop in spans])


def resets_in(t, v, level, spans):
    """Widths of v's low pulses that begin within each span and end in the record: a list of arrays."""
    falls = measure.waveform.crossings(t, v, level, "fall")
    rises = measure.waveform.crossings(t, v, level, "rise")
    found = []
    for start, stop in spans:
        widths = []
        for fall in falls[(falls >= start) & (falls < stop)]:
            later = rises[rises > fall]
            if len(later):
                widths.append(later[0] - fall)
        found.append(np.array(widths))
    return found


def coverage(offsets, targets=TARGETS_PS, near=NEAR_PS):
    """The offset nearest each target (both in ps); raises when one lies further than near."""
    offsets = np.asarray(offsets, dtype=float)
    if not len(offsets):
        raise ValueError("no offsets")
    nearest = {}
    for target in targets:
        best = offsets[np.argmin(np.abs(offsets - target))]
        if abs(best - target) > near:
            raise ValueError(f"no comparison within {near:g} ps of {target:+g} ps (nearest {best:+.1f} ps)")
        nearest[target] = float(best)
    return nearest


def count_errors(up_counts, down_counts):
    """Comparisons without exactly one UP and one DN pulse."""
    up_counts, down_counts = np.asarray(up_counts), np.asarray(down_counts)
    if up_counts.shape != down_counts.shape:
        raise ValueError("one UP and one DN count per comparison are needed")
    return int(np.count_nonzero((up_counts != 1) | (down_counts != 1)))


def main():
    waves = read_run("pfd_pulses", "pulses_wave.txt", NAMES)
    if waves is None:
        return 1

    # comparisons after the warm-up, each offset read at the detector's inputs
    t, refi = waves["refi"]
    level = (np.max(refi) + np.min(refi)) / 2
    ref_edges = measure.waveform.crossings(t, refi, level, "rise")
    if len(ref_edges) < WARMUP_CYCLES + COMPARISONS:
        raise ValueError(f"{len(ref_edges)} reference edges, fewer than {WARMUP_CYCLES + COMPARISONS}")
    ref_edges = ref_edges[:WARMUP_CYCLES + COMPARISONS]
    spans = windows(ref_edges)[WARMUP_CYCLES:]
    div_edges = measure.waveform.crossings(*waves["divck"], level, "rise")
    offsets = nearest_offsets(ref_edges[WARMUP_CYCLES:], div_edges) * 1e12
    nearest = coverage(offsets[np.abs(offsets) < 500])

    # pulses and resets in each comparison
    ups = rises_in(*waves["up"], level, spans)
    downs = rises_in(*waves["down"], level, spans)
    resets = resets_in(*waves["reset_b"], level, spans)
    for offset, up, down, widths in zip(offsets, ups, downs, resets):
        shown = ", ".join(f"{width * 1e12:.0f}" for width in widths) or "none"
        print(f"pfd_pulses: DIV {offset:+8.1f} ps after REF: {up} UP, {down} DN, reset low {shown} ps", flush=True)
    lows = np.concatenate(resets)
    if not len(lows):
        raise ValueError("no reset pulse in any comparison")

    print(f"pfd_pulses: {len(spans)} comparisons at {os.environ.get('SIGNOFF_TEMP', 'an unknown')} C and "
          f"{os.environ.get('SIGNOFF_VDD', 'an unknown')} V; nearest offsets "
          + ", ".join(f"{value:+.1f}" for value in nearest.values()) + " ps", flush=True)
    print(f"pulse_errors = {count_errors(ups, downs)}")
    print(f"reset_least_ps = {lows.min() * 1e12:.1f}")
    print(f"reset_most_ps = {lows.max() * 1e12:.1f}")
    print(f"offset_span_ps = {offsets.max() - offsets.min():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
