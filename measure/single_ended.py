"""Figures of the single-ended track-and-hold benches."""

import sys
from pathlib import Path

import numpy as np

from measure.clock import clock
from measure.command import run_post
from measure.errors import MeasureError
from measure.excursion import excursion, extremes, node_vectors, recovery_holds, worst_excursion
from measure.loop import loop_margins
from measure.noise import noise_figures, noise_totals
from measure.psrr import ripple_spurs, supply_ripple
from measure.sampling import largest_change, sample_at
from measure.schedule import (
    FIRST_READ,
    HOLD_TO_READ,
    PERIOD,
    SFDR_CYCLES,
    held_errors,
    offset_reads,
    sfdr_samples,
    supply_samples,
    valid_windows,
)
from measure.settling import SETTLING_STEPS, step_settling, tail_drift, worst
from measure.spectrum import coherent_spectrum, sfdr_db, sndr_db
from measure.startup import startup
from measure.stress import stress
from measure.table import check_operating_point, read_operating_points, read_raw, read_table, read_waveforms

SAMPLING_NODES = {"top": "v(xdut.xcore.top)", "x": "v(xdut.xcore.x)"}


def function(folder):
    time, vout, vin = read_waveforms(folder, "function.txt")
    reads = FIRST_READ + PERIOD * np.arange(2, 10)
    errors = held_errors(time, vout, vin, reads)
    for read, error in zip(reads, errors):
        print(f"held at {read * 1e9:.0f} ns: error {error * 1e3:+.3f} mV")
    print(f"max_error_mv = {np.max(np.abs(errors)) * 1e3:.4f}")
    span = largest_change(time, vout, valid_windows(reads))
    print(f"window_mv = {span * 1e3:.4f}")

    vectors = read_raw(Path(folder) / "function.raw")
    excursion(vectors, SAMPLING_NODES)
    stress(vectors, folder)
    clock(vectors)


OVERRANGE_HOLDS = 14
SPAN = (0.85, 2.45)
OVERRANGE_NODES = dict(SAMPLING_NODES, cbbot="v(xdut.xcore.xinput_cbbot)", boost="v(xdut.xcore.xinput_boost)")


def overrange(folder):
    vectors = read_raw(Path(folder) / "overrange.raw")
    nodes = node_vectors(vectors, OVERRANGE_NODES, "overrange.raw")
    for wanted in ("v(vout)", "v(vin)"):
        if wanted not in vectors:
            raise MeasureError(f"overrange.raw lacks {wanted}")
    time = vectors["time"]

    # Find the first in-span hold after each overrange hold
    reads = FIRST_READ + PERIOD * np.arange(2, OVERRANGE_HOLDS + 2)
    levels = sample_at(time, vectors["v(vin)"], reads - HOLD_TO_READ)
    errors = held_errors(time, vectors["v(vout)"], vectors["v(vin)"], reads)
    recovered = recovery_holds(levels, *SPAN)
    if not recovered:
        raise MeasureError("no in-span hold follows an overrange hold")
    for index, (read, level, error) in enumerate(zip(reads, levels, errors)):
        mark = ", first in span after overrange" if index in recovered else ""
        print(f"held at {read * 1e9:.0f} ns: level {level:.4f} V, error {error * 1e3:+.3f} mV{mark}")
    print(f"recovery_error_mv = {np.max(np.abs(errors[recovered])) * 1e3:.4f}")

    # Report the extremes of each node
    for name, value in nodes.items():
        (low, low_time), (high, high_time) = extremes(time, value)
        print(f"{name}: lowest {low:+.4f} V at {low_time * 1e9:.2f} ns, highest {high:+.4f} V at {high_time * 1e9:.2f} ns")
        print(f"{name}_min_v = {low:.4f}")
        print(f"{name}_max_v = {high:.4f}")
    name, volts, when = worst_excursion(time, {key: nodes[key] for key in SAMPLING_NODES}, vectors["v(vdd)"])
    print(f"rail excursion: {name} {volts:+.4f} V at {when * 1e9:.2f} ns")
    print(f"overrange_excursion_v = {volts:.4f}")


def clock_gen(folder):
    clock(read_raw(Path(folder) / "clock_gen.raw"), "", "clock_gen.raw")


def sfdr(folder):
    samples = sfdr_samples(folder)
    print(f"samples {samples.size}, from {samples.min():.4f} to {samples.max():.4f} V")
    print(f"sfdr_db = {sfdr_db(samples, SFDR_CYCLES):.3f}")
    print(f"sndr_db = {sndr_db(samples, SFDR_CYCLES):.3f}")


