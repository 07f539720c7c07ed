# Datasheet plots
import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from measure.errors import MeasureError
from measure.loop import loop_gains, phase_margin
from measure.netlist import logical_lines, mos_devices, schematic_names
from measure.noise import NOISE_LOW_HZ, contributions, integrate_density
from measure.sampling import sample_at
from measure.schedule import PERIOD, SFDR_CYCLES, sfdr_samples
from measure.settling import SETTLE_TOLERANCE, SETTLING_STEPS, settle_time
from measure.spectrum import coherent_spectrum, sfdr_db
from measure.startup import STARTUP_TOLERANCE
from measure.table import read_operating_points, read_raw, read_table, read_waveforms, spice_number
from measure.zero_compare import read_table as read_zero_table

GENERATOR = "doc/plots.py"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SETTLE_LIMIT_NS = 40
MARGIN_LIMIT_DEG = 60
NOISE_DEVICES = 8
INSTANCE = "xdut"
DPI = 100
SIZE = (6.4, 3.6)
# signoff/daetrackhold.toml simulates every bench on the extraction of the drawn track-and-hold, so a
# run on the configured netlists is the extracted layout and one with --schematic is the schematic.
NETLISTS = {"configured": "extracted layout", "schematic": "schematic"}
LABELS = {"tracking": "XMZ, tracking", "fixed": "rppd, fixed"}
LOAD_COLORS = {1.0: "tab:blue", 2.0: "tab:orange"}
COLORS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}


def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35", ha="left", va="bottom")


def save(figure, path, text):
    footer(figure, text)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = Path(path).stat().st_size
    print(f"plots: wrote {path} ({size // 1024} kB). {text}")
    return path


def spectrum_dbc(samples):
    """Bin frequencies in MHz, power relative to the tone in dB, and the SFDR."""
    power = coherent_spectrum(samples, SFDR_CYCLES)
    frequency = np.arange(power.size) / (PERIOD * samples.size) / 1e6
    floor = power[SFDR_CYCLES] * 1e-16
    relative = 10 * np.log10(np.maximum(power, floor) / power[SFDR_CYCLES])
    return frequency[1:], relative[1:], sfdr_db(samples, SFDR_CYCLES)


def step_errors(folder):
    """Time from each hold edge in ns, |vout - final| in mV, and the settling time in ns."""
    time, vout, _ = read_waveforms(folder, "settling.txt")
    steps = []
    for edge, end in SETTLING_STEPS:
        window = (time >= edge - 1e-9) & (time <= end)
        final = sample_at(time, vout, [end])[0]
        settled = settle_time(time[window], vout[window], edge, final, SETTLE_TOLERANCE)
        steps.append(((time[window] - edge) * 1e9, np.abs(vout[window] - final) * 1e3, final, settled * 1e9))
    return steps


def loop_curves(folder):
    """Held level, frequency, loop gain, margin and crossover of each hold-loop operating point."""
    points = read_operating_points(Path(folder) / "run.log")
    names = sorted(points)
    curves = []
    for name, (frequency, gain) in zip(names, loop_gains(folder, len(names))):
        margin, crossover = phase_margin(frequency, gain)
        curves.append((points[name]["target"], frequency, gain, margin, crossover))
    return curves


def startup_record(folder):
    """Time, reference current and start-up device current of one ramp."""
    table = read_table(Path(folder) / "startup.txt", 4)
    if not np.array_equal(table[:, 0], table[:, 2]):
        raise MeasureError("startup.txt: the two time columns differ")
    return table[:, 0], table[:, 1], table[:, 3]


def device_names(folder, ip):
    """Schematic name of every MOS device that a run simulated, from its deck and the schematics."""
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such deck")
    lines = [line for line in logical_lines(deck.read_text()) if line.lower().split()[0] == INSTANCE]
    if len(lines) != 1:
        raise MeasureError(f"{deck}: {len(lines)} instances {INSTANCE}, expected one")
    simulated = mos_devices([deck, folder / "cells.spice"], INSTANCE)
    schematic = mos_devices(sorted(Path(ip).glob("*.spice")), INSTANCE, lines[0] + "\n")
    return schematic_names(simulated, schematic, f"{INSTANCE}.xcore.")


