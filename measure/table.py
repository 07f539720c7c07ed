"""ngspice output readers."""

import math
import re
from pathlib import Path

import numpy as np

from measure.errors import MeasureError

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def read_table(path, columns):
    """Read a wrdata file into an array of shape (rows, columns).

    wrdata writes a scale column before every vector, so a file of two
    vectors has four columns. Every line must hold exactly `columns` finite
    numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite")
        rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: no data")
    return np.array(rows)


def read_waveforms(folder, name, count=2):
    """Time and each vector of a wrdata file of `count` vectors, v(vout) v(vin) by default."""
    table = read_table(Path(folder) / name, 2 * count)
    times = table[:, 0::2]
    if not np.array_equal(times, np.repeat(times[:, :1], count, axis=1)):
        raise MeasureError(f"{name}: the time columns differ")
    return (table[:, 0], *table[:, 1::2].T)


def read_figures(path, names):
    """Read 'name = number' lines of a run log and return the named ones.

    The last value printed under a name wins, as ngspice prints a name
    again on each pass. A name missing from the log, or printed with
    something that isn't a finite number, is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")

    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: {match.group(1)} is not finite")
            found[match.group(1)] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return found


def read_raw(path):
    """Vectors of a binary real ngspice raw file: name -> array."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = [part.strip() for part in line.split("\t") if part.strip()]
            if len(parts) < 3 or not parts[0].isdigit():
                raise MeasureError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path}: only real data is read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the variable or point count") from None
    if count != len(names):
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} declared")

    body = data[marker + len(b"Binary:\n") :]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def spice_number(text):
    """A number in SPICE notation, such as 100u or 2.5meg."""
    match = SPICE_NUMBER.match(text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


OPERATING_POINT = re.compile(r"^operating point (\S+): (.*)$")


def read_operating_points(path):
    """'operating point NAME: key value ...' lines of a run log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    points = {}
    for line in path.read_text(errors="replace").splitlines():
        match = OPERATING_POINT.match(line.strip())
        if not match:
            continue
        words = match.group(2).split()
        if len(words) % 2:
            raise MeasureError(f"{path}: garbled operating point line {line.strip()!r}")
        values = {}
        for key, value in zip(words[::2], words[1::2]):
            try:
                values[key] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: {key} is not a number in {line.strip()!r}") from None
            if not math.isfinite(values[key]):
                raise MeasureError(f"{path}: {key} is not finite")
        points[match.group(1)] = values
    if not points:
        raise MeasureError(f"{path}: no operating point printed")
    return points


OPERATING_POINT_TOLERANCE = 10e-3
# Largest trim that a common-mode tie may need to reach the clocked run
TRIM_LIMIT = 20e-3
MIN_MS_VGS = 2.0


def check_operating_point(name, values, min_ms_vgs=MIN_MS_VGS):
    """Refuse a clock-held run whose fixtures missed their target."""
    missing = [key for key in ("vout", "target") if key not in values]
    if missing:
        raise MeasureError(f"operating point {name}: no {' or '.join(missing)} printed")
    error = values["vout"] - values["target"]
    print(f"operating point {name}: vout {values['vout']:.4f} V, target {values['target']:.4f} V")
    if abs(error) > OPERATING_POINT_TOLERANCE:
        raise MeasureError(f"operating point {name}: vout is {error * 1e3:+.1f} mV from its target")
    if "trim" in values:
        print(f"operating point {name}: tie trimmed by {values['trim'] * 1e3:+.2f} mV")
        if abs(values["trim"]) > TRIM_LIMIT:
            raise MeasureError(f"operating point {name}: the tie needed {values['trim'] * 1e3:+.1f} mV of trim")
    if "ms_vgs" in values:
        print(f"operating point {name}: Ms Vgs {values['ms_vgs']:.3f} V")
        if values["ms_vgs"] < min_ms_vgs:
            raise MeasureError(f"operating point {name}: Ms has only {values['ms_vgs']:.3f} V of Vgs")
