"""Settling time of a step."""

import numpy as np

from measure.errors import MeasureError


def settle_time(time, value, start, final, tolerance):
    """Time from `start` until `value` stays within `tolerance` of `final`.

    The waveform must begin outside the band or inside it at `start`, and it
    must be inside the band at its last point; a waveform that leaves the
    band at the end has not settled.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional records")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the record")

    after = time >= start
    outside = np.abs(value[after] - final) > tolerance
    if outside[-1]:
        raise MeasureError("the waveform has not settled by the end of the record")
    if not outside.any():
        return 0.0

    times = time[after]
    last = np.nonzero(outside)[0][-1]

    # Interpolate the last crossing into the band
    t0, t1 = times[last], times[last + 1]
    e0 = abs(value[after][last] - final) - tolerance
    e1 = abs(value[after][last + 1] - final) - tolerance
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return crossing - start


def worst(figures, larger_is_worse=True):
    """The worst of several figures of one kind."""
    figures = list(figures)
    if not figures:
        raise MeasureError("no figures to choose from")
    return max(figures) if larger_is_worse else min(figures)


def tail_drift(time, value, at, end):
    """Change of a waveform from `at` to `end`, relative to its value at `end`.

    Reads how far a bias current still sits from its final value at the
    instant that a settling limit is judged.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional records")
    if not time[0] <= at < end <= time[-1]:
        raise MeasureError(f"instants {at:g} and {end:g} s must lie in order inside the record")
    early, final = np.interp([at, end], time, value)
    if final == 0:
        raise MeasureError("the final value is zero")
    return float((early - final) / final)
