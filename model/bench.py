"""Model bench: fit, run and compare at one corner."""

import fcntl
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure.errors import MeasureError
from measure.noise import noise_totals, rss
from measure.sampling import sample_at
from measure.schedule import FIRST_READ, HOLD_TO_READ, PERIOD, sfdr_samples
from measure.settling import SETTLING_STEPS
from measure.spectrum import coherent_spectrum, sfdr_db, sndr_db
from measure.table import read_table, read_waveforms
from model.fit import hold_coefficients, settling_coefficients, step_response, tracking_coefficients

VCM = 1.65
INPUT_PERIOD = 64 / 31 * PERIOD
LEVELS = (0.85, 2.45, 1.25, 2.05, 1.65, 1.05, 2.25, 1.45, 1.85)
LEVEL_READS = FIRST_READ + PERIOD * np.arange(2, 2 + len(LEVELS))
SFDR_RECORD = (64, 31)
SNDR_RECORD = (4096, 1985)
JOBS = 3
SEED = 1
MODEL = Path("build/model/daetrackhold_model")
TOP_LEVEL = "ip/daetrackhold.spice"

UNITS = {
    "pedestal": "V",
    "square": "1/V",
    "cube": "1/V^2",
    "hold_residual": "V",
    "track_offset": "V",
    "slope_delay": "s",
    "slope_square": "s/V",
    "track_residual": "V",
    "latency": "s",
    "time_constant": "s",
    "slew_rise": "V/s",
    "slew_fall": "V/s",
    "noise_rms": "V",
}

# Block runs, longest first
DECKS = {
    "sfdr": "benches/sfdr.sp",
    "levels": "benches/model_levels.sp",
    "settling": "benches/settling.sp",
    "tracking": "benches/model_tracking.sp",
    "noise": "benches/noise.sp",
}
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


def compose_deck(text, header, netlist, top_level):
    """A bench deck with the top level's include replaced by signoff's header and netlist.

    The top level's own subcircuit is kept, since signoff's netlist holds only
    the listed cells, and its includes are dropped.
    """
    include = re.compile(rf"^\.include\s+{re.escape(TOP_LEVEL)}\s*$", re.IGNORECASE | re.MULTILINE)
    if len(include.findall(text)) != 1:
        raise MeasureError(f"the deck must include {TOP_LEVEL} exactly once")
    wrapper = [line for line in top_level.splitlines() if not line.lower().startswith(".include")]
    lines = [f".include {header}", f".include {netlist}", *wrapper]
    return include.sub(lambda _: "\n".join(lines), text)


def spice_failure(log):
    """The first error line of an ngspice log, or None."""
    for line in log.splitlines():
        if SPICE_ERROR.search(line):
            return line.strip()
    return None


def say(line):
    """Print one whole line from any of the run threads."""
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


def run_spice(name, folder):
    """Run one composed deck in its own folder; a failed run raises."""
    started = time.monotonic()
    say(f"model: {name} started")
    result = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "run.log"], cwd=folder,
                            capture_output=True, text=True)
    log_path = Path(folder) / "run.log"
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    failure = spice_failure(log + result.stdout + result.stderr)
    if result.returncode != 0 or failure:
        raise MeasureError(f"{name}: ngspice failed ({failure or f'exit {result.returncode}'}), see {log_path}")
    say(f"model: {name} done in {time.monotonic() - started:.0f} s")