def device_path(name):
    """Instance path of a noise vector name such as n.xdut.xcore.x34.nsg13_hv_nmos."""
    parts = name.split(".")
    if parts[0] == "n":
        parts = parts[1:]
    if parts and parts[-1].startswith(("nsg13", "psg13")):
        parts = parts[:-1]
    return ".".join(parts)


def noise_shares(folder, names=None):
    """Integrated noise and the largest device contributions of each phase, in uV.

    Contributions that carry one name, such as the fingers of one device, are added in power.
    """
    names = names or {}
    shares = {}
    for phase in ("hold", "track"):
        vectors = read_raw(Path(folder) / f"noise_{phase}.raw")
        if "frequency" not in vectors or "onoise_spectrum" not in vectors:
            raise MeasureError(f"noise_{phase}.raw lacks the frequency or the total spectrum")
        total = integrate_density(vectors["frequency"], vectors["onoise_spectrum"], NOISE_LOW_HZ) * 1e6
        power = {}
        for name, rms in contributions(vectors, low=NOISE_LOW_HZ):
            label = names.get(device_path(name), short_device(name))
            power[label] = power.get(label, 0.0) + (rms * 1e6) ** 2
        ranked = sorted(((label, math.sqrt(value)) for label, value in power.items()), key=lambda item: item[1], reverse=True)
        shares[phase] = (total, ranked[:NOISE_DEVICES])
    return shares


def short_device(name):
    """Device name of a noise vector without its hierarchy and model suffix."""
    parts = [part for part in name.split(".") if part not in ("n", "xdut", "xcore")]
    parts = [part for part in parts if not part.startswith(("nsg13", "psg13", "sg13"))]
    return ".".join(parts) or name


def spectrum_figure(spectra):
    figure, axes = plt.subplots(1, len(spectra), figsize=SIZE, sharey=True, squeeze=False)
    for axis, (corner, (frequency, relative, sfdr)) in zip(axes[0], spectra):
        axis.vlines(frequency, -140, relative, color=COLORS.get(corner, "tab:gray"), linewidth=1.2)
        axis.set_ylim(-140, 5)
        axis.set_xlabel("frequency (MHz)")
        axis.set_title(f"{corner}: SFDR {sfdr:.1f} dB", fontsize=9)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("power (dBc)")
    figure.suptitle("Output spectrum, 31 cycles in 64 samples at 10 MS/s", fontsize=10)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return figure


def settling_figure(records):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, steps in records:
        for index, (time, error, final, settled) in enumerate(steps):
            axis.semilogy(
                time,
                np.maximum(error, 1e-3),
                color=COLORS.get(corner, "tab:gray"),
                linestyle="-" if index == 0 else "--",
                linewidth=1,
                label=f"{corner}, step to {final:.2f} V: {settled:.1f} ns",
            )
    axis.axhline(SETTLE_TOLERANCE * 1e3, color="k", linewidth=0.8)
    axis.axvline(SETTLE_LIMIT_NS, color="k", linewidth=0.8, linestyle=":")
    axis.set_xlim(0, 60)
    axis.set_ylim(1e-2, 2e3)
    axis.set_xlabel("time after the hold edge (ns)")
    axis.set_ylabel("|vout - final| (mV)")
    axis.set_title("Settling of the 0.8 V hold steps, 0.4 mV band and 40 ns limit", fontsize=10)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return figure


