"""Tests of the clock phase timing."""

import numpy as np
import pytest

from measure import MeasureError
from measure.clock import crossings, phase_timing

NS = 1e-9
STEP = 0.01 * NS
EDGE = 0.1 * NS


def pulse_train(time, rises, falls, high=3.3, start_high=False):
    """A waveform with linear edges of 0.1 ns centred on the given instants."""
    events = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    points_t = [time[0]]
    points_v = [high if start_high else 0.0]
    for instant, rising in events:
        before, after = (0.0, high) if rising else (high, 0.0)
        points_t += [instant - EDGE / 2, instant + EDGE / 2]
        points_v += [before, after]
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def clock_set(time, track_edges, hold_edges):
    """clk and the six phases for given track-start and hold-start delays.

    track_edges and hold_edges list, for each cycle, the delays after the clk edge of
    (phi1e, phi2, phi1) in track and (phi1e, phi1, phi2) in hold.
    """
    clk_rises = [10 * NS + 20 * NS * index for index in range(len(track_edges))]
    clk_falls = [rise + 10 * NS for rise in clk_rises]
    phi1e_rise = [r + d[0] for r, d in zip(clk_rises, track_edges)]
    phi2_fall = [r + d[1] for r, d in zip(clk_rises, track_edges)]
    phi1_rise = [r + d[2] for r, d in zip(clk_rises, track_edges)]
    phi1e_fall = [f + d[0] for f, d in zip(clk_falls, hold_edges)]
    phi1_fall = [f + d[1] for f, d in zip(clk_falls, hold_edges)]
    phi2_rise = [f + d[2] for f, d in zip(clk_falls, hold_edges)]
    phases = {
        "phi1": pulse_train(time, phi1_rise, phi1_fall),
        "phi1b": pulse_train(time, phi1_fall, phi1_rise, start_high=True),
        "phi1e": pulse_train(time, phi1e_rise, phi1e_fall),
        "phi1eb": pulse_train(time, phi1e_fall, phi1e_rise, start_high=True),
        "phi2": pulse_train(time, phi2_rise, phi2_fall, start_high=True),
        "phi2b": pulse_train(time, phi2_fall, phi2_rise),
    }
    return pulse_train(time, clk_rises, clk_falls), phases


def test_crossings_interpolate_in_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 2.0, 0.0])
    assert crossings(time, value, 1.0, True) == pytest.approx([0.5])
    assert crossings(time, value, 1.5, False) == pytest.approx([2.25])


def test_timing_reads_known_gaps_and_delay():
    time = np.arange(0, 45 * NS, STEP)
    clk, phases = clock_set(time, [(0.5 * NS, 1.2 * NS, 1.9 * NS)] * 2, [(0.4 * NS, 1.0 * NS, 1.5 * NS)] * 2)
    timing = phase_timing(time, clk, phases, 1.65, 5 * NS)
    assert timing["gap"][0] == "phi1 fall to phi2 rise"
    assert timing["gap"][2] == pytest.approx(0.5 * NS, abs=0.01 * NS)
    assert timing["delay"][0] == "clk rise to phi1 rise"
    assert timing["delay"][2] == pytest.approx(1.9 * NS, abs=0.01 * NS)
    assert timing["skew"][2] == pytest.approx(0.0, abs=0.01 * NS)


@pytest.mark.parametrize("order", [0, 1])
def test_timing_takes_the_worst_cycle_in_either_order(order):
    cycles = [(0.5 * NS, 1.5 * NS, 2.5 * NS), (0.5 * NS, 0.8 * NS, 3.5 * NS)]
    if order:
        cycles.reverse()
    time = np.arange(0, 45 * NS, STEP)
    clk, phases = clock_set(time, cycles, [(0.4 * NS, 1.4 * NS, 2.4 * NS)] * 2)
    timing = phase_timing(time, clk, phases, 1.65, 5 * NS)
    assert timing["gap"][0] == "phi1e rise to phi2 fall"
    assert timing["gap"][2] == pytest.approx(0.3 * NS, abs=0.01 * NS)
    assert timing["delay"][2] == pytest.approx(3.5 * NS, abs=0.01 * NS)


def test_swapped_edges_give_a_negative_gap():
    time = np.arange(0, 30 * NS, STEP)
    clk, phases = clock_set(time, [(1.2 * NS, 0.5 * NS, 1.9 * NS)], [(0.4 * NS, 1.0 * NS, 1.5 * NS)])
    timing = phase_timing(time, clk, phases, 1.65, 5 * NS)
    assert timing["gap"][0] == "phi1e rise to phi2 fall"
    assert timing["gap"][2] == pytest.approx(-0.7 * NS, abs=0.01 * NS)


def test_skew_of_a_late_complement():
    time = np.arange(0, 30 * NS, STEP)
    clk, phases = clock_set(time, [(0.5 * NS, 1.2 * NS, 1.9 * NS)], [(0.4 * NS, 1.0 * NS, 1.5 * NS)])
    phases["phi2b"] = np.interp(time - 0.3 * NS, time, phases["phi2b"])
    timing = phase_timing(time, clk, phases, 1.65, 5 * NS)
    assert timing["skew"][0] == "phi2 and phi2b"
    assert timing["skew"][2] == pytest.approx(0.3 * NS, abs=0.01 * NS)


def test_missing_or_broken_input_fails():
    time = np.arange(0, 30 * NS, STEP)
    clk, phases = clock_set(time, [(0.5 * NS, 1.2 * NS, 1.9 * NS)], [(0.4 * NS, 1.0 * NS, 1.5 * NS)])
    short = dict(phases)
    del short["phi2b"]
    with pytest.raises(MeasureError, match="phi2b"):
        phase_timing(time, clk, short, 1.65, 5 * NS)

    stuck = dict(phases, phi1=np.zeros_like(time))
    with pytest.raises(MeasureError, match="phi1 rise"):
        phase_timing(time, clk, stuck, 1.65, 5 * NS)

    garbled = dict(phases, phi2=np.where(time > 5 * NS, np.nan, phases["phi2"]))
    with pytest.raises(MeasureError, match="not a number"):
        phase_timing(time, clk, garbled, 1.65, 5 * NS)

    with pytest.raises(MeasureError, match="no complete clk"):
        phase_timing(time, np.zeros_like(time), phases, 1.65, 5 * NS)


def test_skew_of_a_complement_late_only_in_hold():
    time = np.arange(0, 30 * NS, STEP)
    clk, phases = clock_set(time, [(0.5 * NS, 1.2 * NS, 1.9 * NS)], [(0.4 * NS, 1.0 * NS, 1.5 * NS)])
    late = time > 15 * NS
    phases["phi2b"] = np.where(late, np.interp(time - 0.25 * NS, time, phases["phi2b"]), phases["phi2b"])
    timing = phase_timing(time, clk, phases, 1.65, 5 * NS)
    assert timing["skew"][0] == "phi2 and phi2b"
    assert timing["skew"][2] == pytest.approx(0.25 * NS, abs=0.01 * NS)
