"""Measurements for the daetrackhold benches."""

from measure.errors import MeasureError
from measure.table import read_table, read_figures, read_raw
from measure.spectrum import coherent_spectrum, harmonic_db, sfdr_db, sndr_db
from measure.settling import settle_time, worst
from measure.noise import integrate_density, ktc_uv, rss
from measure.sampling import sample_at
from measure.loop import tian_loop_gain, phase_margin

__all__ = [
    "MeasureError",
    "read_table",
    "read_figures",
    "read_raw",
    "coherent_spectrum",
    "harmonic_db",
    "sfdr_db",
    "sndr_db",
    "settle_time",
    "worst",
    "integrate_density",
    "ktc_uv",
    "rss",
    "tian_loop_gain",
    "phase_margin",
    "sample_at",
]
