"""Tests of the datasheet plot script's readers."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.schedule import FIRST_READ, PERIOD
from measure.settling import SETTLING_STEPS
from test_excursion import write_raw
from measure.zero_compare import CORNERS as ZERO_CORNERS
from measure.zero_compare import ELEMENTS as ZERO_ELEMENTS
from measure.zero_compare import LOADS as ZERO_LOADS
from test_post import write_injections

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def write_waveforms(path, time, vout, vin=None):
    vin = np.zeros_like(time) if vin is None else vin
    np.savetxt(path, np.column_stack([time, vout, time, vin]))


def test_spectrum_reads_tone_and_aliased_third_harmonic(tmp_path):
    time = np.arange(0, 6.6e-6, 0.1e-9)
    fin = 31 / 64 / PERIOD
    vout = 1.65 + 0.8 * np.sin(2 * np.pi * fin * time) + 0.8e-3 * np.sin(2 * np.pi * 3 * fin * time)
    write_waveforms(tmp_path / "sfdr.txt", time, vout)
    samples = plots.sfdr_samples(tmp_path)
    assert samples.size == 64
    frequency, relative, sfdr = plots.spectrum_dbc(samples)
    assert sfdr == pytest.approx(60.0, abs=0.05)
    assert frequency[30] == pytest.approx(4.84375)
    assert relative[30] == pytest.approx(0.0)
    assert relative[28] == pytest.approx(-60.0, abs=0.05)
    others = np.ones(relative.size, dtype=bool)
    others[[28, 30]] = False
    assert np.all(relative[others] < -100)


def test_spectrum_refuses_a_short_record(tmp_path):
    time = np.arange(0, 3e-6, 0.1e-9)
    write_waveforms(tmp_path / "sfdr.txt", time, np.sin(time * 1e7))
    with pytest.raises(MeasureError, match="outside the record"):
        plots.sfdr_samples(tmp_path)


def settling_record(tau_up, tau_down):
    time = np.arange(0, 800e-9, 0.05e-9)
    vout = np.full_like(time, 1.65)
    for (edge, _), final, tau in zip(SETTLING_STEPS, (2.45, 0.85), (tau_up, tau_down)):
        after = time >= edge
        vout[after] = final + (1.65 - final) * np.exp(-(time[after] - edge) / tau)
    return time, vout


def test_step_errors_give_each_step_its_own_time(tmp_path):
    write_waveforms(tmp_path / "settling.txt", *settling_record(4e-9, 2e-9))
    steps = plots.step_errors(tmp_path)
    assert [round(final, 3) for _, _, final, _ in steps] == [2.45, 0.85]
    assert steps[0][3] == pytest.approx(4 * np.log(0.8 / 0.4e-3), rel=2e-3)
    assert steps[1][3] == pytest.approx(2 * np.log(0.8 / 0.4e-3), rel=2e-3)
    time, error, _, _ = steps[0]
    assert time[0] == pytest.approx(-1, abs=0.06)
    assert error[time >= 0][0] == pytest.approx(800, rel=1e-3)
    assert error[time >= 4][0] == pytest.approx(800 / np.e, rel=0.02)


def test_step_errors_of_a_slow_step_and_a_short_record(tmp_path):
    write_waveforms(tmp_path / "settling.txt", *settling_record(4e-9, 30e-9))
    assert plots.step_errors(tmp_path)[1][3] > 150
    time, vout = settling_record(4e-9, 2e-9)
    write_waveforms(tmp_path / "settling.txt", time[time < 700e-9], vout[time < 700e-9])
    with pytest.raises(MeasureError, match="outside the record"):
        plots.step_errors(tmp_path)


def test_loop_curves_carry_their_level_and_margin(tmp_path):
    frequency = np.logspace(3, 10, 281)
    write_injections(tmp_path, frequency, 1e4, 1e4, 300e6)
    write_injections(tmp_path, frequency, 1e4, 1e4, 100e6)
    (tmp_path / "run.log").write_text(
        "operating point 0: vout 0.85 target 0.85\noperating point 1: vout 1.65 target 1.65\n"
    )
    curves = plots.loop_curves(tmp_path)
    assert [level for level, *_ in curves] == [0.85, 1.65]
    assert curves[0][3] > curves[1][3] + 10
    assert curves[1][4] == pytest.approx(1e4 * 1e4, rel=0.25)
    (tmp_path / "run.log").write_text("operating point 0: vout 0.85 target 0.85\n")
    with pytest.raises(MeasureError, match="1 operating points but 2"):
        plots.loop_curves(tmp_path)


def test_startup_record_refuses_mismatched_time(tmp_path):
    time = np.linspace(0, 10e-6, 11)
    np.savetxt(tmp_path / "startup.txt", np.column_stack([time, time * 2, time, time * 3]))
    read_time, reference, injection = plots.startup_record(tmp_path)
    assert reference[-1] == pytest.approx(20e-6) and injection[-1] == pytest.approx(30e-6)
    np.savetxt(tmp_path / "startup.txt", np.column_stack([time, time, time + 1, time]))
    with pytest.raises(MeasureError, match="time columns"):
        plots.startup_record(tmp_path)


NOISE_FREQUENCY = np.logspace(0, 11, 221)
NOISE_BANDWIDTH = np.sqrt(1e11 - 1e6)


def write_noise(folder, hold, track=None):
    """Noise records of both phases, each vector flat at 1 nV/rtHz times its factor."""
    for phase, factors in (("hold", hold), ("track", hold if track is None else track)):
        vectors = {name: np.full_like(NOISE_FREQUENCY, 1e-9 * factor) for name, factor in factors.items()}
        write_raw(Path(folder) / f"noise_{phase}.raw", {"frequency": NOISE_FREQUENCY, **vectors})


def device_factors(first, second):
    return {
        "onoise_spectrum": np.hypot(first, second),
        "onoise_n.xdut.xcore.xamp.xm7.sg13_hv_pmos": first,
        "onoise_n.xdut.xcore.xamp.xmz.sg13_hv_nmos": second,
    }


def test_noise_shares_rank_devices_in_each_phase(tmp_path):
    write_noise(tmp_path, device_factors(1.0, 2.0), device_factors(2.0, 1.0))
    shares = plots.noise_shares(tmp_path)
    bandwidth = NOISE_BANDWIDTH
    assert shares["hold"][0] == pytest.approx(np.sqrt(5) * 1e-3 * bandwidth, rel=1e-3)
    assert [plots.short_device(name) for name, _ in shares["hold"][1]] == ["xamp.xmz", "xamp.xm7"]
    assert [plots.short_device(name) for name, _ in shares["track"][1]] == ["xamp.xm7", "xamp.xmz"]
    assert shares["track"][1][0][1] == pytest.approx(2e-3 * bandwidth, rel=1e-3)
    (tmp_path / "noise_track.raw").write_bytes(b"garbled")
    with pytest.raises(MeasureError, match="not a binary raw file"):
        plots.noise_shares(tmp_path)


TOP = """.subckt daetrackhold vin vcm clk vout vdd vss
Xcore vin vcm clk vout vout vdd vss daetrackhold_core
.ends daetrackhold
"""
CORE = """.subckt daetrackhold_core vin vcm clk vout amp vdd vss
Xamp vcm x amp vbp vdd vss opamp
.ends daetrackhold_core
"""
OPAMP = """.subckt opamp inp inn out vbp vdd vss
XM7 out vbpf vdd vdd sg13_hv_pmos w=20u l=1u ng=2 ; two fingers
XM6 out n1 vss vss sg13_hv_nmos w=8u l=1u
XM6B out n1 vss vss sg13_hv_nmos w=8u l=1u
.ends opamp
"""
EXTRACTED = """* daetrackhold_core, extracted
.subckt daetrackhold_core vin vcm clk vout amp vdd vss
X1 amp xamp_vbpf vdd vdd sg13_hv_pmos w=10u l=1u
X2 vdd xamp_vbpf amp vdd sg13_hv_pmos w=10u l=1u
X3 vdd vdd vdd vdd sg13_hv_pmos w=10u l=1u
X4 amp xamp_n1 vss vss sg13_hv_nmos w=8u l=1u
.ends daetrackhold_core
"""


def write_netlists(run, ip):
    """A run's deck and extracted cell, and the schematics they came from."""
    run.mkdir(parents=True, exist_ok=True)
    ip.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text("Noise\n.include cells.spice\n" + TOP + "Xdut vin vcm clk vout vdd 0 daetrackhold\n.end\n")
    (run / "cells.spice").write_text(EXTRACTED)
    (ip / "daetrackhold.spice").write_text(".include daetrackhold_core.spice\n" + TOP)
    (ip / "daetrackhold_core.spice").write_text(CORE)
    (ip / "opamp.spice").write_text(OPAMP)


