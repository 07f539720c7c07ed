"""Held values read from a transient."""

import numpy as np

from measure.errors import MeasureError


def as_record(time, value):
    """Time and value as float arrays of one equal dimension, two samples or more."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional records")
    return time, value


def sample_at(time, value, instants):
    """Values of a waveform at given instants, by linear interpolation."""
    time, value = as_record(time, value)
    instants = np.asarray(instants, dtype=float)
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


def largest_change(time, value, windows):
    """Largest peak-to-peak change of a waveform within any of the windows."""
    time, value = as_record(time, value)
    if not windows:
        raise MeasureError("no windows to read")
    spans = []
    for start, end in windows:
        if not time[0] <= start < end <= time[-1]:
            raise MeasureError(f"window {start:.4g} to {end:.4g} s lies outside the record")
        inside = (time >= start) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"fewer than two samples in the window {start:.4g} to {end:.4g} s")
        spans.append(float(np.ptp(value[inside])))
    return max(spans)
