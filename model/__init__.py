"""Rhizo-Quad loop model"""

from model.params import Params

__all__ = ["Params"]
