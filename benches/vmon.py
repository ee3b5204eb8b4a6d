"""Window monitor: start, supply current and trip levels"""

import os
import sys

import numpy as np

import measure

NAMES = ["en", "vctrl_low", "vlo", "vhi_low", "vctrl_high", "vhi", "vlo_high", "supply_low",
         "supply_high", "vlo_inner_low", "vhi_inner_low", "vlo_inner_high", "vhi_inner_high"]
# Each monitor's flags and whether each should be high once the monitor has started: below the
# window, above it, and inside it near each edge.
MONITORS = {"low": [("vlo", True), ("vhi_low", False)],
            "high": [("vhi", True), ("vlo_high", False)],
            "inner_low": [("vlo_inner_low", False), ("vhi_inner_low", False)],
            "inner_high": [("vlo_inner_high", False), ("vhi_inner_high", False)]}
# A control node that has moved this far from its start has begun its ramp.
RAMP_MOVED_V = 5e-3
# The supply current is read over the last microsecond before the ramps and must agree
# between that microsecond's halves.
SUPPLY_WINDOW_S = 1e-6
SETTLED_SHARE = 0.01
# The current with EN low is read over the middle of the time before EN.
OFF_WINDOW = (0.2, 0.8)


def trips(t, ramp, flag, level):
    """Ramp voltage at each crossing of flag through level, with +1 for a rise and -1 for a fall."""
    t = np.asarray(t, dtype=float)
    ramp = np.asarray(ramp, dtype=float)
    found = []
    for edge, sign in (("rise", 1), ("fall", -1)):
        for time in measure.waveform.crossings(t, flag, level, edge):
            found.append((float(time), float(np.interp(time, t, ramp)), sign))
    return [(value, sign) for _, value, sign in sorted(found)]


def assert_release(events, rising_asserts):
    """(assert, release) levels from exactly one rise and one fall of a flag.

    rising_asserts: True when the flag asserts as the ramp rises (VHI), False when it asserts
    as the ramp falls (VLO). A flag that asserts on the wrong slope is refused.
    """
    rises = [value for value, sign in events if sign > 0]
    falls = [value for value, sign in events if sign < 0]
    if len(rises) != 1 or len(falls) != 1:
        raise ValueError(f"expected one assert and one release, got {len(rises)} and {len(falls)}")
    asserted, released = rises[0], falls[0]
    if rising_asserts != (released < asserted):
        raise ValueError(f"flag asserts at {asserted:.4f} V and releases at {released:.4f} V: "
                         "the hysteresis runs the wrong way")
    return asserted, released


def enable_time(t, en, level):
    """Time of EN's one rising crossing of level."""
    rises = measure.waveform.crossings(t, en, level, "rise")
    falls = measure.waveform.crossings(t, en, level, "fall")
    if len(rises) != 1 or len(falls) != 0:
        raise ValueError(f"EN should rise once and never fall, it rises {len(rises)} "
                         f"and falls {len(falls)} times")
    return float(rises[0])


def ramp_start(t, ramp, moved=RAMP_MOVED_V):
    """First time at which the ramp lies more than moved from its first value."""
    t = np.asarray(t, dtype=float)
    ramp = np.asarray(ramp, dtype=float)
    away = np.nonzero(np.abs(ramp - ramp[0]) > moved)[0]
    if len(away) == 0:
        raise ValueError(f"the control node never moves {moved * 1e3:g} mV from its start")
    return float(t[away[0]])


