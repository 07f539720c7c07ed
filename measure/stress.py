"""Largest device voltages from an ngspice raw file."""

import numpy as np

from measure.errors import MeasureError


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
