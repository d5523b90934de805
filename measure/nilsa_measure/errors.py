"""Measurement errors"""


class MeasureError(ValueError):
    """A record or a figure that cannot be measured."""
