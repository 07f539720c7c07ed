"""Clock schedule and held samples of the clocked benches."""

from pathlib import Path

import numpy as np

from measure.sampling import sample_at
from measure.table import read_table, read_waveforms

# Clock schedule shared with the decks
PERIOD = 100e-9
FIRST_READ = 148e-9
HOLD_TO_READ = 48e-9
CLOCK_RISE = 150e-9
EDGE = 0.2e-9
VALID_AFTER = 40e-9


def held_errors(time, vout, vin, reads):
    """Held output minus the input level at each sampling edge."""
    held = sample_at(time, vout, reads)
    level = sample_at(time, vin, reads - HOLD_TO_READ)
    return held - level


def offset_reads():
    """Read instants of the offset records, in the two holds after the first."""
    return FIRST_READ + PERIOD * np.arange(1, 3)


def valid_windows(reads):
    """Valid window of each hold, from 40 ns after clk falls until clk starts to rise."""
    rises = reads - FIRST_READ + CLOCK_RISE
    return [(rise - PERIOD / 2 + EDGE / 2 + VALID_AFTER, rise) for rise in rises]


# Input cycles in the 64 holds of the sfdr record
SFDR_CYCLES = 31


def sfdr_reads():
    """Read instants of the sfdr record, one in each hold after the first."""
    return FIRST_READ + PERIOD * np.arange(1, 65)


def sfdr_samples(folder, name="sfdr.txt"):
    """The 64 held samples of the sfdr record."""
    time, vout, _ = read_waveforms(folder, name)
    return sample_at(time, vout, sfdr_reads())


def supply_samples(folder, name="supply.txt"):
    """vdd at the read instants of the sfdr record."""
    table = read_table(Path(folder) / name, 2)
    return sample_at(table[:, 0], table[:, 1], sfdr_reads())
