"""Tests of the rail excursion, overrange recovery and bias drift measurements."""

import numpy as np
import pytest
from raw_records import write_raw

from measure import MeasureError
from measure.excursion import excursion, extremes, rail_excursion, recovery_holds, worst_excursion
from measure.schedule import PERIOD, FIRST_READ, HOLD_TO_READ
from measure.settling import tail_drift
from measure.single_ended import OVERRANGE_HOLDS, SAMPLING_NODES, overrange, vbp_filter

SUPPLY = 3.0


def figures(text):
    return {key: float(value) for key, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_rail_excursion_reads_below_ground_and_above_supply():
    time = np.linspace(0, 1e-6, 1001)
    low = 1.4 + 1.6 * np.sin(2 * np.pi * 1e6 * time)
    volts, when = rail_excursion(time, low, SUPPLY)
    assert volts == pytest.approx(0.2, abs=1e-4)
    assert when == pytest.approx(0.75e-6, abs=2e-9)
    high = 1.7 + 1.6 * np.sin(2 * np.pi * 1e6 * time)
    volts, when = rail_excursion(time, high, SUPPLY)
    assert volts == pytest.approx(0.3, abs=1e-4)
    assert when == pytest.approx(0.25e-6, abs=2e-9)


def test_rail_excursion_inside_the_rails_is_negative():
    time = np.linspace(0, 1e-6, 101)
    value = 1.5 + 1.2 * np.sin(2 * np.pi * 1e6 * time)
    volts, _ = rail_excursion(time, value, SUPPLY)
    assert volts == pytest.approx(-0.3, abs=1e-3)


def test_worst_excursion_in_either_order():
    time = np.linspace(0, 1e-6, 101)
    top = np.full(101, 1.0)
    top[40] = -0.25
    x = np.full(101, 2.0)
    x[60] = SUPPLY + 0.1
    for nodes in ({"top": top, "x": x}, {"x": x, "top": top}):
        name, volts, when = worst_excursion(time, nodes, SUPPLY)
        assert name == "top"
        assert volts == pytest.approx(0.25)
        assert when == pytest.approx(0.4e-6)


def test_excursion_refuses_missing_or_garbled_records():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="no nodes"):
        worst_excursion(time, {}, SUPPLY)
    with pytest.raises(MeasureError, match="equal"):
        rail_excursion(time, np.zeros(10), SUPPLY)
    with pytest.raises(MeasureError, match="lacks v\\(xdut.xcore.x\\)"):
        excursion({"time": time, "v(vdd)": time, "v(xdut.xcore.top)": time}, SAMPLING_NODES)


def test_extremes_with_their_times():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    (low, low_time), (high, high_time) = extremes(time, np.array([0.5, -0.1, 4.2, 1.0]))
    assert (low, low_time, high, high_time) == (-0.1, 1.0, 4.2, 2.0)


def test_excursion_figure_is_never_negative(capsys):
    time = np.linspace(0, 1e-6, 101)
    vectors = {"time": time, "v(vdd)": np.full(101, SUPPLY), "v(xdut.xcore.top)": np.full(101, 0.85)}
    vectors["v(xdut.xcore.x)"] = np.full(101, 1.65)
    excursion(vectors, SAMPLING_NODES)
    assert figures(capsys.readouterr().out)["rail_excursion_v"] == 0.0
    vectors["v(xdut.xcore.x)"] = np.where(time > 0.5e-6, SUPPLY + 0.12, 1.65)
    excursion(vectors, SAMPLING_NODES)
    assert figures(capsys.readouterr().out)["rail_excursion_v"] == pytest.approx(0.12)


def test_recovery_holds_follow_each_overrange_hold():
    levels = [0.2, 2.7, 0.85, 2.7, 0.2, 2.45, 1.65, 0.2, 0.84]
    assert recovery_holds(levels, 0.85, 2.45) == [2, 5, 8]
    assert recovery_holds([0.85, 1.65, 2.45], 0.85, 2.45) == []
    with pytest.raises(MeasureError, match="two held levels"):
        recovery_holds([0.2], 0.85, 2.45)
    with pytest.raises(MeasureError, match="not finite"):
        recovery_holds([0.2, np.nan], 0.85, 2.45)


