"""Loop gain by double injection, and phase margin."""

import math
from pathlib import Path

import numpy as np

from measure.errors import MeasureError
from measure.table import read_table


def tian_loop_gain(driver_v, load_v, source_i):
    """Loop gain from a voltage and a current injection at one break.

    The break is a voltage source from the driving node (the amplifier's
    output) to the loaded node, positive at the loaded node. In the voltage
    run the source carries 1 V and nothing else is injected; `driver_v` and
    `load_v` are the two node voltages. In the current run the source
    carries 0 V and 1 A is injected into the loaded node; `source_i` is the
    current ngspice reports for the source (flowing from the loaded node
    into the driving node). Each argument is a complex array over
    frequency. T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv the returned voltage
    ratio and Ti the returned current ratio.
    """
    driver_v, load_v, source_i = (np.asarray(x, dtype=complex) for x in (driver_v, load_v, source_i))
    if not driver_v.shape == load_v.shape == source_i.shape or driver_v.ndim != 1:
        raise MeasureError("injection records must be equal one-dimensional arrays")
    if not all(np.all(np.isfinite(x)) for x in (driver_v, load_v, source_i)):
        raise MeasureError("injection record holds a value that is not finite")
    if np.any(load_v == 0) or np.any(source_i == 1):
        raise MeasureError("injection record is degenerate")

    voltage_ratio = -driver_v / load_v
    current_ratio = source_i / (1 - source_i)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and the crossover frequency of a loop gain.

    The loop gain is positive at low frequency for negative feedback. The
    crossover is the first frequency at which |T| falls through 1; the
    phase is unwrapped from the lowest frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.shape != loop_gain.shape or frequency.ndim != 1 or frequency.size < 3:
        raise MeasureError("frequency and loop gain must be equal one-dimensional records")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency does not increase")

    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is not above 1")
    if np.real(loop_gain[0]) <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency; the feedback is not negative")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to 1 in the swept range")

    index = below[0]
    phase = np.unwrap(np.angle(loop_gain))
    logf = np.log10(frequency[index - 1 : index + 1])
    logm = np.log10(magnitude[index - 1 : index + 1])
    share = logm[0] / (logm[0] - logm[1])
    crossover = 10 ** (logf[0] + share * (logf[1] - logf[0]))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180.0 + math.degrees(phase_at), crossover


def blocks(table, name):
    """Split appended AC sweeps where the frequency starts again."""
    starts = [0] + list(np.nonzero(np.diff(table[:, 0]) < 0)[0] + 1) + [len(table)]
    parts = [table[a:b] for a, b in zip(starts[:-1], starts[1:])]
    if len({len(part) for part in parts}) != 1:
        raise MeasureError(f"{name}: the appended sweeps differ in length")
    return parts


def loop_gains(folder, count, prefix="pm"):
    """Frequency and loop gain of each double-injection pair in turn."""
    voltage_name, current_name = f"{prefix}_voltage.txt", f"{prefix}_current.txt"
    voltages = blocks(read_table(Path(folder) / voltage_name, 6), voltage_name)
    currents = blocks(read_table(Path(folder) / current_name, 3), current_name)
    if len(voltages) != count or len(currents) != count:
        raise MeasureError(
            f"{count} operating points but {len(voltages)} and {len(currents)} injection sweeps "
            f"in {voltage_name} and {current_name}"
        )
    result = []
    for voltage, current in zip(voltages, currents):
        if voltage.shape[0] != current.shape[0] or not np.allclose(voltage[:, 0], current[:, 0]):
            raise MeasureError("the two injections have different frequencies")
        driver = voltage[:, 1] + 1j * voltage[:, 2]
        load = voltage[:, 4] + 1j * voltage[:, 5]
        source = current[:, 1] + 1j * current[:, 2]
        result.append((voltage[:, 0], tian_loop_gain(driver, load, source)))
    return result


def loop_margins(folder, count, prefix="pm"):
    """Phase margin and crossover of each double-injection pair in turn."""
    return [phase_margin(frequency, gain) for frequency, gain in loop_gains(folder, count, prefix)]
