"""Tests of the nulling-element comparison table."""

import itertools

import pytest

from measure import MeasureError
from measure.zero_compare import CORNERS, ELEMENTS, LOADS, collect, main, read_table, settle_ns, write_table

PLACES = list(itertools.product(ELEMENTS, LOADS, CORNERS))


def run_path(sweep, element, load, bench, corner, name):
    """Run folder as signoff sim leaves it, with the --at suffix of the 2 pF runs."""
    suffix = "_load_side_36.46u" if load == "2pf" else ""
    return sweep / element / load / f"{bench}_{corner}" / "spec" / bench / f"{corner}{suffix}" / name


def step_log(first, second, worst=None):
    worst = max(first, second) if worst is None else worst
    return (
        f"step at 350.1 ns to 2.4500 V: settled in {first:.2f} ns\n"
        f"step at 600.1 ns to 0.8500 V: settled in {second:.2f} ns\n"
        f"settle_ns = {worst:.3f}\n"
    )


def write_runs(sweep, margins=None, steps=None, rz=325.0, vout=1.6504):
    """Run folders of a whole sweep, with known figures in every one."""
    for index, corner in enumerate(CORNERS):
        for element in ELEMENTS:
            log = run_path(sweep, element, "1pf", "zero_compare", corner, "run.log")
            log.parent.mkdir(parents=True)
            value = rz + index + (100 if element == "fixed" else 0)
            log.write_text(
                f"operating point mid: vout {vout} target 1.65\n"
                f"rz_ohm = {value:.6e}\ngm6_ms = 5.720000e+00\ncc_pf = 3.750000e+00\n"
                f"rz_gm6 = {value * 5.72e-3:.6e}\nzero_mhz = 4.900000e+01\n"
            )
    for number, (element, load, corner) in enumerate(PLACES):
        margin = (margins or {}).get((element, load, corner), 60.0 + number * 0.5)
        log = run_path(sweep, element, load, "pm_hold", corner, "post.log")
        log.parent.mkdir(parents=True)
        log.write_text(f"loop 0: margin {margin} deg\nphase_margin_deg = {margin:.3f}\n")
        first, second = (steps or {}).get((element, load, corner), (20.0 + number, 10.0))
        log = run_path(sweep, element, load, "settling", corner, "post.log")
        log.parent.mkdir(parents=True)
        log.write_text(step_log(first, second))


def test_sweep_figures_land_in_their_rows(tmp_path):
    write_runs(
        tmp_path,
        margins={("fixed", "2pf", "ff_wcs"): 58.5, ("tracking", "1pf", "ss_hot"): 61.25},
        steps={("fixed", "1pf", "ss_bcs"): (12.5, 31.25), ("tracking", "2pf", "tt"): (44.75, 18.0)},
    )
    rows = collect(tmp_path)
    assert len(rows) == 24
    assert [(row["element"], row["load_pf"], row["corner"]) for row in rows] == [
        (element, LOADS[load], corner) for element, load, corner in PLACES
    ]
    assert rows[0]["rz_ohm"] == pytest.approx(325.0)
    assert rows[5]["rz_ohm"] == pytest.approx(330.0)
    assert rows[11]["rz_ohm"] == pytest.approx(330.0)
    assert rows[12]["rz_ohm"] == pytest.approx(425.0)
    assert rows[3]["rz_gm6"] == pytest.approx(328.0 * 5.72e-3)
    assert rows[1]["phase_margin_deg"] == pytest.approx(61.25)
    assert rows[22]["phase_margin_deg"] == pytest.approx(58.5)
    assert rows[7]["phase_margin_deg"] == pytest.approx(63.5)
    assert rows[17]["settle_ns"] == pytest.approx(31.25)
    assert rows[6]["settle_ns"] == pytest.approx(44.75)
    assert rows[6]["load_pf"] == 2.0 and rows[0]["load_pf"] == 1.0
    assert rows[2]["settle_ns"] == pytest.approx(22.0)


@pytest.mark.parametrize("first, second", [(27.5, 13.75), (13.75, 27.5)])
def test_settling_takes_the_slower_step_in_either_order(tmp_path, first, second):
    log = tmp_path / "post.log"
    log.write_text(step_log(first, second))
    assert settle_ns(log) == pytest.approx(27.5)


def test_settling_refuses_a_worst_that_is_not_the_slower_step(tmp_path):
    log = tmp_path / "post.log"
    log.write_text(step_log(27.5, 13.75, worst=13.75))
    with pytest.raises(MeasureError, match="not the slower step"):
        settle_ns(log)


