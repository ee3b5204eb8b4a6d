"""Window monitor: trip levels of VLO and VHI on slow ramps"""

import os
import sys

import numpy as np

import measure

NAMES = ["vctrl_low", "vlo", "vctrl_high", "vhi"]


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


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    except ValueError as error:
        raise SystemExit(f"vmon: the supply is not a number: {error}")
    path = os.path.join(folder, "vmon_wave.txt")
    print(f"vmon: reading {path}", flush=True)
    waves = measure.waveform.read_wrdata(path, NAMES)

    # VLO asserts as VCTRL falls, VHI as it rises
    low_assert, low_release = assert_release(trips(*waves["vctrl_low"], waves["vlo"][1], vdd / 2),
                                             rising_asserts=False)
    high_assert, high_release = assert_release(trips(*waves["vctrl_high"], waves["vhi"][1], vdd / 2),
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
