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
from measure.psrr import ripple_spurs, supply_ripple
from measure.netlist import mos_devices
from measure.sampling import largest_change, sample_at
from measure.settling import settle_time, tail_drift, worst
from measure.spectrum import coherent_spectrum, sfdr_db, sndr_db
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
MIN_MS_VGS = 2.0
SAMPLING_CAPACITANCE = 2.5e-12
NOISE_LOW_HZ = 1e6
STARTUP_TOLERANCE = 0.02
ZERO_STATE_AMPS = 1e-6
RATED_VOLTS = 3.3
SPAN = (0.85, 2.45)
SAMPLING_NODES = {"top": "v(xdut.xcore.top)", "x": "v(xdut.xcore.x)"}
OVERRANGE_NODES = dict(SAMPLING_NODES, cbbot="v(xdut.xcore.xinput_cbbot)", boost="v(xdut.xcore.xinput_boost)")


def read_waveforms(folder, name):
    """Time, vout and vin from a wrdata file of v(vout) v(vin)."""
    table = read_table(Path(folder) / name, 4)
    if not np.array_equal(table[:, 0], table[:, 2]):
        raise MeasureError(f"{name}: the two time columns differ")
    return table[:, 0], table[:, 1], table[:, 3]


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

    # Check the valid window of each hold, from 40 ns after clk falls until clk starts to rise
    rises = reads - FIRST_READ + CLOCK_RISE
    windows = [(rise - PERIOD / 2 + EDGE / 2 + VALID_AFTER, rise) for rise in rises]
    span = largest_change(time, vout, windows)
    print(f"window_mv = {span * 1e3:.4f}")

    vectors = read_raw(Path(folder) / "function.raw")
    excursion(vectors)
    devices = mos_devices([Path(folder) / "run.sp", Path(folder) / "cells.spice"], "xdut")
    stress = device_stress(vectors, devices)
    for path, volts, pair in stress:
        if volts > RATED_VOLTS:
            print(f"above rating: {path} v{pair} {volts:.3f} V")
    print(f"stress_v = {stress[0][1]:.4f}")

    clock(vectors)


def node_vectors(vectors, nodes, name):
    """Named node records of a raw file, with the supply."""
    wanted = ["time", "v(vdd)"] + list(nodes.values())
    missing = [key for key in wanted if key not in vectors]
    if missing:
        raise MeasureError(f"{name} lacks {', '.join(missing)}")
    return {label: vectors[key] for label, key in nodes.items()}


def excursion(vectors):
    """Forward bias of the sampling network's junctions: top and x beyond the rails."""
    nodes = node_vectors(vectors, SAMPLING_NODES, "function.raw")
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


def step_settling(time, vout):
    """Settling time of each hold step, printed, and the worst of them."""
    times = []
    for edge, end in SETTLING_STEPS:
        window = (time >= edge - 1e-9) & (time <= end)
        final = sample_at(time, vout, [end])[0]
        settled = settle_time(time[window], vout[window], edge, final, SETTLE_TOLERANCE)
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
    error = values["vout"] - values["target"]
    print(f"operating point {name}: vout {values['vout']:.4f} V, target {values['target']:.4f} V")
    if abs(error) > OPERATING_POINT_TOLERANCE:
        raise MeasureError(f"operating point {name}: vout is {error * 1e3:+.1f} mV from its target")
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


def loop_gains(folder, count):
    """Frequency and loop gain of each double-injection pair in turn."""
    voltages = blocks(read_table(Path(folder) / "pm_voltage.txt", 6), "pm_voltage.txt")
    currents = blocks(read_table(Path(folder) / "pm_current.txt", 3), "pm_current.txt")
    if len(voltages) != count or len(currents) != count:
        raise MeasureError(f"{count} operating points but {len(voltages)} and {len(currents)} injection sweeps")
    result = []
    for voltage, current in zip(voltages, currents):
        if voltage.shape[0] != current.shape[0] or not np.allclose(voltage[:, 0], current[:, 0]):
            raise MeasureError("the two injections have different frequencies")
        driver = voltage[:, 1] + 1j * voltage[:, 2]
        load = voltage[:, 4] + 1j * voltage[:, 5]
        source = current[:, 1] + 1j * current[:, 2]
        result.append((voltage[:, 0], tian_loop_gain(driver, load, source)))
    return result


def loop_margins(folder, count):
    """Phase margin and crossover of each double-injection pair in turn."""
    return [phase_margin(frequency, gain) for frequency, gain in loop_gains(folder, count)]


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


def noise_totals(folder, log="run.log"):
    """Integrated output noise of the track and hold phases in uV, printed with the largest devices."""
    points = read_operating_points(Path(folder) / log)
    for name in ("hold", "track"):
        if name not in points:
            raise MeasureError(f"no {name} operating point printed")
        check_operating_point(name, points[name])

    totals = {}
    for name in ("track", "hold"):
        vectors = read_raw(Path(folder) / f"noise_{name}.raw")
        totals[name] = integrate_density(vectors["frequency"], vectors["onoise_spectrum"], NOISE_LOW_HZ) * 1e6
        print(f"{name} phase: {totals[name]:.2f} uV rms from {NOISE_LOW_HZ:g} Hz, largest contributions:")
        for device, rms in contributions(vectors, low=NOISE_LOW_HZ)[:8]:
            print(f"  {device}: {rms * 1e6:.2f} uV")

    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    reference = ktc_uv(temp, SAMPLING_CAPACITANCE)
    print(f"kT/Cs at {temp:g} C: {reference:.2f} uV")
    if totals["track"] < reference:
        raise MeasureError("track-phase noise lies below kT/Cs, so a switch's thermal noise is missing")
    return totals


def noise(folder):
    totals = noise_totals(folder)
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
