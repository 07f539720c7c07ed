"""Figures of the differential track-and-hold benches."""

import os
import sys
from pathlib import Path

import numpy as np

from measure.clock import clock
from measure.command import run_post
from measure.errors import MeasureError
from measure.excursion import excursion
from measure.loop import loop_margins
from measure.noise import SAMPLING_CAPACITANCE, noise_figures, noise_totals
from measure.psrr import ripple_rejection
from measure.sampling import largest_change, sample_at
from measure.schedule import (
    FIRST_READ,
    PERIOD,
    SFDR_CYCLES,
    held_errors,
    offset_reads,
    sfdr_reads,
    supply_samples,
    valid_windows,
)
from measure.settling import SETTLING_STEPS, slew_time, step_settling, worst
from measure.spectrum import harmonic_db, sfdr_db, sndr_db, spur_bin
from measure.startup import startup
from measure.stress import stress
from measure.table import check_operating_point, read_operating_points, read_raw, read_waveforms


def worst_shift(time, common, vcm, reads):
    """Output common mode less vcm at each read, and the one of largest magnitude, printed."""
    shifts = sample_at(time, common - vcm, reads)
    index = int(np.argmax(np.abs(shifts)))
    print(
        f"output common mode {shifts[index] * 1e3:+.3f} mV from vcm at {reads[index] * 1e9:.0f} ns, "
        f"the largest of {len(reads)} reads"
    )
    return float(shifts[index])


DIFF_SAMPLING_NODES = {
    "topp": "v(xdut.xcore.topp)",
    "xp": "v(xdut.xcore.xp)",
    "topn": "v(xdut.xcore.topn)",
    "xn": "v(xdut.xcore.xn)",
}


def diff_function(folder):
    time, voutp, voutn, vinp, vinn, vcm = read_waveforms(folder, "diff_function.txt", 5)
    vout = voutp - voutn
    reads = FIRST_READ + PERIOD * np.arange(2, 10)
    errors = held_errors(time, vout, vinp - vinn, reads)
    for read, error in zip(reads, errors):
        print(f"held at {read * 1e9:.0f} ns: differential error {error * 1e3:+.3f} mV")
    print(f"max_error_mv = {np.max(np.abs(errors)) * 1e3:.4f}")
    shift = worst_shift(time, (voutp + voutn) / 2, vcm, reads)
    print(f"cm_error_mv = {abs(shift) * 1e3:.4f}")
    span = largest_change(time, vout, valid_windows(reads))
    print(f"window_mv = {span * 1e3:.4f}")

    vectors = read_raw(Path(folder) / "diff_function.raw")
    excursion(vectors, DIFF_SAMPLING_NODES, "diff_function.raw")
    stress(vectors, folder)
    clock(vectors, prefix="xdut.xcore.", record="diff_function.raw")


def diff_sfdr(folder):
    time, voutp, voutn, _, _ = read_waveforms(folder, "diff_sfdr.txt", 4)
    positive = sample_at(time, voutp, sfdr_reads())
    negative = sample_at(time, voutn, sfdr_reads())
    samples = positive - negative
    print(f"samples {samples.size}, differential from {samples.min():.4f} to {samples.max():.4f} V")

    # Name the largest spur of each record, as only the difference cancels the even orders
    for name, record in (("differential", samples), ("voutp", positive), ("voutn", negative)):
        print(f"{name}: largest spur in bin {spur_bin(record, SFDR_CYCLES)}")
    print(f"sfdr_db = {sfdr_db(samples, SFDR_CYCLES):.3f}")
    print(f"hd2_dbc = {harmonic_db(samples, SFDR_CYCLES, 2):.3f}")
    print(f"hd3_dbc = {harmonic_db(samples, SFDR_CYCLES, 3):.3f}")
    print(f"sndr_db = {sndr_db(samples, SFDR_CYCLES):.3f}")
    print(f"sfdr_p_db = {sfdr_db(positive, SFDR_CYCLES):.3f}")
    print(f"sfdr_n_db = {sfdr_db(negative, SFDR_CYCLES):.3f}")


# The feedback switches' connection kick, steeper than slewing, within 1.5 ns of the first movement
SLEW_SKIP = 1.5e-9


