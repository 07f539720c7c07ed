"""Tests of the run times read from a sign-off run folder."""

import os

import pytest

from measure import MeasureError
from measure.runtime import group_times, main


def make_run(folder, start, end, kind="run"):
    folder.mkdir(parents=True)
    command = folder / f"{kind}.log.cmd"
    log = folder / f"{kind}.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_times_add_up_for_each_bench(tmp_path):
    print("runs of 100 and 40 s in one bench, 30 s in another, a 300 s command and a 20 s fault")
    make_run(tmp_path / "spec" / "sfdr" / "tt", 1000, 1100)
    make_run(tmp_path / "spec" / "sfdr" / "ss_cold", 1050, 1090)
    make_run(tmp_path / "spec" / "settling" / "tt", 1000, 1030)
    make_run(tmp_path / "spec" / "model" / "tt", 1000, 1300, kind="command")
    make_run(tmp_path / "faults" / "narrow" / "run" / "spec" / "model" / "tt", 2000, 2020, kind="command")
    times = group_times(tmp_path)
    assert times["sfdr"] == (2, pytest.approx(100), pytest.approx(140))
    assert times["settling"] == (1, pytest.approx(30), pytest.approx(30))
    assert times["model"] == (1, pytest.approx(300), pytest.approx(300))
    assert times["fault narrow"] == (1, pytest.approx(20), pytest.approx(20))


def test_wall_time_spans_runs_in_either_order(tmp_path):
    print("the later run listed first, then last")
    make_run(tmp_path / "a" / "spec" / "sfdr" / "a_late", 1200, 1260)
    make_run(tmp_path / "a" / "spec" / "sfdr" / "b_early", 1000, 1010)
    make_run(tmp_path / "b" / "spec" / "sfdr" / "a_early", 1000, 1010)
    make_run(tmp_path / "b" / "spec" / "sfdr" / "b_late", 1200, 1260)
    assert group_times(tmp_path / "a")["sfdr"] == (2, pytest.approx(260), pytest.approx(70))
    assert group_times(tmp_path / "b")["sfdr"] == (2, pytest.approx(260), pytest.approx(70))


def test_missing_or_unfinished_runs_fail(tmp_path, capsys):
    print("no folder, no runs, a run without its start, a run that wrote nothing")
    with pytest.raises(MeasureError, match="no spec folder"):
        group_times(tmp_path / "missing")
    (tmp_path / "spec").mkdir()
    with pytest.raises(MeasureError, match="no runs"):
        group_times(tmp_path)
    run = tmp_path / "spec" / "sfdr" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("done\n")
    with pytest.raises(MeasureError, match="start is unknown"):
        group_times(tmp_path)
    (run / "run.log").unlink()
    (run / "run.log.cmd").write_text("ngspice -b run.sp\n")
    with pytest.raises(MeasureError, match="wrote nothing"):
        group_times(tmp_path)
    assert main(["runtime", str(tmp_path)]) == 1
    assert "wrote nothing" in capsys.readouterr().err
