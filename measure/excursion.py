"""Node excursions and recovery from an overrange input."""

import numpy as np

from measure.errors import MeasureError
from measure.sampling import as_record


def extremes(time, value):
    """Lowest and highest value of a record, with the time of each."""
    time, value = as_record(time, value)
    low, high = np.argmin(value), np.argmax(value)
    return (float(value[low]), float(time[low])), (float(value[high]), float(time[high]))


def rail_excursion(time, value, supply):
    """Largest excursion of a node above the supply or below ground.

    Returns (volts, time). The volts are negative while the node stays
    inside the rails, and then give the smallest distance to either rail.
    """
    time, value = as_record(time, value)
    supply = np.broadcast_to(np.asarray(supply, dtype=float), value.shape)
    beyond = np.maximum(value - supply, -value)
    index = int(np.argmax(beyond))
    return float(beyond[index]), float(time[index])


def worst_excursion(time, nodes, supply):
    """Worst rail excursion over several named nodes: (name, volts, time)."""
    if not nodes:
        raise MeasureError("no nodes to check")
    found = [(name, *rail_excursion(time, value, supply)) for name, value in nodes.items()]
    return max(found, key=lambda item: item[1])


def recovery_holds(levels, low, high, tolerance=0.1):
    """Indices of in-span holds that directly follow an out-of-span hold.

    The tolerance is wide because the levels are read at the input pin, which
    sags through the source resistance while the sampling network recovers.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2:
        raise MeasureError("at least two held levels are needed")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("a held level is not finite")
    inside = (levels >= low - tolerance) & (levels <= high + tolerance)
    return [index for index in range(1, levels.size) if inside[index] and not inside[index - 1]]


def node_vectors(vectors, nodes, name):
    """Named node records of a raw file, with the supply."""
    wanted = ["time", "v(vdd)"] + list(nodes.values())
    missing = [key for key in wanted if key not in vectors]
    if missing:
        raise MeasureError(f"{name} lacks {', '.join(missing)}")
    return {label: vectors[key] for label, key in nodes.items()}


def excursion(vectors, nodes, record="function.raw"):
    """Forward bias of the sampling network's junctions: top and x beyond the rails."""
    nodes = node_vectors(vectors, nodes, record)
    name, volts, when = worst_excursion(vectors["time"], nodes, vectors["v(vdd)"])
    if volts > 0:
        print(f"rail excursion: {name} {volts:.4f} V beyond a rail at {when * 1e9:.2f} ns")
    else:
        print(f"rail excursion: {name} stays {-volts:.4f} V inside the rails, closest at {when * 1e9:.2f} ns")
    print(f"rail_excursion_v = {max(volts, 0.0):.4f}")
