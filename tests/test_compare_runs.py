"""Tests of the comparison of two sign-off runs."""

import pytest

from measure import MeasureError
from measure.compare_runs import compare, main, margin, moved, read_values, row_limits, sampled_summary

HEADER = "row,where,value,unit,netlist\n"


def write_values(path, rows):
    path.write_text(HEADER + "".join(f"{row},{where},{value},dB,configured\n" for row, where, value in rows))
    return path


def write_config(folder):
    (folder / "limits.toml").write_text('[[spec]]\nname = "sfdr"\nfigure = "sfdr.sfdr_db"\nmin = 64\n')
    config = folder / "config.toml"
    config.write_text(
        'include = "limits.toml"\n\n[[spec]]\nname = "offset"\nfigure = "offset.offset_mv"\nmin = -15\nmax = 15\n'
        '\n[[spec]]\nname = "error"\nfigure = "function.max_error_mv"\nmax = 20\n'
    )
    return config


def test_margin_is_the_distance_to_the_nearer_limit():
    print("a value of 5 and of -5 between -15 and 15, 72 above 64, 22 above a maximum of 20")
    assert margin(5.0, (-15, 15)) == pytest.approx(10.0)
    assert margin(-5.0, (-15, 15)) == pytest.approx(10.0)
    assert margin(72.0, (64, None)) == pytest.approx(8.0)
    assert margin(22.0, (None, 20)) == pytest.approx(-2.0)
    with pytest.raises(MeasureError, match="without a limit"):
        margin(1.0, (None, None))


def test_a_change_is_judged_against_a_tenth_of_the_margin(tmp_path, monkeypatch):
    print("sfdr 72 dB moving by -0.5 and -1.0 dB, an error of 10 mV moving by +0.5 and +1.5 mV")
    monkeypatch.chdir(tmp_path)
    limits = row_limits(write_config(tmp_path))
    assert limits == {"sfdr": (64, None), "offset": (-15, 15), "error": (None, 20)}
    before = {("sfdr", "tt", 0): 72.0, ("error", "tt", 0): 10.0}
    small = compare(limits, before, {("sfdr", "tt", 0): 71.5, ("error", "tt", 0): 10.5})
    large = compare(limits, before, {("sfdr", "tt", 0): 71.0, ("error", "tt", 0): 11.5})
    assert [line[4] for line in small] == pytest.approx([0.8, 1.0])
    assert [moved(line) for line in small] == [False, False]
    assert [moved(line) for line in large] == [True, True]


def test_three_sigma_pairs_and_samples(tmp_path):
    print("two values under one place, and two samples at tt changing by +0.1 and -0.3")
    before = read_values(write_values(tmp_path / "before.csv", [
        ("offset", '"tt, 3sigma of 30 samples"', -0.41), ("offset", '"tt, 3sigma of 30 samples"', -0.12),
        ("sfdr", "tt sample 1", 70.0), ("sfdr", "tt sample 2", 72.0),
    ]))
    assert before[("offset", "tt, 3sigma of 30 samples", 1)] == pytest.approx(-0.12)
    after = dict(before)
    after[("sfdr", "tt sample 1", 0)] = 70.1
    after[("sfdr", "tt sample 2", 0)] = 71.7
    lines = compare({"offset": (-15, 15), "sfdr": (64, None)}, before, after)
    largest, smallest, count = sampled_summary(lines)[("sfdr", "tt")]
    assert (largest, smallest, count) == (pytest.approx(0.3), pytest.approx(0.6), 2)


def test_missing_or_garbled_figures_fail(tmp_path, capsys, monkeypatch):
    print("a figure in one run only, a value that is not a number, a file that is not a values table")
    monkeypatch.chdir(tmp_path)
    config = write_config(tmp_path)
    before = write_values(tmp_path / "before.csv", [("sfdr", "tt", 72.0), ("sfdr", "ss_hot", 71.0)])
    after = write_values(tmp_path / "after.csv", [("sfdr", "tt", 72.0)])
    assert main(["compare", str(config), str(before), str(after)]) == 1
    assert "sfdr at ss_hot, missing in the second" in capsys.readouterr().err
    garbled = write_values(tmp_path / "garbled.csv", [("sfdr", "tt", "nan dB")])
    with pytest.raises(MeasureError, match="not a number"):
        read_values(garbled)
    with pytest.raises(MeasureError, match="not finite"):
        read_values(write_values(tmp_path / "infinite.csv", [("sfdr", "tt", "inf")]))
    (tmp_path / "other.csv").write_text("name,value\nsfdr,1\n")
    with pytest.raises(MeasureError, match="not a values table"):
        read_values(tmp_path / "other.csv")
    unknown = write_values(tmp_path / "unknown.csv", [("noise", "tt", 1.0)])
    assert main(["compare", str(config), str(unknown), str(unknown)]) == 1
    assert "row noise has no limit" in capsys.readouterr().err


def test_main_prints_every_figure_and_counts_the_moved_ones(tmp_path, capsys, monkeypatch):
    print("one figure within its tenth and one beyond")
    monkeypatch.chdir(tmp_path)
    config = write_config(tmp_path)
    before = write_values(tmp_path / "before.csv", [("sfdr", "tt", 72.0), ("error", "tt", 10.0)])
    after = write_values(tmp_path / "after.csv", [("sfdr", "tt", 71.9), ("error", "tt", 12.0)])
    assert main(["compare", str(config), str(before), str(after)]) == 0
    out = capsys.readouterr().out
    assert "1 of 2 figures moved" in out
    assert out.count("moved") == 2
