"""Phase order, delay and complement skew of the clock generator."""

import numpy as np

from measure.errors import MeasureError
from measure.sampling import as_record

PHASES = ("phi1", "phi1b", "phi1e", "phi1eb", "phi2", "phi2b")


def crossings(time, value, level, rising):
    """Times at which a waveform crosses a level in one direction, by linear interpolation."""
    time, value = as_record(time, value)
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError("the record holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")

    above = value >= level
    if rising:
        starts = np.flatnonzero(~above[:-1] & above[1:])
    else:
        starts = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - value[starts]) / (value[starts + 1] - value[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def next_edge(edges, start, limit, name):
    """First edge at or after start and before start + limit."""
    later = edges[(edges >= start) & (edges < start + limit)]
    if later.size == 0:
        raise MeasureError(f"{name} has no edge within {limit * 1e9:.1f} ns after {start * 1e9:.2f} ns")
    return float(later[0])


def label(name, rising):
    return f"{name} {'rise' if rising else 'fall'}"


def phase_timing(time, clk, phases, level, limit):
    """Smallest phase gap, largest clk-to-phase delay and largest complement skew.

    phases maps each name of PHASES to its waveform. Each clk edge whose following
    window of length limit lies inside the record is read.
    """
    missing = [name for name in PHASES if name not in phases]
    if missing:
        raise MeasureError(f"phases missing: {', '.join(missing)}")
    time = np.asarray(time, dtype=float)
    edges = {}
    for name in PHASES:
        edges[name, True] = crossings(time, phases[name], level, True)
        edges[name, False] = crossings(time, phases[name], level, False)

    clk_rises = crossings(time, clk, level, True)
    clk_falls = crossings(time, clk, level, False)
    clk_rises = clk_rises[clk_rises + limit <= time[-1]]
    clk_falls = clk_falls[clk_falls + limit <= time[-1]]
    if clk_rises.size == 0 or clk_falls.size == 0:
        raise MeasureError("the record holds no complete clk rise and fall")

    def edge(name, rising, start):
        return next_edge(edges[name, rising], start, limit, label(name, rising))

    gaps = []
    delays = []
    skews = []
    for starts, clk_edge, order in (
        (clk_rises, "clk rise", [("phi1e", True), ("phi2", False), ("phi1", True)]),
        (clk_falls, "clk fall", [("phi1e", False), ("phi1", False), ("phi2", True)]),
    ):
        directions = dict(order)
        for start in starts:
            times = {name: edge(name, rising, start) for name, rising in order}
            for (first, first_rising), (then, then_rising) in zip(order, order[1:]):
                what = f"{label(first, first_rising)} to {label(then, then_rising)}"
                gaps.append((what, start, times[then] - times[first]))
            last, last_rising = order[-1]
            delays.append((f"{clk_edge} to {label(last, last_rising)}", start, times[last] - start))
            for name in ("phi1e", "phi2"):
                complement = edge(name + "b", not directions[name], start)
                skews.append((f"{name} and {name}b", start, abs(complement - times[name])))

    return {
        "gap": min(gaps, key=lambda item: item[2]),
        "delay": max(delays, key=lambda item: item[2]),
        "skew": max(skews, key=lambda item: item[2]),
    }


CLOCK_WINDOW = 25e-9


def clock(vectors, prefix="xdut.xcore.", record="function.raw"):
    """Phase order, delay and complement skew at the phase nets."""
    names = ["time", "v(clk)", "v(vdd)"] + [f"v({prefix}{phase})" for phase in PHASES]
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError(f"{record} lacks {', '.join(missing)}")
    level = float(np.median(vectors["v(vdd)"])) / 2
    phases = {phase: vectors[f"v({prefix}{phase})"] for phase in PHASES}
    timing = phase_timing(vectors["time"], vectors["v(clk)"], phases, level, CLOCK_WINDOW)
    for figure, (what, start, value) in timing.items():
        print(f"clock {figure}: {what} {value * 1e9:.3f} ns, at the clk edge of {start * 1e9:.1f} ns")
    print(f"clock_gap_ns = {timing['gap'][2] * 1e9:.4f}")
    print(f"clock_delay_ns = {timing['delay'][2] * 1e9:.4f}")
    print(f"clock_skew_ns = {timing['skew'][2] * 1e9:.4f}")