def diff_settling(folder):
    time, voutp, voutn = read_waveforms(folder, "diff_settling.txt")
    vout = voutp - voutn
    settled = step_settling(time, vout)
    slews = []
    for edge, end in SETTLING_STEPS:
        slews.append(slew_time(time, vout, edge, end, SLEW_SKIP))
        print(f"step at {edge * 1e9:.1f} ns: slewing ends {slews[-1] * 1e9:.2f} ns after the edge")
    print(f"settle_ns = {settled * 1e9:.3f}")
    print(f"slew_ns = {worst(slews) * 1e9:.3f}")


# Holds that carry the input common-mode steps: up, back down, down, back up
CM_STEPS = ((500.1e-9, 548e-9), (700.1e-9, 748e-9), (900.1e-9, 948e-9), (1100.1e-9, 1148e-9))
CM_STEP_NAMES = ("up", "back from up", "down", "back from down")
CM_TOLERANCE = 1e-3


def diff_cm_step(folder):
    time, voutp, voutn, vcm = read_waveforms(folder, "diff_cm_step.txt", 3)
    vout, common = voutp - voutn, (voutp + voutn) / 2
    settled = step_settling(time, common, CM_STEPS, CM_TOLERANCE)

    # Compare the holds that carry each step with the hold before the first
    reads = FIRST_READ + PERIOD * np.arange(3, 3 + 2 * len(CM_STEPS))
    held = sample_at(time, vout, reads)
    changes = held[1::2] - held[0]
    for name, read, change in zip(CM_STEP_NAMES, reads[1::2], changes):
        print(f"held at {read * 1e9:.0f} ns, step {name}: differential output {change * 1e3:+.3f} mV from the hold before the steps")
    shift = worst_shift(time, common, vcm, reads)

    print(f"cm_settle_ns = {settled * 1e9:.3f}")
    print(f"diff_change_mv = {np.max(np.abs(changes)) * 1e3:.4f}")
    print(f"cm_shift_mv = {abs(shift) * 1e3:.4f}")


def diff_offset(folder):
    time, voutp, voutn, vinp, vinn = read_waveforms(folder, "diff_offset.txt", 4)
    errors = held_errors(time, voutp - voutn, vinp - vinn, offset_reads())
    print(f"held differential errors {', '.join(f'{e * 1e3:+.3f}' for e in errors)} mV")
    print(f"offset_mv = {np.mean(errors) * 1e3:.4f}")


def level_names(points):
    """Names of the level operating points, in the order of their numbers."""
    names = [name for name in points if name.startswith("level")]
    if not names:
        raise MeasureError("no level operating point printed")
    for name in names:
        if not name[len("level") :].isdigit():
            raise MeasureError(f"operating point {name} is not numbered")
    return sorted(names, key=lambda name: int(name[len("level") :]))


def diff_loops(folder, kinds):
    """Worst phase margin of each loop kind over the level operating points, which are returned."""
    points = read_operating_points(Path(folder) / "run.log")
    for name in sorted(points):
        check_operating_point(name, points[name])
    levels = level_names(points)
    for kind, figure in kinds.items():
        margins = []
        for level, (margin, crossover) in zip(levels, loop_margins(folder, len(levels), kind)):
            print(f"loop {kind} at {level}: margin {margin:.2f} deg at {crossover / 1e6:.1f} MHz")
            margins.append(margin)
        print(f"{figure} = {worst(margins, larger_is_worse=False):.3f}")
    return points


HOLD_LOOPS = {"diff": "phase_margin_deg", "cm": "cm_margin_deg"}
STAGE1_LOOPS = {"stage1": "stage1_margin_deg"}
TRACK_LOOPS = {"diff": "phase_margin_deg", "cm": "cm_margin_deg"}


