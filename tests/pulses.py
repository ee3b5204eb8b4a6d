"""Logic-level waves for the detector benches' tests"""

import numpy as np

PS = 1e-12
NS = 1e-9
VDD = 1.8
EDGE = 10 * PS
PERIOD = 10 * NS
FIRST = 6 * NS


def square(times, pulses, high=VDD):
    """A wave on times that is high inside each (rise, fall) pulse, with EDGE ramps."""
    wave = np.zeros_like(times)
    for rise, fall in pulses:
        wave = np.maximum(wave, np.clip(np.minimum((times - rise) / EDGE + 0.5, (fall - times) / EDGE + 0.5), 0, 1))
    return high * wave
