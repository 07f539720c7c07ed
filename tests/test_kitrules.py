"""Tests of the tie distance and wide-metal spacing measurements."""

import pytest

import klayout.db as db

from measure import MeasureError
from measure.kitrules import main, measure, tie_distance, wide_space, read_layout

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL2 = (10, 0)
METAL1 = (8, 0)


def write_gds(path, shapes):
    """GDS with one top cell holding (layer, x1, y1, x2, y2) boxes in um, in the order given."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def test_tie_distance_known(tmp_path):
    print("tie distance of a 1 um N+ square 10 um left of a tie")
    shapes = [(ACTIV, 0, 0, 1, 1)] + tie(11, 0, 12, 1)
    layout, cell = read_layout(write_gds(tmp_path / "a.gds", shapes))
    assert tie_distance(layout, cell) == pytest.approx(11.0, abs=0.01)


def test_tie_distance_worst_of_two_in_both_orders(tmp_path):
    print("tie distance picks the farther of two N+ areas in either order")
    near = (ACTIV, 5, 0, 6, 1)
    far = (ACTIV, 0, 10, 1, 11)
    for order, name in (([near, far], "b.gds"), ([far, near], "c.gds")):
        layout, cell = read_layout(write_gds(tmp_path / name, tie(11, 0, 12, 1) + order))
        assert tie_distance(layout, cell) == pytest.approx((11.0 ** 2 + 10.0 ** 2) ** 0.5, abs=0.02)


def test_tie_distance_ignores_well(tmp_path):
    print("N+ inside a well is not counted")
    shapes = [(ACTIV, 0, 0, 1, 1), (ACTIV, 40, 0, 41, 1), (NWELL, 39, -1, 42, 2)] + tie(2, 0, 3, 1)
    layout, cell = read_layout(write_gds(tmp_path / "d.gds", shapes))
    assert tie_distance(layout, cell) == pytest.approx(2.0, abs=0.01)


def test_tie_distance_without_tie_fails(tmp_path):
    layout, cell = read_layout(write_gds(tmp_path / "e.gds", [(ACTIV, 0, 0, 1, 1)]))
    with pytest.raises(MeasureError):
        tie_distance(layout, cell)


def test_wide_space_known(tmp_path):
    print("space beside a 0.5 um Metal2 line over a 3 um run")
    shapes = [(METAL2, 0, 0, 5, 0.5), (METAL2, 1, 0.8, 4, 1.0)]
    layout, cell = read_layout(write_gds(tmp_path / "f.gds", shapes))
    space, count = wide_space(layout, cell, "Metal2", 0.39, 1.0)
    assert space == pytest.approx(0.3, abs=1e-6)
    assert count == 1


def test_wide_space_smallest_in_both_orders(tmp_path):
    print("the closer of two neighbours wins in either order")
    line = (METAL2, 0, 0, 5, 0.5)
    above = (METAL2, 1, 0.8, 4, 1.0)
    below = (METAL2, 1, -0.45, 4, -0.25)
    for order, name in (([line, above, below], "g.gds"), ([below, above, line], "h.gds")):
        layout, cell = read_layout(write_gds(tmp_path / name, order))
        assert wide_space(layout, cell, "Metal2", 0.39, 1.0)[0] == pytest.approx(0.25, abs=1e-6)


def test_wide_space_skips_short_runs_and_narrow_lines(tmp_path):
    print("a short run beside a wide line and a narrow line's neighbour are not counted")
    shapes = [
        (METAL2, 0, 0, 5, 0.5),
        (METAL2, 2, 0.7, 2.5, 0.9),       # 0.2 um away but only 0.5 um of run
        (METAL2, 0, 3, 5, 3.3),           # narrow line
        (METAL2, 0, 3.51, 5, 3.71),       # 0.21 um beside the narrow line
        (METAL2, 0, 1.0, 5, 1.2),         # 0.5 um beside the wide line
    ]
    layout, cell = read_layout(write_gds(tmp_path / "i.gds", shapes))
    assert wide_space(layout, cell, "Metal2", 0.39, 1.0)[0] == pytest.approx(0.5, abs=1e-6)


def test_measure_reports_every_figure(tmp_path):
    shapes = [(ACTIV, 0, 0, 1, 1), (METAL1, 0, 0, 5, 0.4), (METAL1, 0, 0.65, 5, 0.85)] + tie(3, 0, 4, 1)
    name, figures = measure(write_gds(tmp_path / "j.gds", shapes))
    assert name == "top"
    assert figures["lu_tie_um"] == pytest.approx(3.0, abs=0.01)
    assert figures["metal1_wide_space_um"] == pytest.approx(0.25, abs=1e-6)
    assert figures["topmetal2_wide_space_um"] == pytest.approx(10.0)


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    with pytest.raises(MeasureError):
        read_layout(str(tmp_path / "missing.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03not a layout")
    with pytest.raises(MeasureError):
        read_layout(str(garbled))
    assert main(["kitrules", str(garbled)]) == 1
    assert main(["kitrules"]) == 2
