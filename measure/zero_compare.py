"""Nulling-element comparison table of make zero_compare."""

import csv
import itertools
import math
import re
import sys
from pathlib import Path

from measure.errors import MeasureError
from measure.settling import worst
from measure.table import check_operating_point, read_figures, read_operating_points

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_wcs", "ss_bcs")
LOADS = {"1pf": 1.0, "2pf": 2.0}
ELEMENTS = ("tracking", "fixed")
ZERO_FIGURES = ("rz_ohm", "gm6_ms", "cc_pf", "rz_gm6", "zero_mhz")
MARGIN_FIGURE = "phase_margin_deg"
SETTLE_FIGURE = "settle_ns"
SETTLING_STEPS = 2
COLUMNS = ("corner", "load_pf", "element") + ZERO_FIGURES + (MARGIN_FIGURE, SETTLE_FIGURE)
KEYS = ("corner", "load_pf", "element")
HEADER = "# written by python3 -m measure.zero_compare from the runs of make zero_compare"
STEP = re.compile(r"^step at \S+ ns to \S+ V: settled in (\S+) ns$")

# The post prints each step to 0.01 ns and the worst to 0.001 ns
SETTLE_AGREEMENT_NS = 0.006


def row_order():
    """Position of every (corner, load, element) in a table, elements outermost."""
    places = itertools.product(ELEMENTS, LOADS.values(), CORNERS)
    return {(corner, load, element): index for index, (element, load, corner) in enumerate(places)}


def write_table(rows, path):
    """Write the rows, one for each corner, load and element, as CSV."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(HEADER + "\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: row[key] for key in COLUMNS})


def read_table(path):
    """Rows of a comparison table, with every corner, load and element present once."""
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
        for key in COLUMNS:
            if key in row:
                continue
            try:
                row[key] = float(raw[key])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: row {number}: {key} is not a number: {raw[key]!r}") from None
            if not math.isfinite(row[key]):
                raise MeasureError(f"{path}: row {number}: {key} is not finite")
        rows.append(row)
    order = row_order()
    keys = sorted(tuple(row[key] for key in KEYS) for row in rows)
    if keys != sorted(order):
        raise MeasureError(f"{path}: the rows are not one for each corner, load and element")
    return sorted(rows, key=lambda row: order[tuple(row[key] for key in KEYS)])


def run_folder(sweep, element, load, bench, corner):
    """The one run folder that signoff sim left for a bench at a corner."""
    parent = Path(sweep) / element / load / f"{bench}_{corner}" / "spec" / bench
    folders = sorted(path for path in parent.glob("*") if path.is_dir())
    if len(folders) != 1:
        raise MeasureError(f"{element} {bench} at {corner}, {load}: {len(folders)} run folders, expected one")
    return folders[0]


def settle_ns(log):
    """Slower of the two hold steps in a settling post log, checked against its settle_ns."""
    log = Path(log)
    printed = read_figures(log, [SETTLE_FIGURE])[SETTLE_FIGURE]
    steps = []
    for line in log.read_text(errors="replace").splitlines():
        match = STEP.match(line.strip())
        if not match:
            continue
        try:
            steps.append(float(match.group(1)))
        except ValueError:
            raise MeasureError(f"{log}: garbled step line {line.strip()!r}") from None
        if not math.isfinite(steps[-1]):
            raise MeasureError(f"{log}: a step time is not finite")
    if len(steps) != SETTLING_STEPS:
        raise MeasureError(f"{log}: {len(steps)} settling steps, expected {SETTLING_STEPS}")
    slowest = worst(steps)
    if abs(slowest - printed) > SETTLE_AGREEMENT_NS:
        raise MeasureError(f"{log}: {SETTLE_FIGURE} {printed} is not the slower step, {slowest} ns")
    return printed


def collect(sweep):
    """Figures of every run of a make zero_compare sweep.

    The zero bench runs with the 1 pF load only, because Rz, gm6 and Cc are read at the
    operating point and 1 kHz, where the load does not enter, so both load rows carry its figures.
    """
    rows = []
    for element, (load, load_pf), corner in itertools.product(ELEMENTS, LOADS.items(), CORNERS):
        zero = run_folder(sweep, element, "1pf", "zero_compare", corner)
        check_operating_point(f"{element} {corner}", read_operating_points(zero / "run.log")["mid"])
        row = {"corner": corner, "load_pf": load_pf, "element": element}
        row.update(read_figures(zero / "run.log", ZERO_FIGURES))
        loop = run_folder(sweep, element, load, "pm_hold", corner)
        row.update(read_figures(loop / "post.log", [MARGIN_FIGURE]))
        row[SETTLE_FIGURE] = settle_ns(run_folder(sweep, element, load, "settling", corner) / "post.log")
        rows.append(row)
    return rows


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m measure.zero_compare SWEEP_FOLDER TABLE", file=sys.stderr)
        return 2
    try:
        print(f"zero_compare: reading the runs in {argv[1]}")
        rows = collect(argv[1])
    except MeasureError as error:
        print(f"zero_compare: {error}", file=sys.stderr)
        return 1
    print(
        f"{'corner':8} {'load':>4} {'element':9} {'Rz ohm':>8} {'gm6 mS':>7} {'Cc pF':>6} {'Rz*gm6':>7} "
        f"{'zero MHz':>9} {'PM deg':>7} {'settle ns':>9}"
    )
    for row in rows:
        print(
            f"{row['corner']:8} {row['load_pf']:2.0f}pF {row['element']:9} {row['rz_ohm']:8.1f} {row['gm6_ms']:7.3f} "
            f"{row['cc_pf']:6.3f} {row['rz_gm6']:7.3f} {row['zero_mhz']:9.1f} {row['phase_margin_deg']:7.2f} "
            f"{row['settle_ns']:9.2f}"
        )
    write_table(rows, argv[2])
    print(f"zero_compare: wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
