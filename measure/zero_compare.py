"""Nulling-element comparison table of make zero_compare."""

import csv
import itertools
import math
import sys
from pathlib import Path

from measure.errors import MeasureError
from measure.post import check_operating_point
from measure.table import read_figures, read_operating_points

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
ELEMENTS = ("tracking", "fixed")
ZERO_FIGURES = ("rz_ohm", "gm6_ms", "cc_pf", "rz_gm6", "zero_mhz")
MARGIN_FIGURE = "phase_margin_deg"
COLUMNS = ("corner", "element") + ZERO_FIGURES + (MARGIN_FIGURE,)
HEADER = "# written by python3 -m measure.zero_compare from the runs of make zero_compare"


def write_table(rows, path):
    """Write the rows, one for each corner and element, as CSV."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(HEADER + "\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: row[key] for key in COLUMNS})


def read_table(path):
    """Rows of a comparison table, with every corner and element present."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise MeasureError(f"{path}: columns {reader.fieldnames} are not {list(COLUMNS)}")
    rows = []
    for number, raw in enumerate(reader, start=2):
        row = {"corner": raw["corner"], "element": raw["element"]}
        for key in COLUMNS[2:]:
            try:
                row[key] = float(raw[key])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: row {number}: {key} is not a number: {raw[key]!r}") from None
            if not math.isfinite(row[key]):
                raise MeasureError(f"{path}: row {number}: {key} is not finite")
        rows.append(row)
    order = {(corner, element): index for index, (element, corner) in enumerate(itertools.product(ELEMENTS, CORNERS))}
    keys = [(row["corner"], row["element"]) for row in rows]
    if sorted(keys, key=lambda key: order.get(key, -1)) != sorted(order, key=order.get):
        raise MeasureError(f"{path}: the rows are not one for each corner and element")
    return sorted(rows, key=lambda row: order[(row["corner"], row["element"])])


def run_folder(sweep, element, bench, corner):
    """The one run folder that signoff sim left for a bench at a corner."""
    folders = sorted(path for path in (Path(sweep) / element / f"{bench}_{corner}" / "spec" / bench).glob("*") if path.is_dir())
    if len(folders) != 1:
        raise MeasureError(f"{element} {bench} at {corner}: {len(folders)} run folders, expected one")
    return folders[0]


def collect(sweep):
    """Figures of every run of a make zero_compare sweep."""
    rows = []
    for element, corner in itertools.product(ELEMENTS, CORNERS):
        zero = run_folder(sweep, element, "zero_compare", corner)
        check_operating_point(f"{element} {corner}", read_operating_points(zero / "run.log")["mid"])
        row = {"corner": corner, "element": element}
        row.update(read_figures(zero / "run.log", ZERO_FIGURES))
        loop = run_folder(sweep, element, "pm_hold", corner)
        row.update(read_figures(loop / "post.log", [MARGIN_FIGURE]))
        rows.append(row)
    return rows


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m measure.zero_compare SWEEP_FOLDER TABLE", file=sys.stderr)
        return 2
    try:
        rows = collect(argv[1])
    except MeasureError as error:
        print(f"zero_compare: {error}", file=sys.stderr)
        return 1
    print(f"{'corner':8} {'element':9} {'Rz ohm':>8} {'gm6 mS':>7} {'Cc pF':>6} {'Rz*gm6':>7} {'zero MHz':>9} {'PM deg':>7}")
    for row in rows:
        print(
            f"{row['corner']:8} {row['element']:9} {row['rz_ohm']:8.1f} {row['gm6_ms']:7.3f} {row['cc_pf']:6.3f} "
            f"{row['rz_gm6']:7.3f} {row['zero_mhz']:9.1f} {row['phase_margin_deg']:7.2f}"
        )
    write_table(rows, argv[2])
    print(f"zero_compare: wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