def build_model():
    """Build the Verilator model once, under a lock that parallel corners share."""
    MODEL.parent.mkdir(parents=True, exist_ok=True)
    with open(MODEL.parent / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = subprocess.run(["make", "-s", "model"], capture_output=True, text=True)
    if result.returncode != 0 or not MODEL.is_file():
        raise MeasureError(f"make model failed:\n{result.stdout}{result.stderr}")


def model_arguments(parameters):
    """Plusargs of the model, in its units of ns and V."""
    scale = {
        "gain_error": 1.0,
        "square": 1.0,
        "cube": 1.0,
        "pedestal": 1.0,
        "slope_delay": 1e9,
        "slope_square": 1e9,
        "latency": 1e9,
        "time_constant": 1e9,
        "slew_rise": 1e-9,
        "slew_fall": 1e-9,
        "noise_rms": 1.0,
    }
    missing = [name for name in scale if name not in parameters]
    if missing:
        raise MeasureError(f"no fitted {', '.join(missing)}")
    return [f"+{name}={parameters[name] * factor:.12e}" for name, factor in scale.items()]


def run_model(binary, folder, name, arguments, samples, cycles):
    """One coherent record of the model, as an array of held samples."""
    record = Path(folder) / f"{name}.txt"
    command = [str(Path(binary).resolve()), *arguments, f"+samples={samples}", f"+cycles={cycles}",
               f"+record={record.name}", f"+seed={SEED}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"the model stopped on the {name} record:\n{result.stdout}{result.stderr}")
    samples_read = read_table(record, 1)[:, 0]
    if samples_read.size != samples:
        raise MeasureError(f"{record}: {samples_read.size} samples, expected {samples}")
    return samples_read


def largest_spurs(samples, cycles, count=3):
    """The largest bins besides the tone, as (bin, dBc), largest first."""
    power = coherent_spectrum(samples, cycles)
    rest = [(index, value) for index, value in enumerate(power) if index not in (0, cycles)]
    rest.sort(key=lambda item: item[1], reverse=True)
    return [(index, 10 * math.log10(value / power[cycles])) for index, value in rest[:count]]


def print_spurs(name, samples, cycles):
    spurs = ", ".join(f"bin {index} {level:.2f} dBc" for index, level in largest_spurs(samples, cycles))
    print(f"{name} spurs: {spurs}")


def held_levels(folder):
    """Held value and input level of each hold of the levels run."""
    time_points, vout, vin = read_waveforms(folder, "levels.txt")
    held = sample_at(time_points, vout, LEVEL_READS)
    levels = sample_at(time_points, vin, LEVEL_READS - HOLD_TO_READ)
    if np.max(np.abs(levels - LEVELS)) > 1e-3:
        raise MeasureError("levels.txt: the input levels are not the deck's")
    return np.array(LEVELS), held


def tracking(folder):
    table = read_table(Path(folder) / "tracking.txt", 6)
    if not (np.array_equal(table[:, 0], table[:, 2]) and np.array_equal(table[:, 0], table[:, 4])):
        raise MeasureError("tracking.txt: the time columns differ")
    return tracking_coefficients(table[:, 0], table[:, 1], table[:, 3], table[:, 5], VCM, INPUT_PERIOD)


def settling(folder):
    time_points, vout, _ = read_waveforms(folder, "settling.txt")
    steps = [step_response(time_points, vout, edge, end) for edge, end in SETTLING_STEPS]
    for step in steps:
        print(f"step of {step['step'] * 1e3:+.1f} mV: latency {step['latency'] * 1e9:.2f} ns, "
              f"slew {step['slew'] * 1e-6:.1f} V/us, time constant {step['time_constant'] * 1e9:.3f} ns")
    return settling_coefficients(steps)


def fit(runs):
    """Every model parameter from the block runs' folders."""
    parameters = {}
    levels, held = held_levels(runs["levels"])
    for level, value in zip(levels, held):
        print(f"held level {level:.2f} V: error {(value - level) * 1e3:+.4f} mV")
    parameters.update(hold_coefficients(levels, held, VCM))
    parameters.update(tracking(runs["tracking"]))
    parameters.update(settling(runs["settling"]))
    totals = noise_totals(runs["noise"])
    parameters["noise_rms"] = rss(totals["track"], totals["hold"]) * 1e-6
    return parameters


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    started = time.monotonic()
    try:
        # Use signoff's start-up file, as its own decks do, for the OSDI models and one thread
        if not os.environ.get("SPICE_USERINIT_DIR"):
            raise MeasureError("SPICE_USERINIT_DIR is not set, so ngspice would run without signoff's start-up file")
        startup = Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
        for path in (header, netlist, startup):
            if not Path(path).is_file():
                raise MeasureError(f"{path}: no such file")
        build_model()

        # Compose and run the block decks, three at a time
        top_level = Path(TOP_LEVEL).read_text()
        runs = {}
        for name, deck in DECKS.items():
            runs[name] = folder / name
            runs[name].mkdir(parents=True, exist_ok=True)
            (runs[name] / "deck.sp").write_text(compose_deck(Path(deck).read_text(), header, netlist, top_level))
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            for job in [pool.submit(run_spice, name, path) for name, path in runs.items()]:
                job.result()

        # Fit the model
        parameters = fit(runs)
        for name, value in parameters.items():
            print(f"parameter {name}: {value:.6e} {UNITS.get(name, '')}".rstrip())
        with open(folder / "parameters.txt", "w") as table:
            table.writelines(f"{name} {value:.12e}\n" for name, value in parameters.items())

        # Run the model's records
        # The 64-sample record leaves the noise out, like the transistor transient it is compared with.
        quiet = model_arguments(dict(parameters, noise_rms=0.0))
        short_record = run_model(MODEL, folder, "model_sfdr", quiet, *SFDR_RECORD)
        model_sfdr = sfdr_db(short_record, SFDR_RECORD[1])
        print_spurs("model", short_record, SFDR_RECORD[1])
        long_record = run_model(MODEL, folder, "model_sndr", model_arguments(parameters), *SNDR_RECORD)
        model_sndr = sndr_db(long_record, SNDR_RECORD[1])

        # Compare with the transistor record
        transistors = sfdr_samples(runs["sfdr"])
        transistor_sfdr = sfdr_db(transistors, SFDR_RECORD[1])
        print_spurs("transistor", transistors, SFDR_RECORD[1])
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"transistor_sfdr_db = {transistor_sfdr:.3f}")
    print(f"model_sfdr_db = {model_sfdr:.3f}")
    print(f"sfdr_delta_db = {model_sfdr - transistor_sfdr:.3f}")
    print(f"sndr_db = {model_sndr:.3f}")
    print(f"model: done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