def overrange_record(levels, errors):
    """Held output with a given error for each level, as the clocked bench reads it."""
    time = np.arange(0, FIRST_READ + PERIOD * (len(levels) + 2), 0.5e-9)
    vin = np.full(time.shape, 1.65)
    vout = np.full(time.shape, 1.65)
    for index, (level, error) in enumerate(zip(levels, errors)):
        read = FIRST_READ + PERIOD * (index + 2)
        track = (time >= read - HOLD_TO_READ - 40e-9) & (time < read - 5e-9)
        vin[track] = level
        hold = (time >= read - 5e-9) & (time < read + 5e-9)
        vout[hold] = level + error
    nodes = {
        "v(xdut.xcore.top)": vin.copy(),
        "v(xdut.xcore.x)": np.full(time.shape, 1.65),
        "v(xdut.xcore.xinput_cbbot)": vin - 0.1,
        "v(xdut.xcore.xinput_boost)": vin + 2.7,
    }
    nodes["v(xdut.xcore.top)"][10] = -0.3
    return dict({"time": time, "v(vdd)": np.full(time.shape, SUPPLY), "v(vout)": vout, "v(vin)": vin}, **nodes)


def test_overrange_reads_the_first_hold_after_each_overrange(tmp_path, capsys):
    levels = [0.2, 2.7, 0.85, 2.7, 0.2, 2.45, 0.2, 1.65, 2.7, 1.65, 0.2, 0.85, 2.7, 2.45]
    assert len(levels) == OVERRANGE_HOLDS
    errors = [0.05, -0.04, 0.003, 0.0, 0.0, -0.012, 0.0, 0.004, 0.0, 0.002, 0.0, 0.001, 0.0, 0.006]
    write_raw(tmp_path / "overrange.raw", overrange_record(levels, errors))
    overrange(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["recovery_error_mv"] == pytest.approx(12.0, abs=0.01)
    assert found["top_min_v"] == pytest.approx(-0.3)
    assert found["boost_max_v"] == pytest.approx(5.4)
    assert found["overrange_excursion_v"] == pytest.approx(0.3)


def test_overrange_refuses_a_record_without_overrange_or_nodes(tmp_path):
    levels = [0.85, 1.65] * (OVERRANGE_HOLDS // 2)
    record = overrange_record(levels, [0.0] * OVERRANGE_HOLDS)
    write_raw(tmp_path / "overrange.raw", record)
    with pytest.raises(MeasureError, match="no in-span hold"):
        overrange(tmp_path)
    del record["v(xdut.xcore.xinput_boost)"]
    write_raw(tmp_path / "overrange.raw", record)
    with pytest.raises(MeasureError, match="lacks"):
        overrange(tmp_path)
    (tmp_path / "overrange.raw").unlink()
    with pytest.raises(MeasureError, match="no such"):
        overrange(tmp_path)


def test_tail_drift_of_a_decaying_current():
    time = np.linspace(0, 200e-9, 2001)
    current = 500e-6 * (1 - 0.2 * np.exp(-time / 20e-9))
    drift = tail_drift(time, current, 40e-9, 200e-9)
    assert drift == pytest.approx(-0.2 * np.exp(-2), rel=1e-3)
    rising = 500e-6 * (1 + 0.2 * np.exp(-time / 20e-9))
    assert tail_drift(time, rising, 40e-9, 200e-9) == pytest.approx(0.2 * np.exp(-2), rel=1e-3)
    with pytest.raises(MeasureError, match="in order"):
        tail_drift(time, current, 200e-9, 40e-9)
    with pytest.raises(MeasureError, match="zero"):
        tail_drift(time, np.zeros_like(time), 40e-9, 200e-9)


def test_vbp_filter_reads_settling_drift_and_kick(tmp_path, capsys):
    time = np.arange(0, 800e-9, 0.05e-9)
    vout = np.full(time.shape, 1.65)
    current = np.full(time.shape, 500e-6)
    line = np.full(time.shape, 2.0)
    for edge, target, sign, tau in ((350.1e-9, 2.45, -1, 4e-9), (600.1e-9, 0.85, 1, 3e-9)):
        after = time >= edge
        elapsed = time[after] - edge
        vout[after] = target + (1.65 - target) * np.exp(-elapsed / tau)
        current[after] = 500e-6 * (1 + sign * 0.1 * np.exp(-elapsed / 20e-9))
        line[after] = 2.0 + sign * 0.03 * np.exp(-elapsed / 20e-9)
    np.savetxt(tmp_path / "vbp_filter.txt", np.column_stack([time, vout, time, vout]))
    np.savetxt(tmp_path / "bias_line.txt", np.column_stack([time, current, time, line]))
    vbp_filter(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["settle_ns"] == pytest.approx(4 * np.log(0.8 / 0.4e-3), rel=0.01)
    assert found["i7_drift_pct"] == pytest.approx(10 * np.exp(-2), rel=1e-3)
    assert found["vbp_kick_mv"] == pytest.approx(30, rel=1e-3)
    (tmp_path / "bias_line.txt").unlink()
    with pytest.raises(MeasureError, match="no such"):
        vbp_filter(tmp_path)
