"""Tests of the run times read from a sign-off run folder."""

import os

import pytest

from measure import MeasureError
from measure.cpu_sampler import read_table, sample, write_table
from measure.runtime import group_times, main, timeouts


def make_run(folder, start, end, kind="run"):
    folder.mkdir(parents=True)
    command = folder / f"{kind}.log.cmd"
    log = folder / f"{kind}.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def write_config(path, text):
    path.write_text(text)
    return path


def test_times_add_up_for_each_bench(tmp_path):
    print("runs of 100 and 40 s in one bench, 30 s in another, a 300 s command and a 20 s fault")
    make_run(tmp_path / "spec" / "sfdr" / "tt", 1000, 1100)
    make_run(tmp_path / "spec" / "sfdr" / "ss_cold", 1050, 1090)
    make_run(tmp_path / "spec" / "settling" / "tt", 1000, 1030)
    make_run(tmp_path / "spec" / "model" / "tt", 1000, 1300, kind="command")
    make_run(tmp_path / "faults" / "narrow" / "run" / "spec" / "model" / "tt", 2000, 2020, kind="command")
    times = group_times(tmp_path)
    assert times["sfdr"]["runs"] == 2
    assert times["sfdr"]["wall"] == pytest.approx(100)
    assert times["sfdr"]["run"] == pytest.approx(140)
    assert times["sfdr"]["longest"] == pytest.approx(100)
    assert times["settling"]["run"] == pytest.approx(30)
    assert times["model"]["wall"] == pytest.approx(300)
    assert times["fault narrow"]["run"] == pytest.approx(20)
    assert times["fault narrow"]["bench"] == "model"
    assert times["sfdr"]["read"] == 0


def test_wall_time_and_longest_run_in_either_order(tmp_path):
    print("the later and longer run listed first, then last")
    make_run(tmp_path / "a" / "spec" / "sfdr" / "a_late", 1200, 1260)
    make_run(tmp_path / "a" / "spec" / "sfdr" / "b_early", 1000, 1010)
    make_run(tmp_path / "b" / "spec" / "sfdr" / "a_early", 1000, 1010)
    make_run(tmp_path / "b" / "spec" / "sfdr" / "b_late", 1200, 1260)
    for name in ("a", "b"):
        times = group_times(tmp_path / name)["sfdr"]
        assert (times["runs"], times["wall"], times["run"], times["longest"]) == (2, 260, 70, 60)


def test_cpu_and_waiting_are_summed_over_each_run_folder(tmp_path):
    print("two simulators under one command run, one deck run, a folder that only shares a prefix")
    make_run(tmp_path / "spec" / "model" / "tt", 1000, 1300, kind="command")
    make_run(tmp_path / "spec" / "sfdr" / "tt", 1000, 1100)
    make_run(tmp_path / "spec" / "sfdr" / "tt2", 1000, 1100)
    root = str(tmp_path.resolve())
    samples = [
        (f"{root}/spec/model/tt/sfdr", 250.0, 10.0),
        (f"{root}/spec/model/tt/levels", 40.0, 2.0),
        (f"{root}/spec/sfdr/tt", 90.0, 8.0),
    ]
    times = group_times(tmp_path, samples)
    assert (times["model"]["read"], times["model"]["cpu"], times["model"]["waited"]) == (1, 290.0, 12.0)
    assert (times["sfdr"]["read"], times["sfdr"]["cpu"], times["sfdr"]["waited"]) == (1, 90.0, 8.0)


def test_time_outs_follow_minutes_and_patience(tmp_path):
    print("one bench with 45 minutes, one with the default, at patience 1 and 2")
    text = '[[bench]]\nname = "sfdr"\nminutes = 45\n\n[[bench]]\nname = "noise"\n'
    limits, default = timeouts(write_config(tmp_path / "one.toml", text))
    assert (limits, default) == ({"sfdr": 2700, "noise": 1800}, 1800)
    limits, default = timeouts(write_config(tmp_path / "two.toml", "patience = 2\n" + text))
    assert (limits, default) == ({"sfdr": 5400, "noise": 3600}, 3600)
    with pytest.raises(MeasureError, match="no such configuration"):
        timeouts(tmp_path / "missing.toml")
    with pytest.raises(MeasureError):
        timeouts(write_config(tmp_path / "garbled.toml", "[[bench]\nname = \n"))


def test_main_names_a_run_above_a_third_of_its_time_out(tmp_path, capsys):
    print("a 700 s run under the 1800 s default, then the same run under 45 minutes")
    make_run(tmp_path / "run" / "spec" / "sfdr" / "tt", 1000, 1700)
    make_run(tmp_path / "run" / "spec" / "noise" / "tt", 1000, 1010)
    short = write_config(tmp_path / "short.toml", '[[bench]]\nname = "sfdr"\n')
    assert main(["runtime", str(short), str(tmp_path / "run")]) == 0
    assert "above a third of the time-out: sfdr" in capsys.readouterr().out
    long = write_config(tmp_path / "long.toml", '[[bench]]\nname = "sfdr"\nminutes = 45\n')
    assert main(["runtime", str(long), str(tmp_path / "run")]) == 0
    assert "every longest run is within a third" in capsys.readouterr().out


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
    config = write_config(tmp_path / "config.toml", "")
    assert main(["runtime", str(config), str(tmp_path)]) == 1
    assert "wrote nothing" in capsys.readouterr().err


def make_process(proc, pid, name, folder, on_cpu_ns, waiting_ns, start=4242):
    entry = proc / str(pid)
    entry.mkdir(parents=True)
    (entry / "comm").write_text(f"{name}\n")
    fields = ["S", "1"] + ["0"] * 17 + [str(start)] + ["0"] * 10
    (entry / "stat").write_text(f"{pid} ({name} x) {' '.join(fields)}\n")
    if on_cpu_ns is not None:
        (entry / "schedstat").write_text(f"{on_cpu_ns} {waiting_ns} 17\n")
    (entry / "cwd").symlink_to(folder)


def test_sampler_reads_simulators_only(tmp_path):
    print("an ngspice of 2.5 s on a CPU and 0.5 s waiting, a shell, and an ngspice that ended while read")
    proc = tmp_path / "proc"
    make_process(proc, 101, "ngspice", tmp_path / "run", 2_500_000_000, 500_000_000)
    make_process(proc, 102, "bash", tmp_path / "run", 9_000_000_000, 0)
    make_process(proc, 103, "ngspice", tmp_path / "other", None, None)
    (proc / "self").mkdir()
    found = sample(proc)
    assert found == {(101, 4242): (str(tmp_path / "run"), 2.5, 0.5)}


def test_sample_table_round_trip_and_garbled_rows(tmp_path):
    print("a written table read back, then a missing file, a wrong header and a short row")
    path = tmp_path / "cpu.tsv"
    write_table(path, {(7, 1): ("/runs/sfdr/tt", 312.345, 4.5), (3, 1): ("/runs/noise/tt", 2.0, 0.25)})
    assert read_table(path) == [("/runs/noise/tt", 2.0, 0.25), ("/runs/sfdr/tt", 312.35, 4.5)]
    with pytest.raises(MeasureError, match="no CPU sample table"):
        read_table(tmp_path / "missing.tsv")
    path.write_text("cwd\tcpu\n")
    with pytest.raises(MeasureError, match="not a CPU sample table"):
        read_table(path)
    path.write_text("folder\tpid\tcpu_s\twait_s\n/runs/sfdr/tt\t7\t312.3\n")
    with pytest.raises(MeasureError, match="garbled row"):
        read_table(path)
