"""Figures of two sign-off runs side by side."""

import csv
import math
import re
import sys
from pathlib import Path

from measure.config import read_config
from measure.errors import MeasureError

SAMPLE = re.compile(r"^(.*) sample \d+$")


def row_limits(config):
    """Lower and upper limit of every row of a configuration and the files it includes."""
    settings = read_config(config)
    rows = settings.get("spec", [])
    include = settings.get("include")
    if include:
        for name in [include] if isinstance(include, str) else include:
            rows = read_config(name).get("spec", []) + rows
    limits = {row["name"]: (row.get("min"), row.get("max")) for row in rows}
    if not limits:
        raise MeasureError(f"{config}: no rows")
    return limits


def read_values(path):
    """(row, where, occurrence) -> value of a values.csv, in its order.

    A three-sigma row gives two values under one place, told apart by their occurrence.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such values file")
    values = {}
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: not a values table")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}:{number}: {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {line['value']!r} is not finite")
            occurrence = 0
            while (line["row"], line["where"], occurrence) in values:
                occurrence += 1
            values[(line["row"], line["where"], occurrence)] = value
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def margin(value, bounds):
    """Distance from a value to the nearest limit of its row, negative where it misses one."""
    low, high = bounds
    distances = [value - low] if low is not None else []
    distances += [high - value] if high is not None else []
    if not distances:
        raise MeasureError("a row without a limit has no margin")
    return min(distances)


def compare(limits, before, after):
    """Each figure before and after, its change and a tenth of its margin before.

    Every figure must stand in both runs.
    """
    missing = sorted(set(before) ^ set(after))
    if missing:
        row, where, _ = missing[0]
        side = "second" if missing[0] in before else "first"
        raise MeasureError(f"{len(missing)} figures stand in one run only, such as {row} at {where}, missing in the {side}")
    lines = []
    for key, old in before.items():
        if key[0] not in limits:
            raise MeasureError(f"row {key[0]} has no limit in the configuration")
        tolerance = margin(old, limits[key[0]]) / 10
        change = after[key] - old
        lines.append((key, old, after[key], change, tolerance))
    return lines


def moved(line):
    """True where a figure moved by more than a tenth of its margin, or the row missed its limit before."""
    _, _, _, change, tolerance = line
    return tolerance < 0 or abs(change) > tolerance


def sampled_summary(lines):
    """Largest change and smallest tolerance of each sampled row at each corner."""
    summary = {}
    for (row, where, _), _, _, change, tolerance in lines:
        match = SAMPLE.match(where)
        if match:
            key = (row, match.group(1))
            largest, smallest, count = summary.get(key, (0.0, float("inf"), 0))
            summary[key] = (max(largest, abs(change)), min(smallest, tolerance), count + 1)
    return summary


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m measure.compare_runs CONFIG BEFORE_VALUES_CSV AFTER_VALUES_CSV", file=sys.stderr)
        return 2
    try:
        lines = compare(row_limits(argv[1]), read_values(argv[2]), read_values(argv[3]))
    except MeasureError as error:
        print(f"compare_runs: {error}", file=sys.stderr)
        return 1

    # List every figure that is not a mismatch sample
    print(f"{'row':36s} {'where':28s} {'before':>12s} {'after':>12s} {'change':>10s} {'tenth':>9s}")
    for line in lines:
        (row, where, _), old, new, change, tolerance = line
        if SAMPLE.match(where):
            continue
        mark = "  missed before" if tolerance < 0 else "  moved" if moved(line) else ""
        print(f"{row:36s} {where:28s} {old:12.6g} {new:12.6g} {change:+10.4g} {tolerance:9.4g}{mark}")

    # Sum up the mismatch samples of each corner
    for (row, corner), (largest, smallest, count) in sampled_summary(lines).items():
        print(f"{row:36s} {corner + f' ({count} samples)':28s} largest change {largest:.4g}, smallest tenth {smallest:.4g}")
    count = sum(moved(line) for line in lines)
    print(f"{count} of {len(lines)} figures moved by more than a tenth of their margin or missed their limit before")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
