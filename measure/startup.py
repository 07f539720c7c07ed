"""Bias start-up from a supply ramp."""

import os
from pathlib import Path

from measure.errors import MeasureError
from measure.settling import settle_time
from measure.table import read_table, spice_number

STARTUP_TOLERANCE = 0.02
ZERO_STATE_AMPS = 1e-6


def startup(folder):
    table = read_table(Path(folder) / "startup.txt", 4)
    time, reference, injection = table[:, 0], table[:, 1], table[:, 3]
    ramp = spice_number(os.environ.get("SIGNOFF_TRAMP", ""))
    final = reference[-1]
    if final <= 0:
        raise MeasureError("no reference current at the end of the run")
    if reference[0] > ZERO_STATE_AMPS:
        raise MeasureError(f"the run starts with {reference[0] * 1e6:.2f} uA of reference, not from the zero-current state")
    settled = settle_time(time, reference, max(ramp, time[0]), final, STARTUP_TOLERANCE * final)
    print(f"ramp {ramp * 1e6:g} us: reference {final * 1e6:.2f} uA, start-up device {injection[-1] * 1e9:.2f} nA")
    print(f"settle_us = {settled * 1e6:.4f}")
    print(f"iref_ua = {final * 1e6:.4f}")
    print(f"startup_pct = {injection[-1] / final * 100:.4g}")
