"""Figures from the benches' transient and AC records.

Run as `python3 -m measure.post BENCH` after the bench's deck; the deck's
files are read from $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

import numpy as np

from measure.clock import PHASES, phase_timing
from measure.errors import MeasureError
from measure.excursion import extremes, recovery_holds, worst_excursion
from measure.loop import phase_margin, tian_loop_gain
from measure.noise import contributions, integrate_density, ktc_uv, rss
from measure.psrr import ripple_rejection, ripple_spurs, supply_ripple
from measure.netlist import mos_devices
from measure.sampling import largest_change, sample_at
from measure.settling import settle_time, slew_time, tail_drift, worst
from measure.spectrum import coherent_spectrum, sfdr_db, sndr_db, spur_bin
from measure.stress import device_stress
from measure.table import read_operating_points, read_raw, read_table, spice_number

# Clock schedule shared with the decks
PERIOD = 100e-9
FIRST_READ = 148e-9
HOLD_TO_READ = 48e-9
CLOCK_RISE = 150e-9
SFDR_CYCLES = 31
EDGE = 0.2e-9
VALID_AFTER = 40e-9
CLOCK_WINDOW = 25e-9
OVERRANGE_HOLDS = 14
SETTLE_TOLERANCE = 0.4e-3
SETTLE_LIMIT = 40e-9
SETTLING_STEPS = ((350.1e-9, 548e-9), (600.1e-9, 798e-9))
OPERATING_POINT_TOLERANCE = 10e-3
# Largest trim that a common-mode tie may need to reach the clocked run
TRIM_LIMIT = 20e-3
MIN_MS_VGS = 2.0
SAMPLING_CAPACITANCE = 2.5e-12
NOISE_LOW_HZ = 1e6
STARTUP_TOLERANCE = 0.02
ZERO_STATE_AMPS = 1e-6
RATED_VOLTS = 3.3
SPAN = (0.85, 2.45)
SAMPLING_NODES = {"top": "v(xdut.xcore.top)", "x": "v(xdut.xcore.x)"}
OVERRANGE_NODES = dict(SAMPLING_NODES, cbbot="v(xdut.xcore.xinput_cbbot)", boost="v(xdut.xcore.xinput_boost)")
NOISE_POINTS = ("hold", "track")

# Differential track-and-hold
DIFF_SAMPLING_NODES = {
    "topp": "v(xdut.xcore.topp)",
    "xp": "v(xdut.xcore.xp)",
    "topn": "v(xdut.xcore.topn)",
    "xn": "v(xdut.xcore.xn)",
}
CM_STEPS = ((500.1e-9, 548e-9), (700.1e-9, 748e-9))
# The feedback switches' connection kick, steeper than slewing, within 1.5 ns of the first movement
SLEW_SKIP = 1.5e-9
CM_TOLERANCE = 1e-3
HOLD_LOOPS = {"diff": "phase_margin_deg", "cm": "cm_margin_deg"}
STAGE1_LOOPS = {"stage1": "stage1_margin_deg"}
TRACK_LOOPS = {"diff": "phase_margin_deg", "cm": "cm_margin_deg"}
DIFF_NOISE_POINTS = ("hold", "track", "hold_cm", "track_cm")


def read_waveforms(folder, name, count=2):
    """Time and each vector of a wrdata file of `count` vectors, v(vout) v(vin) by default."""
    table = read_table(Path(folder) / name, 2 * count)
    times = table[:, 0::2]
    if not np.array_equal(times, np.repeat(times[:, :1], count, axis=1)):
        raise MeasureError(f"{name}: the time columns differ")
    return (table[:, 0], *table[:, 1::2].T)


def held_errors(time, vout, vin, reads):
    """Held output minus the input level at each sampling edge."""
    held = sample_at(time, vout, reads)
    level = sample_at(time, vin, reads - HOLD_TO_READ)
    return held - level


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
    excursion(vectors)
    stress(vectors, folder)
    clock(vectors)


def valid_windows(reads):
    """Valid window of each hold, from 40 ns after clk falls until clk starts to rise."""
    rises = reads - FIRST_READ + CLOCK_RISE
    return [(rise - PERIOD / 2 + EDGE / 2 + VALID_AFTER, rise) for rise in rises]


def stress(vectors, folder):
    """Largest device voltage below xdut, with every device above the rating printed."""
    devices = mos_devices([Path(folder) / "run.sp", Path(folder) / "cells.spice"], "xdut")
    found = device_stress(vectors, devices)
    for path, volts, pair in found:
        if volts > RATED_VOLTS:
            print(f"above rating: {path} v{pair} {volts:.3f} V")
    print(f"stress_v = {found[0][1]:.4f}")


def node_vectors(vectors, nodes, name):
    """Named node records of a raw file, with the supply."""
    wanted = ["time", "v(vdd)"] + list(nodes.values())
    missing = [key for key in wanted if key not in vectors]
    if missing:
        raise MeasureError(f"{name} lacks {', '.join(missing)}")
    return {label: vectors[key] for label, key in nodes.items()}


def excursion(vectors, nodes=SAMPLING_NODES, record="function.raw"):
    """Forward bias of the sampling network's junctions: top and x beyond the rails."""
    nodes = node_vectors(vectors, nodes, record)
    name, volts, when = worst_excursion(vectors["time"], nodes, vectors["v(vdd)"])
    if volts > 0:
        print(f"rail excursion: {name} {volts:.4f} V beyond a rail at {when * 1e9:.2f} ns")
    else:
        print(f"rail excursion: {name} stays {-volts:.4f} V inside the rails, closest at {when * 1e9:.2f} ns")
    print(f"rail_excursion_v = {max(volts, 0.0):.4f}")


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


