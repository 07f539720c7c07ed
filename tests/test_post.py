"""Tests of the bench figures computed from synthetic records."""

import numpy as np
import pytest

from measure import MeasureError
from measure.clock import clock
from measure.loop import loop_margins
from measure.noise import contributions
from measure.single_ended import main
from measure.startup import startup
from measure.table import check_operating_point, read_operating_points, spice_number


def test_spice_number_reads_suffixes():
    assert spice_number("100u") == pytest.approx(100e-6)
    assert spice_number("1u") == pytest.approx(1e-6)
    assert spice_number("0") == 0.0
    assert spice_number("2.5meg") == pytest.approx(2.5e6)
    assert spice_number("3m") == pytest.approx(3e-3)
    with pytest.raises(MeasureError):
        spice_number("fast")
    with pytest.raises(MeasureError):
        spice_number("")


def test_operating_points_are_read_by_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\noperating point 1: vout 1.6512 target 1.65 rz_gm6 1.9\noperating point 0: vout 0.85 target 0.85\n")
    points = read_operating_points(log)
    assert points["1"]["rz_gm6"] == pytest.approx(1.9)
    assert points["0"]["vout"] == pytest.approx(0.85)
    log.write_text("operating point 1: vout\n")
    with pytest.raises(MeasureError, match="garbled"):
        read_operating_points(log)
    log.write_text("nothing here\n")
    with pytest.raises(MeasureError, match="no operating point"):
        read_operating_points(log)


def test_operating_point_check_refuses_a_missed_target():
    check_operating_point("hold", {"vout": 1.659, "target": 1.65})
    with pytest.raises(MeasureError, match="mV from its target"):
        check_operating_point("hold", {"vout": 1.662, "target": 1.65})
    with pytest.raises(MeasureError, match="mV from its target"):
        check_operating_point("hold", {"vout": 1.638, "target": 1.65})
    with pytest.raises(MeasureError, match="Vgs"):
        check_operating_point("track", {"vout": 1.65, "target": 1.65, "ms_vgs": 1.5})


def test_contributions_take_each_device_once():
    frequency = np.logspace(0, 6, 61)
    flat = np.full_like(frequency, 10e-9)
    vectors = {
        "frequency": frequency,
        "onoise_spectrum": flat * 2,
        "onoise_n.xm1.nsg13_hv_nmos": flat,
        "onoise_n.xm1.nsg13_hv_nmos_idid": flat,
        "onoise_rd": flat / 2,
        "onoise_rd_thermal": flat / 2,
    }
    found = contributions(vectors)
    assert [name for name, _ in found] == ["n.xm1.nsg13_hv_nmos", "rd"]
    assert found[0][1] == pytest.approx(10e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        contributions({"frequency": frequency})


def write_injections(folder, frequency, gain, pole1, pole2, prefix="pm"):
    """Injection files of a unilateral loop driven by an ideal transconductor."""
    s = 2j * np.pi * frequency
    y11 = np.full_like(s, 1e-9)
    y22 = 1e-3 / gain * (1 + s / (2 * np.pi * pole1))
    y12 = 1e-3 / (1 + s / (2 * np.pi * pole2))
    driver = -(y12 + y22) / (y11 + y12 + y22)
    load = driver + 1
    current = (y11 + y12) / (y11 + y12 + y22)
    columns = [frequency, driver.real, driver.imag, frequency, load.real, load.imag]
    with open(folder / f"{prefix}_voltage.txt", "a") as voltage_file:
        np.savetxt(voltage_file, np.column_stack(columns))
    with open(folder / f"{prefix}_current.txt", "a") as current_file:
        np.savetxt(current_file, np.column_stack([frequency, current.real, current.imag]))
    return y12 / (y11 + y22)


def test_loop_margins_read_each_appended_sweep(tmp_path):
    frequency = np.logspace(3, 10, 561)
    expected = [write_injections(tmp_path, frequency, 1000.0, 1e5, pole) for pole in (150e6, 40e6)]
    found = loop_margins(tmp_path, 2)
    for loop, (margin, crossover) in zip(expected, found):
        index = np.argmin(np.abs(np.abs(loop) - 1))
        assert crossover == pytest.approx(frequency[index], rel=0.02)
        assert margin == pytest.approx(180 + np.degrees(np.angle(loop[index])), abs=0.5)
    assert found[0][0] > found[1][0] + 15


def test_loop_margins_refuse_a_missing_or_short_injection(tmp_path):
    frequency = np.logspace(3, 10, 561)
    write_injections(tmp_path, frequency, 1000.0, 1e5, 150e6)
    with pytest.raises(MeasureError, match="injection sweeps"):
        loop_margins(tmp_path, 3)
    (tmp_path / "pm_current.txt").unlink()
    with pytest.raises(MeasureError, match="no such"):
        loop_margins(tmp_path, 1)


def test_loop_margins_read_the_files_of_their_prefix(tmp_path):
    frequency = np.logspace(3, 10, 561)
    write_injections(tmp_path, frequency, 1000.0, 1e5, 150e6)
    write_injections(tmp_path, frequency, 1000.0, 1e5, 40e6, prefix="cm")
    (default,) = loop_margins(tmp_path, 1)
    (named,) = loop_margins(tmp_path, 1, "cm")
    assert default[0] > named[0] + 15
    with pytest.raises(MeasureError, match="stage1_voltage.txt: no such"):
        loop_margins(tmp_path, 1, "stage1")


def test_operating_point_check_refuses_a_missing_value():
    with pytest.raises(MeasureError, match="no target"):
        check_operating_point("level0", {"vout": 1.65})


def test_startup_settles_after_the_ramp(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 11e-6, 11001)
    reference = 20e-6 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 0.5e-6))
    injection = 1e-6 * np.exp(-np.clip(time - 1e-6, 0, None) / 0.2e-6)
    np.savetxt(tmp_path / "startup.txt", np.column_stack([time, reference, time, injection]))
    monkeypatch.setenv("SIGNOFF_TRAMP", "1u")
    startup(tmp_path)
    printed = dict(
        line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line
    )
    assert float(printed["settle_us"]) == pytest.approx(0.5 * np.log(50), rel=0.01)
    assert float(printed["iref_ua"]) == pytest.approx(20.0, rel=1e-3)
    assert float(printed["startup_pct"]) < 1e-6


