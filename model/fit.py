"""Model coefficients from block simulations."""

import math

import numpy as np

from measure.errors import MeasureError
from measure.sampling import as_record, sample_at
from measure.settling import settle_time

TAIL_BANDS = (10e-3, 1e-3)
SLEW_SHARES = (0.1, 0.4)
QUIET = 10e-9
TRACKING_POINTS = 2000


def hold_coefficients(levels, held, vcm):
    """Pedestal, gain error and hold nonlinearity from held DC levels.

    The pedestal is the held error at the level that sits on the common
    mode. The other levels are fitted to
    held = vcm + pedestal + (1 + gain_error) u + square u^2 + cube u^3,
    with u = level - vcm.
    """
    levels = np.asarray(levels, dtype=float)
    held = np.asarray(held, dtype=float)
    if levels.shape != held.shape or levels.ndim != 1:
        raise MeasureError("levels and held values must be equal one-dimensional records")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(held))):
        raise MeasureError("a level or held value is not finite")
    centre = np.abs(levels - vcm) < 1e-6
    if np.count_nonzero(centre) != 1:
        raise MeasureError("exactly one level must sit at the common mode")
    if np.unique(np.round(levels[~centre], 6)).size < 4:
        raise MeasureError("at least four distinct levels besides the common mode are needed")

    pedestal = float(held[centre][0] - vcm)
    offset = levels[~centre] - vcm
    excess = held[~centre] - vcm - pedestal - offset
    design = np.column_stack([offset, offset**2, offset**3])
    (gain_error, square, cube), *_ = np.linalg.lstsq(design, excess, rcond=None)
    residual = float(np.max(np.abs(excess - design @ [gain_error, square, cube])))
    return {
        "pedestal": pedestal,
        "gain_error": float(gain_error),
        "square": float(square),
        "cube": float(cube),
        "hold_residual": residual,
    }


def tracking_coefficients(time, source, top, x, vcm, period):
    """Tracking error across the sampling capacitor against the input slope.

    The voltage across Cs (top - x) is compared with the source around the
    common mode over the last whole input periods of a continuous track, and
    the error is fitted to
    constant + track_gain (v - vcm) + slope_delay s + slope_square (v - vcm) s,
    where s is the source's slope. track_gain is the in-phase part of the
    second-order input network at this frequency, which the model leaves out.
    """
    time, source = as_record(time, source)
    _, top = as_record(time, top)
    _, x = as_record(time, x)
    if period <= 0:
        raise MeasureError("the input period must be positive")
    whole = math.floor((time[-1] - time[0]) / period)
    if whole < 1:
        raise MeasureError("the record holds no whole input period")

    # Resample the last whole periods on an even grid
    grid = np.linspace(time[-1] - whole * period, time[-1], whole * TRACKING_POINTS + 1)
    source = sample_at(time, source, grid)
    across = sample_at(time, top, grid) - sample_at(time, x, grid)
    slope = np.gradient(source, grid)
    offset = source - vcm
    if np.ptp(source) < 0.1:
        raise MeasureError("the source does not move")

    # Fit the error to the slope terms
    error = across - offset
    design = np.column_stack([np.ones_like(grid), offset, slope, offset * slope])
    coefficients, *_ = np.linalg.lstsq(design, error, rcond=None)
    residual = float(np.sqrt(np.mean((error - design @ coefficients) ** 2)))
    constant, gain, slope_delay, slope_square = (float(value) for value in coefficients)
    return {
        "track_offset": constant,
        "track_gain": gain,
        "slope_delay": slope_delay,
        "slope_square": slope_square,
        "track_residual": residual,
    }


def crossing(time, value, start, level, after):
    """First instant after `after` at which `value` passes `level` going away from `start`."""
    direction = 1.0 if level > start else -1.0
    beyond = np.nonzero((time >= after) & (direction * (value - level) >= 0))[0]
    if beyond.size == 0 or beyond[0] == 0:
        raise MeasureError(f"the step never passes {level:.4f} V")
    index = beyond[0]
    t0, t1 = time[index - 1], time[index]
    v0, v1 = value[index - 1], value[index]
    return float(t0 + (t1 - t0) * (level - v0) / (v1 - v0)) if v1 != v0 else float(t1)


def step_response(time, value, edge, end):
    """Latency, slew rate and time constant of one hold step.

    The slew rate is the mean slope between 10 % and 40 % of the step, and
    the latency is where that line leaves the starting level. The time
    constant comes from the time the waveform takes to close its error from
    10 mV to 1 mV for good.
    """
    time, value = as_record(time, value)
    start, before, final = sample_at(time, value, [edge, end - QUIET, end])
    step = final - start
    if abs(final - before) > TAIL_BANDS[1]:
        raise MeasureError(f"the step still moves {abs(final - before) * 1e3:.2f} mV in its last {QUIET * 1e9:g} ns")
    if abs(step) < 10 * TAIL_BANDS[0]:
        raise MeasureError(f"a step of {step * 1e3:.1f} mV is too small to fit")

    low, high = (crossing(time, value, start, start + share * step, edge) for share in SLEW_SHARES)
    if high <= low:
        raise MeasureError("the step does not rise in order")
    slew = (SLEW_SHARES[1] - SLEW_SHARES[0]) * abs(step) / (high - low)
    latency = low - SLEW_SHARES[0] * abs(step) / slew - edge

    window = (time >= edge - QUIET) & (time <= end)
    wide, narrow = (settle_time(time[window], value[window], edge, final, band) for band in TAIL_BANDS)
    if narrow <= wide:
        raise MeasureError("the step's error does not close from 10 mV to 1 mV")
    time_constant = (narrow - wide) / math.log(TAIL_BANDS[0] / TAIL_BANDS[1])
    return {"latency": latency, "slew": slew, "time_constant": time_constant, "step": step}


def settling_coefficients(steps):
    """Model settling from a rising and a falling hold step.

    Each step is a step_response result. The latency and time constant are
    the worse of the two, and each direction keeps its own slew rate.
    """
    rising = [step for step in steps if step["step"] > 0]
    falling = [step for step in steps if step["step"] < 0]
    if len(rising) != 1 or len(falling) != 1:
        raise MeasureError("exactly one rising and one falling step are needed")
    return {
        "latency": max(step["latency"] for step in steps),
        "time_constant": max(step["time_constant"] for step in steps),
        "slew_rise": rising[0]["slew"],
        "slew_fall": falling[0]["slew"],
    }
