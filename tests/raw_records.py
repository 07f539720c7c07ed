"""Binary raw records for the tests."""

import numpy as np


def write_raw(path, vectors, points=None):
    """Write vectors as an ngspice binary raw file with one real plot."""
    names = list(vectors)
    if points is None:
        points = len(vectors[names[0]])
    header = [
        "Title: test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ] + [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names]).tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)