def test_extracted_fingers_take_their_schematic_names(tmp_path):
    write_netlists(tmp_path / "run", tmp_path / "ip")
    names = plots.device_names(tmp_path / "run", tmp_path / "ip")
    assert names["xdut.xcore.x1"] == "xamp.xm7"
    assert names["xdut.xcore.x2"] == "xamp.xm7"
    assert names["xdut.xcore.x3"] == "x3"
    assert names["xdut.xcore.x4"] == "xamp.xm6/xamp.xm6b"
    (tmp_path / "run" / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="no such netlist"):
        plots.device_names(tmp_path / "run", tmp_path / "ip")


def test_fingers_add_in_power_under_one_name(tmp_path):
    write_netlists(tmp_path, tmp_path / "ip")
    write_noise(
        tmp_path,
        {
            "onoise_spectrum": 2,
            "onoise_n.xdut.xcore.x1.nsg13_hv_pmos": 1,
            "onoise_n.xdut.xcore.x2.nsg13_hv_pmos": 1,
            "onoise_n.xdut.xcore.x4.nsg13_hv_nmos": 1.2,
            "onoise_rin": 0.5,
        },
    )
    shares = plots.noise_shares(tmp_path, plots.device_names(tmp_path, tmp_path / "ip"))
    bandwidth = NOISE_BANDWIDTH
    labels = [label for label, _ in shares["hold"][1]]
    assert labels == ["xamp.xm7", "xamp.xm6/xamp.xm6b", "rin"]
    assert shares["hold"][1][0][1] == pytest.approx(np.sqrt(2) * 1e-3 * bandwidth, rel=1e-3)
    assert shares["hold"][1][1][1] == pytest.approx(1.2e-3 * bandwidth, rel=1e-3)


