"""Coherent spectra, SFDR and SNDR."""

import math

import numpy as np

from measure.errors import MeasureError


def power_spectrum(samples):
    """Single-sided power spectrum of a record, with no window, in V^2 a bin."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if samples.ndim != 1 or count < 8:
        raise MeasureError(f"record of {samples.size} samples is too short")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("record holds a value that is not finite")

    spectrum = np.fft.rfft(samples - samples.mean()) / count
    power = np.abs(spectrum) ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power


def coherent_spectrum(samples, cycles):
    """Single-sided power spectrum of a coherent record, with no window.

    The record must hold a whole, odd or coprime number of input cycles, so
    the tone falls in one bin and each harmonic in a bin of its own.
    """
    power = power_spectrum(samples)
    count = np.asarray(samples).size
    if not 0 < cycles < count / 2:
        raise MeasureError(f"{cycles} cycles do not fit below Nyquist in {count} samples")
    if math.gcd(int(cycles), count) != 1:
        raise MeasureError(f"{cycles} cycles in {count} samples is not coprime")
    return power


def _split(samples, cycles):
    power = coherent_spectrum(samples, cycles)
    signal = power[cycles]
    if signal <= 0:
        raise MeasureError("no power in the signal bin")
    rest = power.copy()
    rest[0] = 0.0
    rest[cycles] = 0.0
    return signal, rest


def sfdr_db(samples, cycles):
    """Ratio of the tone to the largest other bin, in dB."""
    signal, rest = _split(samples, cycles)
    spur = rest.max()
    if spur <= 0:
        raise MeasureError("record has no spur at all; it is not a measured signal")
    return 10 * math.log10(signal / spur)


def sndr_db(samples, cycles):
    """Ratio of the tone to all other bins together, in dB."""
    signal, rest = _split(samples, cycles)
    noise = rest.sum()
    if noise <= 0:
        raise MeasureError("record has no noise or distortion at all; it is not a measured signal")
    return 10 * math.log10(signal / noise)


def spur_bin(samples, cycles):
    """Bin of the largest spur other than DC and the tone."""
    _, rest = _split(samples, cycles)
    if rest.max() <= 0:
        raise MeasureError("record has no spur at all; it is not a measured signal")
    return int(np.argmax(rest))


def alias_bin(cycles, count):
    """Bin that a tone of a whole number of cycles in the record falls in after sampling."""
    if int(cycles) != cycles or cycles <= 0:
        raise MeasureError(f"a tone of {cycles} cycles is not a whole number of cycles in the record")
    folded = int(cycles) % count
    return min(folded, count - folded)


def harmonic_db(samples, cycles, order):
    """Power of one harmonic against the tone, in dBc."""
    if order < 2:
        raise MeasureError(f"harmonic order {order} is below 2")
    signal, rest = _split(samples, cycles)
    index = alias_bin(order * cycles, np.asarray(samples).size)
    if index in (0, cycles):
        raise MeasureError(f"harmonic {order} falls on DC or the tone")
    if rest[index] <= 0:
        raise MeasureError(f"no power in the bin of harmonic {order}")
    return 10 * math.log10(rest[index] / signal)
