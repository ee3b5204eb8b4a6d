"""Measurement helpers for the Rhizo-Quad benches, and what several benches share: the corner,
the closed loop's deck, the oscillator's bench, the charge per reference cycle and the tuning
runs' reader"""

from . import isf, lock, spur, waveform

__all__ = ["isf", "lock", "spur", "waveform"]