def write_values(folder, rows):
    spec = folder / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},x,configured" for row, where, value in rows]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_place_in_either_order(tmp_path, order):
    rows = [("sfdr", "tt", 78.7), ("sfdr", "ss_hot", 71.3), ("sfdr", "ff_cold", 75.0), ("settling", "tt", 30.0)]
    write_values(tmp_path, rows[::order])
    results = plots.Results(tmp_path)
    assert results.worst("sfdr", lowest=True)[:2] == ("ss_hot", 71.3)
    assert results.worst("sfdr", lowest=False)[:2] == ("tt", 78.7)
    with pytest.raises(MeasureError, match="no figure of the row pm"):
        results.worst("pm", lowest=True)


def test_run_folder_names_follow_the_place(tmp_path):
    write_values(tmp_path, [("startup_time", "ss_hot tramp=1u", 3.8)])
    (tmp_path / "spec" / "startup" / "ss_hot_tramp_1u").mkdir(parents=True)
    results = plots.Results(tmp_path)
    assert results.run("startup", "ss_hot tramp=1u").name == "ss_hot_tramp_1u"
    with pytest.raises(MeasureError, match="no such run folder"):
        results.run("startup", "ss_hot tramp=0")


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        plots.Results(tmp_path)
    write_values(tmp_path, [("sfdr", "tt", "high")])
    with pytest.raises(MeasureError, match="not a number"):
        plots.Results(tmp_path)
    (tmp_path / "spec" / "values.csv").write_text("row,value\nsfdr,70\n")
    with pytest.raises(MeasureError, match="lack"):
        plots.Results(tmp_path)


