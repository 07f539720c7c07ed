"""Measurement errors."""


class MeasureError(ValueError):
    """A measurement that can't be made from its input."""
