"""Noise integration for .noise results."""

import math
import os
from pathlib import Path

import numpy as np

from measure.errors import MeasureError
from measure.table import check_operating_point, read_operating_points, read_raw

BOLTZMANN = 1.380649e-23


def integrate_density(frequency, density, low=None):
    """rms of a noise density in V/sqrt(Hz), integrated over frequency.

    The frequency points may be spaced logarithmically, as .noise writes
    them; the power density is integrated by the trapezoid rule, from `low`
    where it is given.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or frequency.size < 2:
        raise MeasureError("frequency and density must be equal one-dimensional records")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency does not increase")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("noise density is negative or not finite")

    if low is not None:
        if not frequency[0] <= low < frequency[-1]:
            raise MeasureError(f"lower limit {low:g} Hz lies outside the sweep")
        keep = frequency > low
        density = np.concatenate([[np.interp(low, frequency, density)], density[keep]])
        frequency = np.concatenate([[low], frequency[keep]])

    power = density**2
    total = float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency)))
    return math.sqrt(total)


def ktc_uv(temp_c, capacitance):
    """kT/C noise of a sampled capacitor, in uV rms."""
    if capacitance <= 0:
        raise MeasureError("capacitance must be positive")
    kelvin = temp_c + 273.15
    if kelvin <= 0:
        raise MeasureError("temperature below absolute zero")
    return math.sqrt(BOLTZMANN * kelvin / capacitance) * 1e6


def rss(*terms):
    """Root sum of squares of independent contributions."""
    if not terms:
        raise MeasureError("no contributions")
    if any(term < 0 or not math.isfinite(term) for term in terms):
        raise MeasureError("a contribution is negative or not finite")
    return math.sqrt(sum(term * term for term in terms))


def contributions(vectors, prefix="onoise_", low=None):
    """rms of each device's output noise, largest first.

    A device's own vector is one that no other vector name extends with
    '_' or ' ' (those are its separate noise sources); the total spectrum
    is left out.
    """
    if "frequency" not in vectors:
        raise MeasureError("no frequency vector")
    names = [name for name in vectors if name.startswith(prefix) and name != f"{prefix}spectrum"]
    if not names:
        raise MeasureError("no device noise vectors")
    devices = [
        name
        for name in names
        if not any(other != name and name.startswith(other) and name[len(other)] in "_ " for other in names)
    ]
    result = [(name[len(prefix) :], integrate_density(vectors["frequency"], vectors[name], low)) for name in devices]
    return sorted(result, key=lambda item: item[1], reverse=True)


SAMPLING_CAPACITANCE = 2.5e-12
NOISE_LOW_HZ = 1e6
NOISE_POINTS = ("hold", "track")


def noise_totals(
    folder, log="run.log", names=NOISE_POINTS, capacitance=SAMPLING_CAPACITANCE, reference_name="kT/Cs", temp=None
):
    """Integrated output noise of the track and hold phases in uV, printed with the largest devices.

    The track phase must lie above the kT/C noise of `capacitance`, which is
    named `reference_name` in the printout.
    """
    points = read_operating_points(Path(folder) / log)
    for name in names:
        if name not in points:
            raise MeasureError(f"no {name} operating point printed")
        check_operating_point(name, points[name])

    totals = {}
    for name in ("track", "hold"):
        record = f"noise_{name}.raw"
        vectors = read_raw(Path(folder) / record)
        missing = [key for key in ("frequency", "onoise_spectrum") if key not in vectors]
        if missing:
            raise MeasureError(f"{record} lacks {', '.join(missing)}")
        totals[name] = integrate_density(vectors["frequency"], vectors["onoise_spectrum"], NOISE_LOW_HZ) * 1e6
        print(f"{name} phase: {totals[name]:.2f} uV rms from {NOISE_LOW_HZ:g} Hz, largest contributions:")
        for device, rms in contributions(vectors, low=NOISE_LOW_HZ)[:8]:
            print(f"  {device}: {rms * 1e6:.2f} uV")

    if temp is None:
        temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    reference = ktc_uv(temp, capacitance)
    print(f"{reference_name} at {temp:g} C: {reference:.2f} uV")
    if totals["track"] < reference:
        raise MeasureError(f"track-phase noise lies below {reference_name}, so a switch's thermal noise is missing")
    return totals


def noise_figures(totals):
    print(f"track_uv = {totals['track']:.3f}")
    print(f"hold_uv = {totals['hold']:.3f}")
    print(f"noise_uv = {rss(totals['track'], totals['hold']):.3f}")