def test_startup_refuses_a_running_start(tmp_path, monkeypatch):
    time = np.linspace(0, 11e-6, 11001)
    reference = np.full_like(time, 20e-6)
    np.savetxt(tmp_path / "startup.txt", np.column_stack([time, reference, time, 0 * time]))
    monkeypatch.setenv("SIGNOFF_TRAMP", "0")
    with pytest.raises(MeasureError, match="zero-current"):
        startup(tmp_path)


def test_startup_without_current_still_gives_figures(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 11e-6, 11001)
    reference = np.full_like(time, 2e-12)
    np.savetxt(tmp_path / "startup.txt", np.column_stack([time, reference, time, 0 * time]))
    monkeypatch.setenv("SIGNOFF_TRAMP", "0")
    startup(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["iref_ua"]) < 1e-3


def test_main_fails_without_its_folder(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["post", "sfdr"]) == 2
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["post", "sfdr"]) == 1
    assert main(["post", "nobench"]) == 2


def test_clock_refuses_a_record_without_its_phases():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="phi1e"):
        clock({"time": time, "v(clk)": time, "v(vdd)": time, "v(xdut.xcore.phi1)": time})


def write_offset(folder, errors_mv, end=660e-9):
    """An offset record at 1.65 V whose holds, counted from 0 at 148 ns, carry the given errors."""
    time = np.linspace(0, end, int(end / 0.2e-9) + 1)
    held = np.zeros_like(time)
    for hold, error in enumerate(errors_mv):
        held[time >= (105 + 100 * hold) * 1e-9] = error * 1e-3
    np.savetxt(folder / "offset.txt", np.column_stack([time, 1.65 + held, time, np.full_like(time, 1.65)]))


def test_offset_is_the_mean_of_the_two_holds_after_the_first(tmp_path, monkeypatch, capsys):
    print("holds of 9, +1, +3 and -5 mV, then the same record cut at 340 ns")
    write_offset(tmp_path, [9.0, 1.0, 3.0, -5.0])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["post", "offset"]) == 0
    assert "offset_mv = 2.0000" in capsys.readouterr().out
    write_offset(tmp_path, [9.0, 1.0, 3.0, -5.0], end=340e-9)
    assert main(["post", "offset"]) == 1
    assert "outside the record" in capsys.readouterr().err
