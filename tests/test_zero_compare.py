"""Tests of the nulling-element comparison table."""

import itertools

import pytest

from measure import MeasureError
from measure.zero_compare import CORNERS, ELEMENTS, collect, main, read_table, write_table


def write_runs(sweep, margins=None, rz=325.0, vout=1.6504):
    """Run folders of a whole sweep, as signoff sim leaves them."""
    for index, (element, corner) in enumerate(itertools.product(ELEMENTS, CORNERS)):
        zero = sweep / element / f"zero_compare_{corner}" / "spec" / "zero_compare" / corner
        zero.mkdir(parents=True)
        zero.joinpath("run.log").write_text(
            f"operating point mid: vout {vout} target 1.65\n"
            f"rz_ohm = {rz + index:.6e}\ngm6_ms = 5.720000e+00\ncc_pf = 3.750000e+00\n"
            f"rz_gm6 = {(rz + index) * 5.72e-3:.6e}\nzero_mhz = 4.900000e+01\n"
        )
        loop = sweep / element / f"pm_hold_{corner}" / "spec" / "pm_hold" / corner
        loop.mkdir(parents=True)
        margin = (margins or {}).get((element, corner), 65.0 + index)
        loop.joinpath("post.log").write_text(f"loop 0: margin {margin} deg\nphase_margin_deg = {margin:.3f}\n")


def test_sweep_figures_land_in_their_rows(tmp_path):
    write_runs(tmp_path, {("fixed", "ff_cold"): 58.5, ("tracking", "ss_hot"): 61.25})
    rows = collect(tmp_path)
    assert [(row["element"], row["corner"]) for row in rows] == list(itertools.product(ELEMENTS, CORNERS))
    assert rows[0]["rz_ohm"] == pytest.approx(325.0)
    assert rows[5]["rz_ohm"] == pytest.approx(330.0)
    assert rows[1]["phase_margin_deg"] == pytest.approx(61.25)
    assert rows[7]["phase_margin_deg"] == pytest.approx(58.5)
    assert rows[3]["rz_gm6"] == pytest.approx(328.0 * 5.72e-3)


def test_table_round_trip_keeps_order_and_values(tmp_path):
    write_runs(tmp_path / "sweep")
    rows = collect(tmp_path / "sweep")
    path = tmp_path / "table.csv"
    write_table(list(reversed(rows)), path)
    assert path.read_text().startswith("# written by")
    back = read_table(path)
    assert [(row["element"], row["corner"]) for row in back] == list(itertools.product(ELEMENTS, CORNERS))
    assert back[6]["rz_ohm"] == pytest.approx(331.0)
    assert back[6]["phase_margin_deg"] == pytest.approx(71.0)


def test_main_prints_and_writes(tmp_path, capsys):
    write_runs(tmp_path / "sweep")
    assert main(["zero_compare", str(tmp_path / "sweep"), str(tmp_path / "out" / "table.csv")]) == 0
    printed = capsys.readouterr().out
    assert "ss_cold  fixed" in printed and "wrote" in printed
    assert main(["zero_compare", str(tmp_path / "nothing"), str(tmp_path / "other.csv")]) == 1
    assert not (tmp_path / "other.csv").exists()


def test_missing_run_or_figure_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "fixed" / "pm_hold_ss_cold" / "spec" / "pm_hold" / "ss_cold" / "post.log").unlink()
    with pytest.raises(MeasureError, match="no such log"):
        collect(tmp_path)


def test_garbled_figure_fails(tmp_path):
    write_runs(tmp_path)
    log = tmp_path / "tracking" / "zero_compare_tt" / "spec" / "zero_compare" / "tt" / "run.log"
    log.write_text(log.read_text().replace("zero_mhz = 4.900000e+01", "zero_mhz = nan"))
    with pytest.raises(MeasureError, match="zero_mhz"):
        collect(tmp_path)


def test_missed_operating_point_fails(tmp_path):
    write_runs(tmp_path, vout=1.7)
    with pytest.raises(MeasureError, match="from its target"):
        collect(tmp_path)


def test_second_run_folder_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "fixed" / "pm_hold_tt" / "spec" / "pm_hold" / "tt_again").mkdir()
    with pytest.raises(MeasureError, match="2 run folders"):
        collect(tmp_path)


def test_table_with_a_missing_or_garbled_row_fails(tmp_path):
    write_runs(tmp_path / "sweep")
    path = tmp_path / "table.csv"
    write_table(collect(tmp_path / "sweep"), path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError, match="one for each corner"):
        read_table(path)
    path.write_text("\n".join(lines[:-1] + [lines[-2]]) + "\n")
    with pytest.raises(MeasureError, match="one for each corner"):
        read_table(path)
    path.write_text("\n".join(lines[:-1] + [lines[-1].replace("fixed", "fixed,")]) + "\n")
    with pytest.raises(MeasureError):
        read_table(path)
    path.write_text("\n".join(lines[:2] + [line.replace(".", "x", 1) for line in lines[2:]]) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_table(path)
    with pytest.raises(MeasureError, match="no such table"):
        read_table(tmp_path / "absent.csv")
