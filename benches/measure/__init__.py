"""Measurement helpers for the Rhizo-Quad benches"""

from . import isf, lock, spur, waveform

__all__ = ["isf", "lock", "spur", "waveform"]
