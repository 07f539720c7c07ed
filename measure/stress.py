"""Largest device voltages from an ngspice raw file."""

from pathlib import Path

import numpy as np

from measure.errors import MeasureError
from measure.netlist import mos_devices


def node_voltage(vectors, node):
    if node == "0":
        return 0.0
    key = f"v({node})"
    if key not in vectors:
        raise MeasureError(f"no voltage saved for node {node}")
    return vectors[key]


def device_stress(vectors, devices):
    """Largest |Vgs|, |Vgd| and |Vds| of each device over the record.

    Returns (path, volts, pair) tuples, worst first.
    """
    if not devices:
        raise MeasureError("no devices to check")
    result = []
    for path, _model, (drain, gate, source, _bulk) in devices:
        d, g, s = (node_voltage(vectors, node) for node in (drain, gate, source))
        pairs = {"gs": g - s, "gd": g - d, "ds": d - s}
        name, worst = max(
            ((pair, float(np.max(np.abs(np.broadcast_to(v, vectors["time"].shape))))) for pair, v in pairs.items()),
            key=lambda item: item[1],
        )
        result.append((path, worst, name))
    return sorted(result, key=lambda item: item[1], reverse=True)


RATED_VOLTS = 3.3


def stress(vectors, folder):
    """Largest device voltage below xdut, with every device above the rating printed."""
    devices = mos_devices([Path(folder) / "run.sp", Path(folder) / "cells.spice"], "xdut")
    found = device_stress(vectors, devices)
    for path, volts, pair in found:
        if volts > RATED_VOLTS:
            print(f"above rating: {path} v{pair} {volts:.3f} V")
    print(f"stress_v = {found[0][1]:.4f}")
