"""Settling time of a step."""

import numpy as np

from measure.errors import MeasureError
from measure.sampling import as_record, sample_at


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


def slew_time(time, value, start, end, skip=0.0):
    """Time from `start` until the slope of `value` first falls below half its peak.

    The peak is the largest slope magnitude from `skip` after the waveform
    first moves by 5 % of its step until `end`, and only slopes after it are
    read. Each slope is taken over one interval of the record and placed at
    its middle.
    """
    time, value = as_record(time, value)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:g} to {end:g} s lies outside the record")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three samples between {start:g} and {end:g} s")
    times, values = time[inside], value[inside]
    if np.any(np.diff(times) <= 0):
        raise MeasureError("time does not increase")

    step = values[-1] - values[0]
    moved = np.nonzero(np.abs(values - values[0]) > 0.05 * abs(step))[0]
    if step == 0 or moved.size == 0:
        raise MeasureError(f"the waveform is flat from {start:g} to {end:g} s")
    slope = np.abs(np.diff(values) / np.diff(times))
    middle = (times[1:] + times[:-1]) / 2
    first = times[moved[0]] + skip
    after = np.nonzero(middle >= first)[0]
    if after.size < 2:
        raise MeasureError(f"fewer than two slopes after {first:g} s")
    peak = int(after[0] + np.argmax(slope[after]))
    if slope[peak] == 0:
        raise MeasureError(f"the waveform is flat from {start:g} to {end:g} s")
    half = slope[peak] / 2
    below = np.nonzero(slope[peak:] < half)[0]
    if below.size == 0:
        raise MeasureError(f"the waveform still slews at {end:g} s")

    # Interpolate the crossing of half the peak between interval middles
    index = peak + below[0]
    s0, s1 = slope[index - 1], slope[index]
    crossing = middle[index - 1] + (middle[index] - middle[index - 1]) * (s0 - half) / (s0 - s1)
    return crossing - start


SETTLE_TOLERANCE = 0.4e-3
# Edge and end of each hold step of the settling records
SETTLING_STEPS = ((350.1e-9, 548e-9), (600.1e-9, 798e-9))


def step_settling(time, vout, steps=SETTLING_STEPS, tolerance=SETTLE_TOLERANCE):
    """Settling time of each hold step, printed, and the worst of them."""
    times = []
    for edge, end in steps:
        window = (time >= edge - 1e-9) & (time <= end)
        final = sample_at(time, vout, [end])[0]
        settled = settle_time(time[window], vout[window], edge, final, tolerance)
        print(f"step at {edge * 1e9:.1f} ns to {final:.4f} V: settled in {settled * 1e9:.2f} ns")
        times.append(settled)
    return worst(times)
