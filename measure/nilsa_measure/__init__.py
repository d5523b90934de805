"""Nilsa bitstream and trim measurements."""

from .errors import MeasureError

__all__ = ["MeasureError"]
