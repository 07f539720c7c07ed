"""Supply ripple spurs on a held record."""

import math

import numpy as np

from measure.errors import MeasureError
from measure.spectrum import alias_bin, coherent_spectrum, power_spectrum

# Share of the supply's AC power that a coherent ripple must put in its own bin
RIPPLE_PURITY = 0.99


def amplitude(power):
    """Peak amplitude of a sine from its single-sided power."""
    return math.sqrt(2 * power)


def supply_ripple(samples):
    """Bin and peak amplitude of the ripple in the supply's held samples."""
    power = power_spectrum(samples)
    count = np.asarray(samples).size
    power[0] = 0.0
    total = power.sum()
    if total <= 0:
        raise MeasureError("the supply carries no ripple")
    ripple = int(np.argmax(power))
    if power[ripple] < RIPPLE_PURITY * total:
        raise MeasureError(
            f"only {power[ripple] / total * 100:.1f} % of the supply ripple lies in bin {ripple}, so it is not coherent"
        )
    if 2 * ripple == count:
        raise MeasureError("the supply ripple aliases to Nyquist, where its amplitude depends on its phase")
    return ripple, amplitude(power[ripple])


def ripple_spurs(samples, cycles, ripples):
    """Spur of each ripple on the held record, in the order given.

    `ripples` holds (cycles of the ripple in the record, peak amplitude on
    the supply in V) pairs. Each result is (bin, held amplitude in V, spur
    in dBc against the input tone, rejection in dB).
    """
    power = coherent_spectrum(samples, cycles)
    signal = power[cycles]
    if signal <= 0:
        raise MeasureError("no power in the signal bin")
    ripples = list(ripples)
    if not ripples:
        raise MeasureError("no ripple to read")

    # Check that every ripple has a bin of its own
    count = np.asarray(samples).size
    bins = [alias_bin(ripple, count) for ripple, _ in ripples]
    for ripple, bin in zip(ripples, bins):
        if bin == 0:
            raise MeasureError(f"a ripple of {ripple[0]} cycles aliases to DC")
        if bin == cycles:
            raise MeasureError(f"a ripple of {ripple[0]} cycles aliases onto the input tone")
        if 2 * bin == count:
            raise MeasureError(f"a ripple of {ripple[0]} cycles aliases to Nyquist")
    if len(set(bins)) != len(bins):
        raise MeasureError(f"two ripples share a bin ({', '.join(str(bin) for bin in bins)})")

    # Read each spur against the tone and the ripple
    results = []
    for (_, supply), bin in zip(ripples, bins):
        if not supply > 0 or not math.isfinite(supply):
            raise MeasureError(f"ripple amplitude {supply} V is not a positive number")
        spur = power[bin]
        if spur <= 0:
            raise MeasureError(f"no power in the ripple's bin {bin}; it is not a measured record")
        held = amplitude(spur)
        results.append((bin, held, 10 * math.log10(spur / signal), 20 * math.log10(supply / held)))
    return results


def ripple_rejection(held, supply):
    """Rejection of a supply ripple on held samples of a constant input.

    `held` and `supply` are samples at the same instants. Returns the
    ripple's bin, its peak amplitude on the supply and on the held output
    in V, and the rejection in dB.
    """
    held = np.asarray(held, dtype=float)
    if held.shape != np.asarray(supply).shape:
        raise MeasureError(f"{held.size} held samples but {np.asarray(supply).size} supply samples")
    ripple, supply_amplitude = supply_ripple(supply)
    power = power_spectrum(held)
    if power[ripple] <= 0:
        raise MeasureError(f"no power in the ripple's bin {ripple}, so the rejection can't be read")
    held_amplitude = amplitude(power[ripple])
    return ripple, supply_amplitude, held_amplitude, 20 * math.log10(supply_amplitude / held_amplitude)
