"""Tests of the model fit and its bench."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from model import bench
from model.fit import hold_coefficients, settling_coefficients, step_response, tracking_coefficients

CASES = Path(__file__).resolve().parent / "cases" / "model"
VCM = 1.65
NS = 1e-9


def held(levels, pedestal, gain_error, square, cube):
    offset = np.asarray(levels) - VCM
    return VCM + pedestal + (1 + gain_error) * offset + square * offset**2 + cube * offset**3


def slewed_step(time, edge, start, final, latency, slew, time_constant):
    """Single-pole step with slewing, as the model draws it."""
    step = final - start
    direction = math.copysign(1.0, step)
    linear = slew * time_constant
    slewing = (abs(step) - linear) / slew
    elapsed = np.clip(time - edge - latency, 0, None)
    tail = final - direction * linear * np.exp(-(elapsed - slewing) / time_constant)
    return np.where(elapsed < slewing, start + direction * slew * elapsed, tail)


# Hold

def test_hold_fit_recovers_every_term():
    print("fitting nine levels with a known polynomial")
    levels = np.array(bench.LEVELS)
    found = hold_coefficients(levels, held(levels, 4e-3, -2e-3, 3e-4, -5e-4), VCM)
    assert found["pedestal"] == pytest.approx(4e-3, abs=1e-12)
    assert found["gain_error"] == pytest.approx(-2e-3, rel=1e-6)
    assert found["square"] == pytest.approx(3e-4, rel=1e-6)
    assert found["cube"] == pytest.approx(-5e-4, rel=1e-6)
    assert found["hold_residual"] < 1e-12


def test_hold_fit_keeps_the_pedestal_sign():
    levels = np.array(bench.LEVELS)
    assert hold_coefficients(levels, held(levels, -3e-3, 0, 0, 0), VCM)["pedestal"] == pytest.approx(-3e-3)


def test_hold_fit_refuses_bad_levels():
    levels = np.array(bench.LEVELS)
    values = held(levels, 0, 0, 0, 1e-3)
    with pytest.raises(MeasureError, match="common mode"):
        hold_coefficients(levels + 0.01, values, VCM)
    with pytest.raises(MeasureError, match="distinct"):
        hold_coefficients([0.85, 1.65, 2.45, 0.85], [0.85, 1.65, 2.45, 0.85], VCM)
    garbled = values.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        hold_coefficients(levels, garbled, VCM)
    with pytest.raises(MeasureError, match="equal"):
        hold_coefficients(levels, values[:-1], VCM)


# Tracking

def tracking_record(slope_delay, slope_square, period=bench.INPUT_PERIOD, span=520 * NS):
    # Uneven steps, as a transient writes them
    time = np.cumsum(np.random.default_rng(1).uniform(0.02, 0.08, 20000) * NS)
    time = 200 * NS + time[time < span]
    omega = 2 * math.pi / period
    source = VCM + 0.8 * np.sin(omega * time + 0.3)
    slope = 0.8 * omega * np.cos(omega * time + 0.3)
    x = VCM + 1e-3 * np.cos(omega * time)
    # The input network's second order shows as a small in-phase gain
    top = x + 1.0025 * (source - VCM) + 2e-4 + slope_delay * slope + slope_square * (source - VCM) * slope
    return time, source, top, x


@pytest.mark.parametrize("slope_square", [2e-11, -2e-11])
def test_tracking_fit_recovers_both_slope_terms(slope_square):
    print(f"fitting a tracking record with slope_square {slope_square:g} s/V")
    found = tracking_coefficients(*tracking_record(-2.3e-10, slope_square), VCM, bench.INPUT_PERIOD)
    assert found["slope_delay"] == pytest.approx(-2.3e-10, rel=1e-3)
    assert found["slope_square"] == pytest.approx(slope_square, rel=1e-2)
    assert found["track_offset"] == pytest.approx(2e-4, abs=1e-6)
    assert found["track_gain"] == pytest.approx(2.5e-3, rel=1e-3)


def test_tracking_fit_refuses_short_or_garbled_records():
    time, source, top, x = tracking_record(-2e-10, 1e-11, span=150 * NS)
    with pytest.raises(MeasureError, match="whole input period"):
        tracking_coefficients(time, source, top, x, VCM, bench.INPUT_PERIOD)
    time, source, top, x = tracking_record(-2e-10, 1e-11)
    with pytest.raises(MeasureError, match="equal"):
        tracking_coefficients(time, source, top[:-1], x, VCM, bench.INPUT_PERIOD)
    with pytest.raises(MeasureError, match="does not move"):
        tracking_coefficients(time, np.full_like(time, VCM), top, x, VCM, bench.INPUT_PERIOD)


# Settling

@pytest.mark.parametrize("final", [2.45, 0.85])
def test_step_fit_recovers_slew_latency_and_pole(final):
    print(f"fitting a step from common mode to {final} V")
    time = np.linspace(340, 548, 20801) * NS
    wave = slewed_step(time, 350.1 * NS, VCM, final, 1.5 * NS, 0.1 / NS, 3 * NS)
    found = step_response(time, wave, 350.1 * NS, 548 * NS)
    assert found["slew"] == pytest.approx(0.1 / NS, rel=1e-3)
    assert found["latency"] == pytest.approx(1.5 * NS, abs=0.01 * NS)
    assert found["time_constant"] == pytest.approx(3 * NS, rel=1e-2)
    assert found["step"] == pytest.approx(final - VCM, abs=1e-6)


def test_step_fit_refuses_a_step_that_does_not_settle_or_move():
    time = np.linspace(340, 548, 20801) * NS
    with pytest.raises(MeasureError, match="too small"):
        step_response(time, np.full_like(time, VCM), 350.1 * NS, 548 * NS)
    slow = slewed_step(time, 350.1 * NS, VCM, 2.45, 1.5 * NS, 0.004 / NS, 3 * NS)
    with pytest.raises(MeasureError, match="still moves"):
        step_response(time, slow, 350.1 * NS, 548 * NS)


def rising_and_falling(rise_latency, fall_latency, rise_pole, fall_pole):
    return [
        {"step": 0.8, "latency": rise_latency, "slew": 0.12, "time_constant": rise_pole},
        {"step": -0.8, "latency": fall_latency, "slew": 0.09, "time_constant": fall_pole},
    ]


@pytest.mark.parametrize("order", [1, -1])
def test_settling_takes_the_worse_step_in_either_order(order):
    for steps in (rising_and_falling(2.0, 1.0, 3.0, 4.0), rising_and_falling(1.0, 2.0, 4.0, 3.0)):
        found = settling_coefficients(steps[::order])
        assert found["latency"] == 2.0
        assert found["time_constant"] == 4.0
        assert found["slew_rise"] == 0.12
        assert found["slew_fall"] == 0.09


def test_settling_needs_one_step_each_way():
    steps = rising_and_falling(1.0, 1.0, 3.0, 3.0)
    with pytest.raises(MeasureError, match="rising and one falling"):
        settling_coefficients([steps[0], steps[0]])


# Bench

def test_deck_takes_signoff_netlist_in_place_of_the_top_level():
    deck = "Title\n.include ip/daetrackhold.spice\nXdut a b daetrackhold\n.end\n"
    top = ".include daetrackhold_core.spice\n.subckt daetrackhold a b\n.ends daetrackhold\n"
    composed = bench.compose_deck(deck, "/run/header.spice", "/run/netlist.spice", top)
    assert composed.splitlines()[:5] == [
        "Title", ".include /run/header.spice", ".include /run/netlist.spice", ".subckt daetrackhold a b",
        ".ends daetrackhold",
    ]
    assert "daetrackhold_core.spice" not in composed
    with pytest.raises(MeasureError, match="exactly once"):
        bench.compose_deck("Title\n.end\n", "h", "n", top)
    with pytest.raises(MeasureError, match="exactly once"):
        bench.compose_deck(deck + deck, "h", "n", top)


def test_spice_failure_is_found_in_a_log():
    assert "Timestep too small" in bench.spice_failure((CASES / "spice_timestep.log").read_text())
    assert bench.spice_failure("Circuit: levels\nNo. of Data Rows : 11601\n") is None


def test_missing_or_garbled_block_results_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such data file"):
        bench.held_levels(tmp_path)
    shutil.copy(CASES / "levels_garbled.txt", tmp_path / "levels.txt")
    with pytest.raises(MeasureError, match="not a number"):
        bench.held_levels(tmp_path)
    shutil.copy(CASES / "tracking_short_row.txt", tmp_path / "tracking.txt")
    with pytest.raises(MeasureError, match="fields"):
        bench.tracking(tmp_path)
    with pytest.raises(MeasureError, match="no such"):
        bench.settling(tmp_path)


def test_levels_must_be_the_decks(tmp_path):
    time = np.arange(0, 1160, 0.5) * NS
    vin = np.full_like(time, VCM)
    (tmp_path / "levels.txt").write_text("".join(f"{t:.6e} {v:.6e} {t:.6e} {v:.6e}\n" for t, v in zip(time, vin)))
    with pytest.raises(MeasureError, match="not the deck's"):
        bench.held_levels(tmp_path)


def test_model_arguments_need_every_parameter():
    parameters = {name: 1.0 for name in ("gain_error", "square", "cube", "pedestal", "slope_delay", "slope_square",
                                         "latency", "time_constant", "slew_rise", "slew_fall", "noise_rms")}
    arguments = bench.model_arguments(parameters)
    assert "+time_constant=1.000000000000e+09" in arguments
    assert "+slew_rise=1.000000000000e-09" in arguments
    del parameters["cube"]
    with pytest.raises(MeasureError, match="cube"):
        bench.model_arguments(parameters)


def test_bench_refuses_to_run_without_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 2


@pytest.mark.parametrize("second, third", [(1e-3, 1e-4), (1e-4, 1e-3)])
def test_largest_spurs_come_first(second, third):
    n = np.arange(64)
    record = 0.8 * np.sin(2 * np.pi * 31 * n / 64) + second * np.sin(2 * np.pi * 62 * n / 64 + 0.2)
    record += third * np.sin(2 * np.pi * 93 * n / 64 + 0.4)
    spurs = bench.largest_spurs(record, 31, 2)
    levels = {2: 20 * math.log10(second / 0.8), 29: 20 * math.log10(third / 0.8)}
    assert [index for index, _ in spurs] == sorted(levels, key=levels.get, reverse=True)
    for index, level in spurs:
        assert level == pytest.approx(levels[index], abs=0.01)


def test_model_run_reads_its_record_and_refuses_a_stopped_model(tmp_path):
    print("running the model through the bench's runner")
    samples = bench.run_model(bench.MODEL, tmp_path, "plain", [], 64, 31)
    assert samples.size == 64 and np.ptp(samples) == pytest.approx(1.6, abs=0.01)
    with pytest.raises(MeasureError, match="stopped"):
        bench.run_model(bench.MODEL, tmp_path, "bad", ["+time_constant=0"], 64, 31)