def tail_headroom(points):
    """Smallest Vsd - Vdsat of the pair's tail over the common-mode operating points, printed."""
    names = sorted(name for name in points if not name.startswith("level"))
    if not names:
        raise MeasureError("no common-mode operating point printed")
    headrooms = []
    for name in names:
        if "tail_headroom" not in points[name]:
            raise MeasureError(f"operating point {name}: no tail_headroom printed")
        headrooms.append(points[name]["tail_headroom"])
        print(f"operating point {name}: tail Vsd - Vdsat {headrooms[-1] * 1e3:+.1f} mV")
        if "tail_rout" in points[name]:
            print(f"operating point {name}: tail output resistance {points[name]['tail_rout'] / 1e3:.1f} kohm")
    print(f"tail_headroom_mv = {worst(headrooms, larger_is_worse=False) * 1e3:.2f}")


def diff_pm_hold(folder):
    tail_headroom(diff_loops(folder, HOLD_LOOPS))


def diff_stage1(folder):
    diff_loops(folder, STAGE1_LOOPS)


def diff_pm_track(folder):
    diff_loops(folder, TRACK_LOOPS)


def signoff_temp():
    """Temperature of the run in C."""
    text = os.environ.get("SIGNOFF_TEMP", "")
    try:
        temp = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP {text!r} is not a temperature") from None
    if not np.isfinite(temp):
        raise MeasureError(f"SIGNOFF_TEMP {text!r} is not a temperature")
    return temp


DIFF_NOISE_POINTS = ("hold", "track", "hold_cm", "track_cm")


def diff_noise(folder):
    # Judge the track phase against kT/C of the two sampling capacitors in series
    totals = noise_totals(
        folder,
        names=DIFF_NOISE_POINTS,
        capacitance=SAMPLING_CAPACITANCE / 2,
        reference_name="kT/(Cs/2)",
        temp=signoff_temp(),
    )
    noise_figures(totals)


def diff_psrr(folder):
    time, voutp, voutn = read_waveforms(folder, "diff_psrr.txt")
    samples = sample_at(time, voutp - voutn, sfdr_reads())
    ripple_bin, supply, held, rejection = ripple_rejection(samples, supply_samples(folder))
    frequency = ripple_bin / (samples.size * PERIOD)
    print(f"samples {samples.size}, differential from {samples.min():.4f} to {samples.max():.4f} V")
    print(f"ripple in bin {ripple_bin} ({frequency / 1e6:.5f} MHz or its alias), {supply * 1e3:.3f} mV on vdd")
    print(f"ripple_bin = {ripple_bin}")
    print(f"held_uv = {held * 1e6:.3f}")
    print(f"rejection_db = {rejection:.3f}")


def diff_recovery(folder, name="diff_recovery.txt"):
    time, voutp, voutn, vinp, vinn, vcm = read_waveforms(folder, name, 5)
    last = np.floor((time[-1] - FIRST_READ) / PERIOD)
    reads = FIRST_READ + PERIOD * np.arange(last - 9, last + 1)
    errors = held_errors(time, voutp - voutn, vinp - vinn, reads)
    shifts = sample_at(time, (voutp + voutn) / 2 - vcm, reads)
    for read, error, shift in zip(reads, errors, shifts):
        print(f"held at {read * 1e9:.0f} ns: differential error {error * 1e3:+.3f} mV, common mode {shift * 1e3:+.3f} mV from vcm")
    print(f"recovery_error_mv = {abs(errors[-1]) * 1e3:.4f}")
    print(f"recovery_cm_mv = {abs(shifts[-1]) * 1e3:.4f}")


def diff_powerup(folder):
    diff_recovery(folder, "diff_powerup.txt")


def diff_stress(folder):
    stress(read_raw(Path(folder) / "diff_stress.raw"), folder)


BENCHES = {
    "diff_function": diff_function,
    "diff_sfdr": diff_sfdr,
    "diff_settling": diff_settling,
    "diff_cm_step": diff_cm_step,
    "diff_offset": diff_offset,
    "diff_pm_hold": diff_pm_hold,
    "diff_pm_track": diff_pm_track,
    "diff_stage1": diff_stage1,
    "diff_noise": diff_noise,
    "diff_psrr": diff_psrr,
    "diff_stress": diff_stress,
    "diff_recovery": diff_recovery,
    "diff_powerup": diff_powerup,
    "startup": startup,
}


def main(argv):
    return run_post(BENCHES, argv, "measure.differential")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