def loop_figure(records):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    for corner, (level, frequency, gain, margin, crossover) in records:
        color = COLORS.get(corner, "tab:gray")
        label = f"{corner}, {level:.2f} V: {margin:.1f} deg at {crossover / 1e6:.0f} MHz"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=color, linewidth=1, label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=color, linewidth=1)
    magnitude.axhline(0, color="k", linewidth=0.8)
    phase.axhline(-180, color="k", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("Hold-loop gain with the 1 pF load, lowest-margin level", fontsize=10)
    magnitude.legend(fontsize=7)
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return figure


def startup_figure(records):
    figure, (reference, injection) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    for ramp, (time, ref, inj) in records:
        since = (time - ramp) * 1e6
        settled = settle_time(time, ref, max(ramp, time[0]), ref[-1], STARTUP_TOLERANCE * ref[-1])
        label = f"ramp {ramp * 1e6:g} us: within 2 % at {settled * 1e6:.2f} us"
        reference.plot(since, ref * 1e6, linewidth=1, label=label)
        injection.plot(since, inj * 1e6, linewidth=1, label=label)
    reference.set_ylabel("reference (uA)")
    injection.set_ylabel("start-up device (uA)")
    injection.set_xlabel("time after the end of the supply ramp (us)")
    injection.set_xlim(-5, 10)
    reference.set_title("Bias start-up from three supply ramps", fontsize=10)
    reference.legend(fontsize=7)
    for axis in (reference, injection):
        axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return figure


def noise_figure(shares):
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for axis, phase in zip(axes, ("track", "hold")):
        total, devices = shares[phase]
        names = [name for name, _ in devices][::-1]
        values = [rms for _, rms in devices][::-1]
        axis.barh(names, values, color="tab:blue")
        axis.set_title(f"{phase}: {total:.1f} uV rms", fontsize=9)
        axis.set_xlabel("uV rms above 1 MHz")
        axis.tick_params(axis="y", labelsize=7)
    figure.suptitle("Largest device noise at the output (.noise estimate)", fontsize=10)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return figure


def technique_figure(table):
    figure, axes = plt.subplots(1, 3, figsize=(7.2, 3.9))
    corners = list(dict.fromkeys(row["corner"] for row in table))
    loads = sorted({row["load_pf"] for row in table})
    panels = (("rz_gm6", "Rz*gm6"), ("settle_ns", "settling to 0.4 mV (ns)"), ("phase_margin_deg", "hold-loop margin (deg)"))
    for axis, (column, label) in zip(axes, panels):
        for element, marker in (("tracking", "o-"), ("fixed", "s--")):
            # Draw Rz*gm6 once, since the load does not enter it
            for load in loads[:1] if column == "rz_gm6" else loads:
                rows = {row["corner"]: row[column] for row in table if row["element"] == element and row["load_pf"] == load}
                name = LABELS[element] if column == "rz_gm6" else f"{LABELS[element]}, {load:g} pF"
                axis.plot(corners, [rows[corner] for corner in corners], marker, color=LOAD_COLORS.get(load, "tab:gray"),
                          markersize=4, linewidth=1, label=name)
        axis.set_title(label, fontsize=9)
        axis.tick_params(axis="x", labelsize=7, rotation=45)
        axis.tick_params(axis="y", labelsize=7)
        axis.grid(alpha=0.3)
    axes[1].axhline(SETTLE_LIMIT_NS, color="k", linewidth=0.8)
    axes[2].axhline(MARGIN_LIMIT_DEG, color="k", linewidth=0.8)
    figure.legend(*axes[1].get_legend_handles_labels(), loc="lower center", bbox_to_anchor=(0.5, 0.08), ncol=4, fontsize=7)
    figure.suptitle("Tracking nulling transistor XMZ against a fixed rppd resistor", fontsize=10)
    figure.tight_layout(rect=(0, 0.17, 1, 1))
    return figure


class Results:
    """Figures and run folders that signoff left in one output folder."""

    def __init__(self, folder):
        self.folder = Path(folder)
        path = self.folder / "spec" / "values.csv"
        if not path.is_file():
            raise MeasureError(f"{path}: no such file; run signoff first")
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if not {"row", "where", "value", "netlist"} <= set(reader.fieldnames or ()):
                raise MeasureError(f"{path}: columns {reader.fieldnames} lack row, where, value or netlist")
            self.rows = []
            for number, row in enumerate(reader, start=2):
                try:
                    value = float(row["value"])
                except (TypeError, ValueError):
                    raise MeasureError(f"{path}:{number}: value {row['value']!r} is not a number") from None
                if not math.isfinite(value):
                    raise MeasureError(f"{path}:{number}: value is not finite")
                self.rows.append((row["row"], row["where"], value, row["netlist"]))

    def worst(self, name, lowest):
        """Where a row is worst, its value and netlist."""
        found = [(where, value, netlist) for row, where, value, netlist in self.rows if row == name]
        if not found:
            raise MeasureError(f"{self.folder}: no figure of the row {name}")
        return (min if lowest else max)(found, key=lambda item: item[1])

    def run(self, bench, where):
        """Run folder of a bench at one place, such as 'tt' or 'ss_hot tramp=1u'."""
        name = "_".join(part.replace("=", "_") for part in where.split())
        folder = self.folder / "spec" / bench / name
        if not folder.is_dir():
            raise MeasureError(f"{folder}: no such run folder")
        return folder


def note(results, where, netlist):
    places = list(dict.fromkeys(where))
    label = "corner" if len(places) == 1 else "corners"
    source = NETLISTS.get(netlist, f"{netlist} netlist")
    return f"Generated by {GENERATOR} from the run in {results.folder}, {label} {' and '.join(places)}, {source}"


def plot_spectrum(results, out):
    worst, _, netlist = results.worst("sfdr", lowest=True)
    places = list(dict.fromkeys(["tt", worst]))
    spectra = [(where, spectrum_dbc(sfdr_samples(results.run("sfdr", where)))) for where in places]
    for where, (_, _, sfdr) in spectra:
        print(f"plots: sfdr at {where}: {sfdr:.2f} dB")
    return save(spectrum_figure(spectra), out / "plot_spectrum.png", note(results, places, netlist))


def plot_settling(results, out):
    worst, _, netlist = results.worst("settling", lowest=False)
    places = list(dict.fromkeys(["tt", worst]))
    records = [(where, step_errors(results.run("settling", where))) for where in places]
    return save(settling_figure(records), out / "plot_settling.png", note(results, places, netlist))


def plot_loop(results, out):
    worst, _, netlist = results.worst("phase_margin_hold", lowest=True)
    places = list(dict.fromkeys(["tt", worst]))
    records = []
    for where in places:
        curves = loop_curves(results.run("pm_hold", where))
        records.append((where, min(curves, key=lambda curve: curve[3])))
    return save(loop_figure(records), out / "plot_hold_loop.png", note(results, places, netlist))


def plot_startup(results, out):
    worst, _, netlist = results.worst("startup_time", lowest=False)
    corner = worst.split()[0]
    records = []
    for ramp in ("0", "1u", "100u"):
        folder = results.run("startup", f"{corner} tramp={ramp}")
        records.append((spice_number(ramp), startup_record(folder)))
    return save(startup_figure(records), out / "plot_startup.png", note(results, [corner], netlist))


def plot_noise(results, out, ip="ip"):
    where, _, netlist = results.worst("output_noise", lowest=False)
    folder = results.run("noise", where)
    shares = noise_shares(folder, device_names(folder, ip))
    return save(noise_figure(shares), out / "plot_noise.png", note(results, [where], netlist))


def plot_technique(table_path, out):
    table = read_zero_table(table_path)
    corners = ", ".join(dict.fromkeys(row["corner"] for row in table))
    loads = " and ".join(f"{load:g}" for load in sorted({row["load_pf"] for row in table}))
    text = f"Generated by {GENERATOR} from {table_path} (make zero_compare),\ncorners {corners}, loads {loads} pF, schematic"
    return save(technique_figure(table), out / "plot_zero_tracking.png", text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a signoff run")
    parser.add_argument("--run", default="build/signoff/daetrackhold", help="signoff output folder")
    parser.add_argument("--zero-table", default="build/sweeps/zero_compare/table.csv", help="table of make zero_compare")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--ip", default="ip", help="schematics that name the devices of the noise plot")
    parser.add_argument("--zero-only", action="store_true", help="draw only the nulling-element plot, without a signoff run")
    args = parser.parse_args(argv)
    out = Path(args.out)
    if not out.is_dir():
        print(f"plots: {out} is not a folder", file=sys.stderr)
        return 1

    try:
        # Draw the nulling-element plot alone
        if args.zero_only:
            print(f"plots: reading {args.zero_table}, and leaving the sign-off plots as they are")
            plot_technique(Path(args.zero_table), out)
            return 0

        # Draw the curves of the sign-off run
        results = Results(args.run)
        print(f"plots: reading the run in {results.folder}")
        for draw in (plot_spectrum, plot_settling, plot_loop, plot_startup):
            draw(results, out)
        plot_noise(results, out, args.ip)

        # Draw the technique curve
        print(f"plots: reading {args.zero_table}")
        plot_technique(Path(args.zero_table), out)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