def clock(vectors, prefix="xdut.xcore.", record="function.raw"):
    """Phase order, delay and complement skew at the phase nets."""
    names = ["time", "v(clk)", "v(vdd)"] + [f"v({prefix}{phase})" for phase in PHASES]
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError(f"{record} lacks {', '.join(missing)}")
    level = float(np.median(vectors["v(vdd)"])) / 2
    phases = {phase: vectors[f"v({prefix}{phase})"] for phase in PHASES}
    timing = phase_timing(vectors["time"], vectors["v(clk)"], phases, level, CLOCK_WINDOW)
    for figure, (what, start, value) in timing.items():
        print(f"clock {figure}: {what} {value * 1e9:.3f} ns, at the clk edge of {start * 1e9:.1f} ns")
    print(f"clock_gap_ns = {timing['gap'][2] * 1e9:.4f}")
    print(f"clock_delay_ns = {timing['delay'][2] * 1e9:.4f}")
    print(f"clock_skew_ns = {timing['skew'][2] * 1e9:.4f}")


def clock_gen(folder):
    clock(read_raw(Path(folder) / "clock_gen.raw"), "", "clock_gen.raw")


def sfdr_reads():
    """Read instants of the sfdr record, one in each hold after the first."""
    return FIRST_READ + PERIOD * np.arange(1, 65)


def sfdr_samples(folder, name="sfdr.txt"):
    """The 64 held samples of the sfdr record."""
    time, vout, _ = read_waveforms(folder, name)
    return sample_at(time, vout, sfdr_reads())


def sfdr(folder):
    samples = sfdr_samples(folder)
    print(f"samples {samples.size}, from {samples.min():.4f} to {samples.max():.4f} V")
    print(f"sfdr_db = {sfdr_db(samples, SFDR_CYCLES):.3f}")
    print(f"sndr_db = {sndr_db(samples, SFDR_CYCLES):.3f}")


def supply_samples(folder, name="supply.txt"):
    """vdd at the read instants of the sfdr record."""
    table = read_table(Path(folder) / name, 2)
    return sample_at(table[:, 0], table[:, 1], sfdr_reads())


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


def step_settling(time, vout, steps=SETTLING_STEPS, tolerance=SETTLE_TOLERANCE):
    """Settling time of each hold step, printed, and the worst of them."""
    times = []
    for edge, end in steps:
        window = (time >= edge - 1e-9) & (time <= end)
        final = sample_at(time, vout, [end])[0]
        settled = settle_time(time[window], vout[window], edge, final, tolerance)
        print(f"step at {edge * 1e9:.1f} ns to {final:.4f} V: settled in {settled * 1e9:.2f} ns")
        times.append(settled)
    return worst(times)


