"""Latch-up tie distance and wide-metal spacing on drawn GDS files.

Run as `python3 -m measure.kitrules GDS...`. It prints the worst figure of
each rule over every file, which the configuration holds; the kit's DRC
stays the check.
"""

import os
import sys

import numpy as np

from measure.errors import MeasureError

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Wide-line classes: figure, layers, width above, run above, the kit's space
WIDE_CLASSES = [
    ("metal1_wide_space_um", ["Metal1"], 0.30, 1.0, 0.22),
    ("metal2_5_wide_space_um", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("metal1_5_very_wide_space_um", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("topmetal2_wide_space_um", ["TopMetal2"], 5.0, 50.0, 5.0),
]
SEARCH_UM = 10.0
GRID_UM = 0.1


def _db():
    try:
        import klayout.db as db
    except ImportError as error:
        raise MeasureError("the klayout module is missing") from error
    return db


def read_layout(path):
    """Layout and its single top cell."""
    db = _db()
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"{path}: unreadable GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasureError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, cell, layer):
    db = _db()
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def boxes_um(shapes, dbu):
    """Rectangles (x1, y1, x2, y2) in um that cover a region exactly."""
    result = []
    for polygon in shapes.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise MeasureError("a shape is not Manhattan")
        result.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return np.array(result, dtype=float).reshape(-1, 4)


def grid_points(boxes, step=GRID_UM):
    """Points on a grid over each rectangle, its corners included."""
    points = []
    for x1, y1, x2, y2 in boxes:
        xs = np.unique(np.append(np.arange(x1, x2, step), x2))
        ys = np.unique(np.append(np.arange(y1, y2, step), y2))
        grid_x, grid_y = np.meshgrid(xs, ys)
        points.append(np.column_stack([grid_x.ravel(), grid_y.ravel()]))
    return np.vstack(points) if points else np.zeros((0, 2))


def farthest_distance(sources, targets, step=GRID_UM):
    """Largest distance from any point of the source rectangles to the nearest target rectangle."""
    if len(sources) == 0:
        raise MeasureError("no source area to measure")
    if len(targets) == 0:
        raise MeasureError("no target area to measure against")
    points = grid_points(sources, step)
    worst = 0.0
    for start in range(0, len(points), 20000):
        chunk = points[start:start + 20000]
        px = chunk[:, 0:1]
        py = chunk[:, 1:2]
        dx = np.maximum(np.maximum(targets[:, 0] - px, px - targets[:, 2]), 0)
        dy = np.maximum(np.maximum(targets[:, 1] - py, py - targets[:, 3]), 0)
        nearest = np.sqrt(dx * dx + dy * dy).min(axis=1)
        worst = max(worst, float(nearest.max()))
    return worst


def tie_distance(layout, cell):
    """LU.b: largest distance from N+ active outside a well to a substrate tie, in um."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        raise MeasureError("no N+ area outside a well")
    if ties.is_empty():
        raise MeasureError("no substrate tie")
    return farthest_distance(boxes_um(nplus, layout.dbu), boxes_um(ties, layout.dbu))


def wide_space(layout, cell, layer, width, run, search=SEARCH_UM):
    """Smallest space from a part of a line wider than width to another shape, over a run above run."""
    db = _db()
    dbu = layout.dbu
    metal = region(layout, cell, METALS[layer])
    half = int(round(width / 2 / dbu))
    wide = metal.sized(-half).sized(half) & metal
    smallest = search
    if wide.is_empty():
        return smallest, 0
    count = 0
    for polygon in metal.each():
        own = db.Region(polygon)
        wide_part = wide & own
        if wide_part.is_empty():
            continue
        count += 1
        window = db.Region(polygon.bbox().enlarged(int(round(search / dbu))))
        others = metal.interacting(window) - own
        if others.is_empty():
            continue
        pairs = wide_part.separation_check(
            others, int(round(search / dbu)), False, db.Metrics.Projection, None,
            int(round(run / dbu)) + 1, None)
        for pair in pairs.each():
            smallest = min(smallest, pair.distance() * dbu)
    return smallest, count


def measure(path):
    """Figures of one GDS: tie distance and the smallest space of each wide class."""
    layout, cell = read_layout(path)
    figures = {"lu_tie_um": tie_distance(layout, cell)}
    for name, layers, width, run, _ in WIDE_CLASSES:
        figures[name] = min(wide_space(layout, cell, layer, width, run)[0] for layer in layers)
    return cell.name, figures


def main(argv):
    paths = argv[1:]
    if not paths:
        print("usage: python3 -m measure.kitrules GDS...", file=sys.stderr)
        return 2
    worst = {}
    try:
        for path in paths:
            name, figures = measure(path)
            print(f"{name}: " + ", ".join(f"{key} {value:.3f}" for key, value in figures.items()))
            for key, value in figures.items():
                if key == "lu_tie_um":
                    worst[key] = max(worst.get(key, value), value)
                else:
                    worst[key] = min(worst.get(key, value), value)
    except MeasureError as error:
        print(f"kitrules: {error}", file=sys.stderr)
        return 1
    print(f"files = {len(paths)}")
    for key, value in worst.items():
        print(f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