def valid_time(t, flags, level, start, stop):
    """Time after start from which every flag holds its right state until stop.

    flags: (waveform, high) pairs, high True where the flag should be high. A flag in the
    wrong state at stop is refused; one right from start to stop counts from start.
    """
    t = np.asarray(t, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the record")
    last = start
    inside = (t >= start) & (t <= stop)
    for number, (flag, high) in enumerate(flags):
        flag = np.asarray(flag, dtype=float)
        if (np.interp(stop, t, flag) > level) != high:
            raise ValueError(f"flag {number} is still {'low' if high else 'high'} at {stop:g} s")
        edges = np.concatenate([measure.waveform.crossings(t[inside], flag[inside], level, edge)
                                for edge in ("rise", "fall")])
        if len(edges):
            last = max(last, float(np.max(edges)))
    return last - start


def settled_mean(t, y, start, stop, share=SETTLED_SHARE):
    """Mean of y over [start, stop], refused unless both halves agree within share and it is
    positive."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the record")

    # integrate each half on the simulator's points
    def mean(a, b):
        inside = (t > a) & (t < b)
        times = np.concatenate(([a], t[inside], [b]))
        values = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
        return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (b - a))

    middle = 0.5 * (start + stop)
    first, second = mean(start, middle), mean(middle, stop)
    whole = 0.5 * (first + second)
    if not whole > 0:
        raise ValueError(f"the supply current reads {whole:g} A: not drawn from the supply")
    if abs(second - first) > share * whole:
        raise ValueError(f"the supply current moves from {first:g} to {second:g} A: not settled")
    return whole


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    except ValueError as error:
        raise SystemExit(f"vmon: the supply is not a number: {error}")
    level = vdd / 2
    path = os.path.join(folder, "vmon_wave.txt")
    print(f"vmon: reading {path}", flush=True)
    waves = measure.waveform.read_wrdata(path, NAMES)
    t = waves["en"][0]

    # find EN and the ramps' start
    enabled = enable_time(t, waves["en"][1], level)
    ramps = min(ramp_start(*waves["vctrl_low"]), ramp_start(*waves["vctrl_high"]))
    if not ramps > enabled:
        raise ValueError(f"the ramps begin at {ramps:g} s, before EN at {enabled:g} s")
    print(f"vmon: EN at {enabled * 1e6:.3f} us, ramps from {ramps * 1e6:.3f} us", flush=True)

    # start: every monitor's flags right
    valid = {}
    for name, flags in MONITORS.items():
        valid[name] = valid_time(t, [(waves[flag][1], high) for flag, high in flags], level,
                                 enabled, ramps)
        print(f"valid_{name}_us = {valid[name] * 1e6:.3f}")
    print(f"valid_us = {max(valid.values()) * 1e6:.3f}", flush=True)

    # supply current, each monitor with one flag raised
    window = (ramps - SUPPLY_WINDOW_S, ramps)
    if not window[0] > enabled + max(valid.values()):
        raise ValueError("the flags settle less than a microsecond before the ramps")
    low_supply = settled_mean(*waves["supply_low"], *window)
    high_supply = settled_mean(*waves["supply_high"], *window)
    print(f"supply_low_ua = {low_supply * 1e6:.2f}")
    print(f"supply_high_ua = {high_supply * 1e6:.2f}")
    print(f"supply_ua = {max(low_supply, high_supply) * 1e6:.2f}", flush=True)
    off = max(settled_mean(*waves[name], OFF_WINDOW[0] * enabled, OFF_WINDOW[1] * enabled)
              for name in ("supply_low", "supply_high"))
    print(f"supply_off_na = {off * 1e9:.3f}", flush=True)

    # trips after the start, VLO as VCTRL falls and VHI as it rises
    after = t > ramps
    low_assert, low_release = assert_release(
        trips(t[after], waves["vctrl_low"][1][after], waves["vlo"][1][after], level),
        rising_asserts=False)
    high_assert, high_release = assert_release(
        trips(t[after], waves["vctrl_high"][1][after], waves["vhi"][1][after], level),
        rising_asserts=True)
    print(f"vlo_assert_v = {low_assert:.4f}")
    print(f"vlo_release_v = {low_release:.4f}")
    print(f"vlo_hysteresis_mv = {(low_release - low_assert) * 1e3:.2f}")
    print(f"vhi_assert_v = {high_assert:.4f}")
    print(f"vhi_headroom_v = {vdd - high_assert:.4f}")
    print(f"vhi_release_v = {high_release:.4f}")
    print(f"vhi_hysteresis_mv = {(high_assert - high_release) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