def settling(folder):
    time, vout, _ = read_waveforms(folder, "settling.txt")
    print(f"settle_ns = {step_settling(time, vout) * 1e9:.3f}")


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
    reads = FIRST_READ + PERIOD * np.arange(2, 6)
    errors = held_errors(time, vout, vin, reads)
    print(f"held errors {', '.join(f'{e * 1e3:+.3f}' for e in errors)} mV")
    print(f"offset_mv = {np.mean(errors) * 1e3:.4f}")


def check_operating_point(name, values, min_ms_vgs=MIN_MS_VGS):
    """Refuse a clock-held run whose fixtures missed their target."""
    missing = [key for key in ("vout", "target") if key not in values]
    if missing:
        raise MeasureError(f"operating point {name}: no {' or '.join(missing)} printed")
    error = values["vout"] - values["target"]
    print(f"operating point {name}: vout {values['vout']:.4f} V, target {values['target']:.4f} V")
    if abs(error) > OPERATING_POINT_TOLERANCE:
        raise MeasureError(f"operating point {name}: vout is {error * 1e3:+.1f} mV from its target")
    if "trim" in values:
        print(f"operating point {name}: tie trimmed by {values['trim'] * 1e3:+.2f} mV")
        if abs(values["trim"]) > TRIM_LIMIT:
            raise MeasureError(f"operating point {name}: the tie needed {values['trim'] * 1e3:+.1f} mV of trim")
    if "ms_vgs" in values:
        print(f"operating point {name}: Ms Vgs {values['ms_vgs']:.3f} V")
        if values["ms_vgs"] < min_ms_vgs:
            raise MeasureError(f"operating point {name}: Ms has only {values['ms_vgs']:.3f} V of Vgs")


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


def noise(folder):
    noise_figures(noise_totals(folder))


def noise_figures(totals):
    print(f"track_uv = {totals['track']:.3f}")
    print(f"hold_uv = {totals['hold']:.3f}")
    print(f"noise_uv = {rss(totals['track'], totals['hold']):.3f}")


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


def worst_shift(time, common, vcm, reads):
    """Output common mode less vcm at each read, and the one of largest magnitude, printed."""
    shifts = sample_at(time, common - vcm, reads)
    index = int(np.argmax(np.abs(shifts)))
    print(
        f"output common mode {shifts[index] * 1e3:+.3f} mV from vcm at {reads[index] * 1e9:.0f} ns, "
        f"the largest of {len(reads)} reads"
    )
    return float(shifts[index])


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
    print(f"sndr_db = {sndr_db(samples, SFDR_CYCLES):.3f}")
    print(f"sfdr_p_db = {sfdr_db(positive, SFDR_CYCLES):.3f}")
    print(f"sfdr_n_db = {sfdr_db(negative, SFDR_CYCLES):.3f}")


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


def diff_cm_step(folder):
    time, voutp, voutn, vcm = read_waveforms(folder, "diff_cm_step.txt", 3)
    vout, common = voutp - voutn, (voutp + voutn) / 2
    settled = step_settling(time, common, CM_STEPS, CM_TOLERANCE)

    # Compare the holds that carry each step with the hold before them
    reads = FIRST_READ + PERIOD * np.arange(3, 7)
    held = sample_at(time, vout, reads)
    changes = held[[1, 3]] - held[0]
    for read, change in zip(reads[[1, 3]], changes):
        print(f"held at {read * 1e9:.0f} ns: differential output {change * 1e3:+.3f} mV from the hold before the step")
    shift = worst_shift(time, common, vcm, reads)

    print(f"cm_settle_ns = {settled * 1e9:.3f}")
    print(f"diff_change_mv = {np.max(np.abs(changes)) * 1e3:.4f}")
    print(f"cm_shift_mv = {abs(shift) * 1e3:.4f}")


def diff_offset(folder):
    time, voutp, voutn, vinp, vinn = read_waveforms(folder, "diff_offset.txt", 4)
    reads = FIRST_READ + PERIOD * np.arange(2, 6)
    errors = held_errors(time, voutp - voutn, vinp - vinn, reads)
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
    """Worst phase margin of each loop kind over the level operating points."""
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


def diff_pm_hold(folder):
    diff_loops(folder, HOLD_LOOPS)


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
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m measure.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