def write_run(folder):
    """A whole signoff output folder with every record that the plots read."""
    spec = folder / "spec"
    write_values(
        folder,
        [
            ("sfdr", "tt", 78.0),
            ("sfdr", "ss_hot", 60.0),
            ("settling", "tt", 22.0),
            ("settling", "ss_hot", 30.0),
            ("phase_margin_hold", "tt", 70.0),
            ("phase_margin_hold", "ff_cold", 68.0),
            ("startup_time", "ss_hot tramp=0", 3.8),
            ("startup_time", "tt tramp=1u", 2.5),
            ("output_noise", "tt temp=110", 128.0),
        ],
    )
    time = np.arange(0, 6.6e-6, 0.1e-9)
    fin = 31 / 64 / PERIOD
    for corner, spur in (("tt", 1e-4), ("ss_hot", 8e-4)):
        (spec / "sfdr" / corner).mkdir(parents=True)
        vout = 1.65 + 0.8 * np.sin(2 * np.pi * fin * time) + spur * np.sin(4 * np.pi * fin * time)
        write_waveforms(spec / "sfdr" / corner / "sfdr.txt", time, vout)
    for corner, tau in (("tt", 2e-9), ("ss_hot", 3e-9)):
        (spec / "settling" / corner).mkdir(parents=True)
        write_waveforms(spec / "settling" / corner / "settling.txt", *settling_record(tau, tau))
    frequency = np.logspace(3, 10, 281)
    for corner in ("tt", "ff_cold"):
        run = spec / "pm_hold" / corner
        run.mkdir(parents=True)
        write_injections(run, frequency, 1e4, 1e4, 300e6)
        (run / "run.log").write_text("operating point 0: vout 1.65 target 1.65\n")
    ramp_time = np.linspace(0, 110e-6, 2001)
    for ramp in ("0", "1u", "100u"):
        run = spec / "startup" / f"ss_hot_tramp_{ramp}"
        run.mkdir(parents=True)
        reference = 20e-6 * (1 - np.exp(-np.maximum(ramp_time - 1e-6, 0) / 1e-6))
        np.savetxt(run / "startup.txt", np.column_stack([ramp_time, reference, ramp_time, reference / 100]))
    noise = spec / "noise" / "tt_temp_110"
    write_netlists(noise, folder / "ip")
    write_noise(noise, {"onoise_spectrum": 1, "onoise_n.xdut.xcore.xamp.xm7.sg13_hv_pmos": 1})


def write_zero_table(path):
    lines = ["corner,load_pf,element,rz_ohm,gm6_ms,cc_pf,rz_gm6,zero_mhz,phase_margin_deg,settle_ns"]
    for element in ZERO_ELEMENTS:
        for load in ZERO_LOADS.values():
            for corner, factor in zip(ZERO_CORNERS, (1.0, 1.1, 0.95, 0.9, 0.92, 1.05)):
                rz = 579 * (factor if element == "fixed" else 1)
                lines.append(f"{corner},{load},{element},{rz},3.2,3.75,{rz * 3.2e-3},150,{70 * factor / load},{25 * factor * load}")
    path.write_text("\n".join(lines) + "\n")


def test_every_plot_is_drawn_small_and_named(tmp_path, capsys):
    write_run(tmp_path / "run")
    write_zero_table(tmp_path / "table.csv")
    out = tmp_path / "doc"
    out.mkdir()
    arguments = ["--run", str(tmp_path / "run"), "--zero-table", str(tmp_path / "table.csv"), "--out", str(out)]
    assert plots.main(arguments + ["--ip", str(tmp_path / "run" / "ip")]) == 0
    printed = capsys.readouterr().out
    names = sorted(path.name for path in out.glob("*.png"))
    assert names == sorted(
        ["plot_spectrum.png", "plot_settling.png", "plot_hold_loop.png", "plot_startup.png", "plot_noise.png", "plot_zero_tracking.png"]
    )
    assert all(0 < (out / name).stat().st_size < 100_000 for name in names)
    assert "sfdr at ss_hot: 60.00 dB" in printed and "sfdr at tt: 78.0" in printed
    assert printed.count("plots: wrote") == 6 and str(tmp_path / "run") in printed
    assert "plot_spectrum.png (" in printed and "corners tt and ss_hot, extracted layout" in printed
    assert "plot_hold_loop.png" in printed and "corners tt and ff_cold, extracted layout" in printed
    assert "corner ss_hot, extracted layout" in printed and "corner tt temp=110, extracted layout" in printed