def test_settling_refuses_a_missing_or_garbled_step(tmp_path):
    log = tmp_path / "post.log"
    text = step_log(27.5, 13.75)
    log.write_text("\n".join(line for line in text.splitlines() if "600.1" not in line) + "\n")
    with pytest.raises(MeasureError, match="1 settling steps"):
        settle_ns(log)
    log.write_text(text.replace("13.75 ns", "x13 ns"))
    with pytest.raises(MeasureError, match="garbled step"):
        settle_ns(log)
    log.write_text(text.replace("settle_ns = 27.500", "settle_ns = inf"))
    with pytest.raises(MeasureError, match="settle_ns"):
        settle_ns(log)
    with pytest.raises(MeasureError, match="no such log"):
        settle_ns(tmp_path / "absent.log")


def test_table_round_trip_keeps_order_and_values(tmp_path):
    write_runs(tmp_path / "sweep")
    rows = collect(tmp_path / "sweep")
    path = tmp_path / "table.csv"
    write_table(list(reversed(rows)), path)
    assert path.read_text().startswith("# written by")
    back = read_table(path)
    assert [(row["element"], row["load_pf"], row["corner"]) for row in back] == [
        (element, LOADS[load], corner) for element, load, corner in PLACES
    ]
    assert back[18]["rz_ohm"] == pytest.approx(425.0)
    assert back[18]["phase_margin_deg"] == pytest.approx(69.0)
    assert back[18]["settle_ns"] == pytest.approx(38.0)


def test_main_prints_and_writes(tmp_path, capsys):
    write_runs(tmp_path / "sweep")
    assert main(["zero_compare", str(tmp_path / "sweep"), str(tmp_path / "out" / "table.csv")]) == 0
    printed = capsys.readouterr().out
    assert "ss_bcs    2pF fixed" in printed and "wrote" in printed
    assert main(["zero_compare", str(tmp_path / "nothing"), str(tmp_path / "other.csv")]) == 1
    assert not (tmp_path / "other.csv").exists()


@pytest.mark.parametrize(
    "element, load, bench, corner, name",
    [
        ("fixed", "1pf", "pm_hold", "ss_cold", "post.log"),
        ("tracking", "2pf", "settling", "ff_wcs", "post.log"),
        ("fixed", "1pf", "zero_compare", "ss_bcs", "run.log"),
    ],
)
def test_missing_run_or_figure_fails(tmp_path, element, load, bench, corner, name):
    write_runs(tmp_path)
    run_path(tmp_path, element, load, bench, corner, name).unlink()
    with pytest.raises(MeasureError, match="no such log"):
        collect(tmp_path)


def test_missing_run_folder_fails(tmp_path):
    write_runs(tmp_path)
    folder = run_path(tmp_path, "fixed", "2pf", "settling", "ss_bcs", "post.log").parent
    (folder / "post.log").unlink()
    folder.rmdir()
    with pytest.raises(MeasureError, match="0 run folders"):
        collect(tmp_path)


def test_garbled_figure_fails(tmp_path):
    write_runs(tmp_path)
    log = run_path(tmp_path, "tracking", "1pf", "zero_compare", "tt", "run.log")
    log.write_text(log.read_text().replace("zero_mhz = 4.900000e+01", "zero_mhz = nan"))
    with pytest.raises(MeasureError, match="zero_mhz"):
        collect(tmp_path)
    write_runs(tmp_path / "again")
    log = run_path(tmp_path / "again", "fixed", "2pf", "pm_hold", "ss_hot", "post.log")
    log.write_text("phase_margin_deg = 6x.5\n")
    with pytest.raises(MeasureError, match="phase_margin_deg is not a number"):
        collect(tmp_path / "again")


def test_missed_operating_point_fails(tmp_path):
    write_runs(tmp_path, vout=1.7)
    with pytest.raises(MeasureError, match="from its target"):
        collect(tmp_path)


def test_second_run_folder_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "fixed" / "2pf" / "pm_hold_tt" / "spec" / "pm_hold" / "tt_again").mkdir()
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
    path.write_text("\n".join(lines[:-1] + [lines[-1].replace(",2.0,", ",3.0,")]) + "\n")
    with pytest.raises(MeasureError, match="one for each corner"):
        read_table(path)
    path.write_text("\n".join(lines[:-1] + [lines[-1].replace("fixed", "fixed,")]) + "\n")
    with pytest.raises(MeasureError):
        read_table(path)
    path.write_text("\n".join(lines[:2] + [line.replace(".", "x", 1) for line in lines[2:]]) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_table(path)
    path.write_text("\n".join([lines[0], lines[1].replace(",settle_ns", "")] + lines[2:]) + "\n")
    with pytest.raises(MeasureError, match="columns"):
        read_table(path)
    with pytest.raises(MeasureError, match="no such table"):
        read_table(tmp_path / "absent.csv")
