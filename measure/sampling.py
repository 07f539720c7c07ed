"""Held values read from a transient."""

import numpy as np

from measure.errors import MeasureError


def sample_at(time, value, instants):
    """Values of a waveform at given instants, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional records")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    if instants.size == 0:
        raise MeasureError("no instants to read")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError(
            f"instants {instants.min():.4g} to {instants.max():.4g} s lie outside the record "
            f"{time[0]:.4g} to {time[-1]:.4g} s"
        )
    return np.interp(instants, time, value)