@pytest.mark.parametrize(
    "missing",
    [
        "spec/sfdr/ss_hot/sfdr.txt",
        "spec/startup/ss_hot_tramp_100u/startup.txt",
        "spec/noise/tt_temp_110/noise_hold.raw",
        "spec/noise/tt_temp_110/run.sp",
    ],
)
def test_a_missing_record_stops_the_plots(tmp_path, capsys, missing):
    write_run(tmp_path / "run")
    write_zero_table(tmp_path / "table.csv")
    (tmp_path / "run" / missing).unlink()
    arguments = ["--run", str(tmp_path / "run"), "--zero-table", str(tmp_path / "table.csv"), "--out", str(tmp_path)]
    assert plots.main(arguments + ["--ip", str(tmp_path / "run" / "ip")]) == 1
    assert missing.split("/")[-1] in capsys.readouterr().err


def test_a_missing_table_or_folder_stops_the_plots(tmp_path, capsys):
    write_run(tmp_path / "run")
    arguments = ["--run", str(tmp_path / "run"), "--zero-table", str(tmp_path / "absent.csv"), "--out", str(tmp_path)]
    assert plots.main(arguments) == 1
    assert "no such table" in capsys.readouterr().err
    assert plots.main(["--run", str(tmp_path / "nothing"), "--out", str(tmp_path)]) == 1
    assert "run signoff first" in capsys.readouterr().err
    assert plots.main(["--run", str(tmp_path / "run"), "--out", str(tmp_path / "absent")]) == 1


def test_zero_plot_alone_needs_no_signoff_run(tmp_path, capsys):
    write_zero_table(tmp_path / "table.csv")
    arguments = ["--zero-only", "--run", str(tmp_path / "nothing"), "--zero-table", str(tmp_path / "table.csv"), "--out", str(tmp_path)]
    assert plots.main(arguments) == 0
    printed = capsys.readouterr().out
    assert [path.name for path in tmp_path.glob("*.png")] == ["plot_zero_tracking.png"]
    assert 0 < (tmp_path / "plot_zero_tracking.png").stat().st_size < 100_000
    assert "(make zero_compare),\ncorners tt, ss_hot, ss_cold, ff_cold, ff_wcs, ss_bcs, loads 1 and 2 pF, schematic" in printed
    (tmp_path / "table.csv").write_text("\n".join((tmp_path / "table.csv").read_text().splitlines()[:-1]) + "\n")
    assert plots.main(arguments) == 1
    assert "one for each corner, load and element" in capsys.readouterr().err


def test_zero_figure_draws_every_element_and_load(tmp_path):
    write_zero_table(tmp_path / "table.csv")
    figure = plots.technique_figure(plots.read_zero_table(tmp_path / "table.csv"))
    rz, settling, margin = figure.axes
    assert [line.get_label() for line in rz.get_lines()] == ["XMZ, tracking", "rppd, fixed"]
    labels = [line.get_label() for line in settling.get_lines() if not line.get_label().startswith("_")]
    assert labels == ["XMZ, tracking, 1 pF", "XMZ, tracking, 2 pF", "rppd, fixed, 1 pF", "rppd, fixed, 2 pF"]
    fixed_two = settling.get_lines()[3]
    assert list(fixed_two.get_xdata()) == list(ZERO_CORNERS)
    assert list(fixed_two.get_ydata()) == pytest.approx([50 * factor for factor in (1.0, 1.1, 0.95, 0.9, 0.92, 1.05)])
    assert list(margin.get_lines()[1].get_ydata()) == pytest.approx([35 * factor for factor in (1.0, 1.1, 0.95, 0.9, 0.92, 1.05)])
    plots.plt.close(figure)