def psrr(folder):
    samples = sfdr_samples(folder, "psrr.txt")
    ripple, supply = supply_ripple(supply_samples(folder))
    ripple_bin, held, spur, rejection = ripple_spurs(samples, SFDR_CYCLES, [(ripple, supply)])[0]
    frequency = ripple_bin / (samples.size * PERIOD)
    print(f"samples {samples.size}, from {samples.min():.4f} to {samples.max():.4f} V")
    print(f"ripple in bin {ripple_bin} ({frequency / 1e6:.5f} MHz or its alias), {supply * 1e3:.3f} mV on vdd")
    print(f"held output at the ripple: {held * 1e6:.2f} uV")

    # Report the largest other bin, so that a spur near the record's floor is seen as such
    power = coherent_spectrum(samples, SFDR_CYCLES)
    signal = power[SFDR_CYCLES]
    power[[0, SFDR_CYCLES, ripple_bin]] = 0.0
    other = int(np.argmax(power))
    print(f"largest other bin {other}: {10 * np.log10(power[other] / signal):.2f} dBc")
    print(f"sfdr_db = {sfdr_db(samples, SFDR_CYCLES):.3f}")
    print(f"spur_dbc = {spur:.3f}")
    print(f"rejection_db = {rejection:.3f}")


def psrr_ac(folder):
    points = read_operating_points(Path(folder) / "run.log")
    for name in ("hold", "track"):
        if name not in points:
            raise MeasureError(f"no {name} operating point printed")
        check_operating_point(name, points[name])


def settling(folder):
    time, vout, _ = read_waveforms(folder, "settling.txt")
    print(f"settle_ns = {step_settling(time, vout) * 1e9:.3f}")


SETTLE_LIMIT = 40e-9


def vbp_filter(folder):
    time, vout, _ = read_waveforms(folder, "vbp_filter.txt")
    settled = step_settling(time, vout)

    # Read the second-stage current and the bias line through each hold
    table = read_table(Path(folder) / "bias_line.txt", 4)
    if not np.array_equal(table[:, 0], table[:, 2]):
        raise MeasureError("bias_line.txt: the two time columns differ")
    bias_time, current, line = table[:, 0], table[:, 1], table[:, 3]
    drifts, kicks = [], []
    for edge, end in SETTLING_STEPS:
        drift = tail_drift(bias_time, current, edge + SETTLE_LIMIT, end)
        kick = largest_change(bias_time, line, [(edge, end)])
        print(
            f"step at {edge * 1e9:.1f} ns: I7 {drift * 100:+.3f} % from its final value "
            f"{SETTLE_LIMIT * 1e9:.0f} ns after the edge, vbp moves {kick * 1e3:.2f} mV"
        )
        drifts.append(abs(drift))
        kicks.append(kick)
    print(f"settle_ns = {settled * 1e9:.3f}")
    print(f"i7_drift_pct = {worst(drifts) * 100:.4f}")
    print(f"vbp_kick_mv = {worst(kicks) * 1e3:.4f}")


def offset(folder):
    time, vout, vin = read_waveforms(folder, "offset.txt")
    errors = held_errors(time, vout, vin, offset_reads())
    print(f"held errors {', '.join(f'{e * 1e3:+.3f}' for e in errors)} mV")
    print(f"offset_mv = {np.mean(errors) * 1e3:.4f}")


def loop(folder):
    points = read_operating_points(Path(folder) / "run.log")
    names = sorted(points)
    for name in names:
        check_operating_point(name, points[name])
    margins = []
    for name, (margin, crossover) in zip(names, loop_margins(folder, len(names))):
        print(f"loop {name}: margin {margin:.2f} deg at {crossover / 1e6:.1f} MHz")
        margins.append(margin)
    print(f"phase_margin_deg = {worst(margins, larger_is_worse=False):.3f}")


def noise(folder):
    noise_figures(noise_totals(folder))


BENCHES = {
    "function": function,
    "sfdr": sfdr,
    "settling": settling,
    "offset": offset,
    "pm_hold": loop,
    "pm_track": loop,
    "noise": noise,
    "startup": startup,
    "clock_gen": clock_gen,
    "overrange": overrange,
    "vbp_filter": vbp_filter,
    "psrr": psrr,
    "psrr_ac": psrr_ac,
}


def main(argv):
    return run_post(BENCHES, argv, "measure.single_ended")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
