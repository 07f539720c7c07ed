"""Tests of the differential track-and-hold figures."""

import math

import numpy as np
import pytest
from raw_records import write_raw
from test_clock import clock_set
from test_post import write_injections

from measure import MeasureError, single_ended
from measure.differential import CM_STEPS, main
from measure.netlist import mos_devices
from measure.noise import SAMPLING_CAPACITANCE, ktc_uv
from measure.psrr import ripple_rejection
from measure.schedule import sfdr_reads
from measure.settling import SETTLING_STEPS, slew_time
from measure.spectrum import spur_bin
from measure.table import read_waveforms

NS = 1e-9
VCM = 1.65
CYCLES = 31
LEVELS = [-1.6, 1.6, -0.6858, 0.6858, -1.1428, 1.1428, -0.2286, 0.2286]
ERRORS_MV = [0.3, -0.2, 0.5, -1.2, 0.1, 0.4, -0.6, 0.2]
SHIFTS_MV = [1.0, -2.0, 0.5, 3.0, -7.0, 2.0, 1.0, 0.0]

TOP = """* test deck
.subckt daetrackhold_diff vinp vinn vcm clk voutp voutn vdd vss
Xcore vinp vinn vcm clk voutp voutn voutp voutn vdd vss daetrackhold_diff_core
.ends daetrackhold_diff
Xdut vinp vinn vcm clk voutp voutn vdd 0 daetrackhold_diff
"""
CELLS = """* test cells
.subckt daetrackhold_diff_core vinp vinn vcm clk voutp voutn ampp ampn vdd vss
Xsamplep topp xp ampp phi2 phi2b vdd vss sampling_switches
Xsamplen topn xn ampn phi2 phi2b vdd vss sampling_switches
Cw_topp topp vss 35f
.ends daetrackhold_diff_core
.subckt sampling_switches top x out phi2 phi2b vdd vss
XMF top phi2 out vss sg13_hv_nmos w=5u l=0.6u
XMB x phi2b out vdd sg13_hv_pmos w=5u l=0.6u
.ends sampling_switches
"""


def figures(text):
    return {key: float(value) for key, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def post(folder, bench, monkeypatch, capsys, run=main):
    """Figures of one bench's post, which must succeed."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = run(["post", bench])
    printed = capsys.readouterr()
    assert code == 0, printed.err
    return figures(printed.out), printed.out


def steps(time, changes, values):
    """A waveform that takes values[k + 1] from changes[k] on, and values[0] before."""
    return np.asarray(values, dtype=float)[np.searchsorted(changes, time, side="right")]


def save(path, time, *vectors):
    np.savetxt(path, np.column_stack([column for vector in vectors for column in (time, vector)]))


def held_at_reads(*records):
    """Time and waveforms that hold each sample for 2 ns around its read in the sfdr record."""
    reads = sfdr_reads()
    time = np.concatenate([[0.0], np.ravel(np.column_stack([reads - NS, reads + NS])), [reads[-1] + 2 * NS]])
    return time, [np.concatenate([[samples[0]], np.repeat(samples, 2), [samples[-1]]]) for samples in records]


def held_run(levels, errors_mv, shifts_mv):
    """Differential input levels and held outputs with known errors and common-mode shifts.

    Level j, counted from 2, is set at 20 + 100 j ns, 20 ns into the hold
    before it is tracked, and its hold is read at 148 + 100 j ns.
    """
    time = np.linspace(0, 1.06e-6, 5301)
    indices = np.arange(2, 2 + len(levels))
    level = steps(time, (20 + 100 * indices) * NS, [0.0] + list(levels))
    held = np.array(levels) + np.array(errors_mv) * 1e-3
    output = steps(time, (55 + 100 * indices) * NS, [0.0] + list(held))
    common = VCM + steps(time, (55 + 100 * indices) * NS, [0.0] + [shift * 1e-3 for shift in shifts_mv])
    return time, common + output / 2, common - output / 2, VCM + level / 2, VCM - level / 2


# Record reader

def test_read_waveforms_takes_any_number_of_vectors(tmp_path):
    print("reading records of two and of five vectors")
    time = np.linspace(0, 1e-6, 11)
    save(tmp_path / "five.txt", time, *(time * k for k in range(1, 6)))
    vectors = read_waveforms(tmp_path, "five.txt", 5)
    assert len(vectors) == 6
    assert vectors[5] == pytest.approx(5 * time)
    save(tmp_path / "two.txt", time, time, 2 * time)
    _, vout, vin = read_waveforms(tmp_path, "two.txt")
    assert vout == pytest.approx(time)
    assert vin == pytest.approx(2 * time)
    with pytest.raises(MeasureError, match="fields"):
        read_waveforms(tmp_path, "five.txt", 4)
    table = np.loadtxt(tmp_path / "five.txt")
    table[3, 8] += 1e-9
    np.savetxt(tmp_path / "five.txt", table)
    with pytest.raises(MeasureError, match="time columns"):
        read_waveforms(tmp_path, "five.txt", 5)


# Function

def write_function(folder, spike="topn", swap=False):
    time, voutp, voutn, vinp, vinn = held_run(LEVELS, ERRORS_MV, SHIFTS_MV)

    # Step the output in the valid window of the hold read at 448 ns, after the read
    voutp = voutp + np.where((time > 449.5 * NS) & (time < 455 * NS), 0.4e-3, 0.0)
    voutn = voutn - np.where((time > 449.5 * NS) & (time < 455 * NS), 0.4e-3, 0.0)
    if swap:
        voutp, voutn = voutn, voutp
    save(folder / "diff_function.txt", time, voutp, voutn, vinp, vinn, np.full_like(time, VCM))

    # Build the raw record, with one node 0.5 V above vdd while phi2 is low
    raw_time = np.arange(0, 60 * NS, 0.01 * NS)
    clk, phases = clock_set(raw_time, [(0.5 * NS, 1.2 * NS, 1.9 * NS)] * 2, [(0.4 * NS, 1.0 * NS, 1.5 * NS)] * 2)
    vectors = {"time": raw_time, "v(clk)": clk, "v(vdd)": np.full_like(raw_time, 3.3)}
    vectors.update({f"v(xdut.xcore.{name})": value for name, value in phases.items()})
    for node in ("topp", "xp", "topn", "xn"):
        vectors[f"v(xdut.xcore.{node})"] = np.full_like(raw_time, VCM)
    vectors[f"v(xdut.xcore.{spike})"] = np.where(np.abs(raw_time - 15 * NS) < 0.05 * NS, 3.8, VCM)
    vectors["v(voutp)"] = np.full_like(raw_time, 2.0)
    vectors["v(voutn)"] = np.full_like(raw_time, 1.3)
    write_raw(folder / "diff_function.raw", vectors)
    (folder / "run.sp").write_text(TOP)
    (folder / "cells.spice").write_text(CELLS)


def test_flatten_joins_the_core_outputs_outside(tmp_path):
    print("flattening a two-level differential netlist")
    (tmp_path / "run.sp").write_text(TOP)
    (tmp_path / "cells.spice").write_text(CELLS)
    devices = {path: nodes for path, _model, nodes in mos_devices([tmp_path / "run.sp", tmp_path / "cells.spice"], "xdut")}
    assert devices["xdut.xcore.xsamplep.xmf"] == ["xdut.xcore.topp", "xdut.xcore.phi2", "voutp", "0"]
    assert devices["xdut.xcore.xsamplen.xmb"] == ["xdut.xcore.xn", "xdut.xcore.phi2b", "voutn", "vdd"]
    assert len(devices) == 4


@pytest.mark.parametrize("spike, device", [("topn", "xsamplen"), ("topp", "xsamplep")])
def test_function_reads_differential_errors_and_common_mode(tmp_path, monkeypatch, capsys, spike, device):
    print(f"running the function post with a spike on {spike}")
    write_function(tmp_path, spike)
    found, text = post(tmp_path, "diff_function", monkeypatch, capsys)
    assert found["max_error_mv"] == pytest.approx(1.2, abs=1e-3)
    assert found["cm_error_mv"] == pytest.approx(7.0, abs=1e-3)
    assert "-7.000 mV from vcm at 748 ns" in text
    assert found["window_mv"] == pytest.approx(0.8, abs=1e-3)
    assert found["rail_excursion_v"] == pytest.approx(0.5)
    assert f"rail excursion: {spike} 0.5000 V" in text
    assert found["stress_v"] == pytest.approx(3.8)
    assert f"above rating: xdut.xcore.{device}.xmf vgd 3.800 V" in text
    assert found["clock_delay_ns"] == pytest.approx(1.9, abs=0.01)
    assert found["clock_gap_ns"] == pytest.approx(0.5, abs=0.01)


def test_function_sees_swapped_outputs(tmp_path, monkeypatch, capsys):
    print("running the function post with voutp and voutn swapped")
    write_function(tmp_path, swap=True)
    found, text = post(tmp_path, "diff_function", monkeypatch, capsys)
    assert found["max_error_mv"] > 3000
    assert "held at 348 ns: differential error +3199.700 mV" in text
    assert found["cm_error_mv"] == pytest.approx(7.0, abs=1e-3)


def test_function_fails_on_a_missing_or_garbled_run(tmp_path, monkeypatch):
    print("running the function post on incomplete runs")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_function(tmp_path)
    (tmp_path / "diff_function.raw").unlink()
    assert main(["post", "diff_function"]) == 1
    write_function(tmp_path)
    vectors = {"time": np.linspace(0, 1e-6, 11), "v(vdd)": np.full(11, 3.3), "v(xdut.xcore.topp)": np.zeros(11)}
    write_raw(tmp_path / "diff_function.raw", vectors)
    assert main(["post", "diff_function"]) == 1
    write_function(tmp_path)
    (tmp_path / "cells.spice").unlink()
    assert main(["post", "diff_function"]) == 1
    write_function(tmp_path)
    table = np.loadtxt(tmp_path / "diff_function.txt")
    np.savetxt(tmp_path / "diff_function.txt", table[:, :8])
    assert main(["post", "diff_function"]) == 1
    lines = (tmp_path / "diff_function.txt").read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[3], "nan?")
    (tmp_path / "diff_function.txt").write_text("\n".join(lines))
    assert main(["post", "diff_function"]) == 1


# Offset

def offset_run(errors_mv, end=660e-9):
    """Both inputs at vcm, and held differential outputs whose holds, counted from 0 at 148 ns, carry the errors."""
    time = np.linspace(0, end, int(end / 0.2e-9) + 1)
    held = steps(time, (105 + 100 * np.arange(len(errors_mv))) * NS, [0.0] + [error * 1e-3 for error in errors_mv])
    return time, VCM + held / 2, VCM - held / 2, np.full_like(time, VCM), np.full_like(time, VCM)


@pytest.mark.parametrize("swap, offset", [(False, 2.0), (True, -2.0)])
def test_offset_is_the_mean_differential_error_of_the_two_holds_after_the_first(
    tmp_path, monkeypatch, capsys, swap, offset
):
    print(f"running the offset post on holds of 9, +1, +3 and -5 mV, outputs swapped: {swap}")
    time, voutp, voutn, vinp, vinn = offset_run([9.0, 1.0, 3.0, -5.0])
    if swap:
        voutp, voutn = voutn, voutp
    save(tmp_path / "diff_offset.txt", time, voutp, voutn, vinp, vinn)
    found, _ = post(tmp_path, "diff_offset", monkeypatch, capsys)
    assert found["offset_mv"] == pytest.approx(offset, abs=1e-4)


def test_offset_refuses_a_record_that_ends_before_its_third_hold(tmp_path, monkeypatch, capsys):
    print("running the offset post on a record cut at 340 ns")
    save(tmp_path / "diff_offset.txt", *offset_run([9.0, 1.0, 3.0, -5.0], end=340e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["post", "diff_offset"]) == 1
    assert "outside the record" in capsys.readouterr().err


# Spectrum

def write_sfdr(folder, swap=False):
    reads = sfdr_reads()
    angle = 2 * np.pi * CYCLES * np.arange(reads.size) / reads.size + 0.3
    even = 2e-3 * np.cos(2 * angle)
    voutp = VCM + 0.6 * np.sin(angle) + even + 50e-6 * np.sin(3 * angle) + 30e-6 * np.sin(5 * angle)
    voutn = VCM - 0.4 * np.sin(angle) + even - 30e-6 * np.sin(3 * angle) - 30e-6 * np.sin(5 * angle)
    if swap:
        voutp, voutn = voutn, voutp
    time, held = held_at_reads(voutp, voutn)
    save(folder / "diff_sfdr.txt", time, *held, *held)


def test_spur_bin_finds_the_largest_spur():
    print("finding a 2nd harmonic at its alias")
    angle = 2 * np.pi * CYCLES * np.arange(64) / 64
    samples = np.sin(angle) + 1e-3 * np.cos(2 * angle) + 1e-4 * np.sin(3 * angle)
    assert spur_bin(samples, CYCLES) == 2
    with pytest.raises(MeasureError, match="signal bin"):
        spur_bin(np.full(64, 0.4), CYCLES)


@pytest.mark.parametrize("swap", [False, True])
def test_sfdr_cancels_the_even_spur(tmp_path, monkeypatch, capsys, swap):
    print(f"running the sfdr post with a common 2nd harmonic, outputs swapped: {swap}")
    write_sfdr(tmp_path, swap)
    found, text = post(tmp_path, "diff_sfdr", monkeypatch, capsys)
    assert found["sfdr_db"] == pytest.approx(20 * math.log10(1.0 / 80e-6), abs=0.01)
    assert found["sndr_db"] == pytest.approx(20 * math.log10(1.0 / 100e-6), abs=0.01)
    positive, negative = 20 * math.log10(0.6 / 2e-3), 20 * math.log10(0.4 / 2e-3)
    if swap:
        positive, negative = negative, positive
    assert found["sfdr_p_db"] == pytest.approx(positive, abs=0.01)
    assert found["sfdr_n_db"] == pytest.approx(negative, abs=0.01)
    assert found["hd3_dbc"] == pytest.approx(20 * math.log10(80e-6 / 1.0), abs=0.01)
    assert found["hd2_dbc"] < -150
    assert "differential: largest spur in bin 29" in text
    assert "voutp: largest spur in bin 2" in text


# Settling

def slewed(time, edge, before, after, rate, tau):
    """A step that slews at rate until rate * tau from its final value, then settles with tau."""
    size = abs(after - before)
    ramp = (size - rate * tau) / rate
    elapsed = time - edge
    remaining = np.where(elapsed < ramp, size - rate * elapsed, rate * tau * np.exp(-(elapsed - ramp) / tau))
    remaining = np.where(elapsed < 0, size, remaining)
    return after - np.sign(after - before) * remaining


RATE = 0.1 / NS
TAU = 3 * NS


def test_slew_time_of_a_ramp_and_tail():
    print("reading the end of a 7 ns ramp with a 3 ns tail")
    time = np.arange(0, 100 * NS, 0.05 * NS)
    for sign in (1, -1):
        value = sign * slewed(time, 10.02 * NS, 0.0, 1.0, RATE, TAU)
        assert slew_time(time, value, 10.02 * NS, 90 * NS) == pytest.approx(7 * NS + TAU * math.log(2), abs=0.02 * NS)


def test_slew_time_skips_the_edge_kick():
    print("reading a ramp behind a steeper kick at the edge")
    time = np.arange(0, 100 * NS, 0.05 * NS)
    kick = np.clip((time - 10.02 * NS) / (0.5 * NS), 0, 1) * 0.1
    value = slewed(time, 10.02 * NS, 0.0, 1.0, RATE, TAU) + kick
    assert slew_time(time, value, 10.02 * NS, 90 * NS) == pytest.approx(0.5 * NS, abs=0.1 * NS)
    assert slew_time(time, value, 10.02 * NS, 90 * NS, 1.5 * NS) == pytest.approx(7 * NS + TAU * math.log(2), abs=0.02 * NS)

    # Delay the kick and the ramp by 2 ns, as a late clock does
    late = np.interp(time - 2 * NS, time, value)
    assert slew_time(time, late, 10.02 * NS, 90 * NS, 1.5 * NS) == pytest.approx(9 * NS + TAU * math.log(2), abs=0.05 * NS)


def test_slew_time_refuses_a_flat_or_missing_record():
    print("refusing a flat record, one still slewing and a window outside the record")
    time = np.arange(0, 100 * NS, 0.05 * NS)
    with pytest.raises(MeasureError, match="flat"):
        slew_time(time, np.full_like(time, 0.3), 10 * NS, 90 * NS)
    with pytest.raises(MeasureError, match="still slews"):
        slew_time(time, slewed(time, 10 * NS, 0.0, 1.0, RATE, TAU), 10 * NS, 15 * NS)
    with pytest.raises(MeasureError, match="outside"):
        slew_time(time, time, 10 * NS, 120 * NS)
    with pytest.raises(MeasureError, match="equal"):
        slew_time(time, time[:-1], 10 * NS, 90 * NS)
    with pytest.raises(MeasureError, match="fewer than three"):
        slew_time(time, time, 10.01 * NS, 10.04 * NS)


@pytest.mark.parametrize("sizes", [(1.0, 1.6), (1.6, 1.0)])
def test_settling_reads_the_worst_step(tmp_path, monkeypatch, capsys, sizes):
    print(f"running the settling post on steps of {sizes[0]} and {sizes[1]} V")
    time = np.arange(0, 810 * NS, 0.05 * NS)
    (first, _), (second, _) = SETTLING_STEPS
    middle = -0.8 + sizes[0]
    vout = np.where(
        time < second,
        slewed(time, first, -0.8, middle, RATE, TAU),
        slewed(time, second, middle, middle - sizes[1], RATE, TAU),
    )
    save(tmp_path / "diff_settling.txt", time, VCM + vout / 2, VCM - vout / 2)
    found, _ = post(tmp_path, "diff_settling", monkeypatch, capsys)
    ramp = (1.6 - RATE * TAU) / RATE
    assert found["slew_ns"] == pytest.approx((ramp + TAU * math.log(2)) / NS, abs=0.02)
    assert found["settle_ns"] == pytest.approx((ramp + TAU * math.log(RATE * TAU / 0.4e-3)) / NS, abs=0.02)


# Common-mode step

def write_cm_step(folder, changes_mv, taus, shifts_mv):
    time = np.arange(0, 1200 * NS, 0.1 * NS)
    vcm = 1.6
    edges = [edge for edge, _ in CM_STEPS]
    vout = 0.4 + steps(time, edges, [0.0] + [change * 1e-3 for change in changes_mv])
    common = vcm + steps(time, edges, [shift * 1e-3 for shift in shifts_mv])
    for edge, end, tau in zip(edges, edges[1:] + [time[-1] + NS], taus):
        common += np.where((time >= edge) & (time < end), 50e-3 * np.exp(-(time - edge) / tau), 0.0)
    save(folder / "diff_cm_step.txt", time, common + vout / 2, common - vout / 2, np.full_like(time, vcm))


def cm_settling(tau):
    """Time until a 50 mV tail stays within 1 mV of its value at the hold's end."""
    remnant = 50e-3 * math.exp(-47.9 * NS / tau)
    return tau * math.log(50e-3 / (1e-3 + remnant))


@pytest.mark.parametrize(
    "changes_mv, taus, shifts_mv, shift",
    [
        ((0.3, -0.5, 0.1, 0.2), (4 * NS, 6 * NS, 3 * NS, 2 * NS), (2.0, 5.0, -3.0, 1.0, 0.5), 5.0),
        ((0.2, 0.3, -0.1, 0.5), (2 * NS, 3 * NS, 6 * NS, 4 * NS), (2.0, 1.0, 0.5, -6.0, 3.0), 6.0),
    ],
)
def test_cm_step_reads_settling_and_shifts(tmp_path, monkeypatch, capsys, changes_mv, taus, shifts_mv, shift):
    print(f"running the common-mode step post with tails of {', '.join(f'{tau / NS:g}' for tau in taus)} ns")
    write_cm_step(tmp_path, changes_mv, taus, shifts_mv)
    found, _ = post(tmp_path, "diff_cm_step", monkeypatch, capsys)
    assert found["cm_settle_ns"] == pytest.approx(cm_settling(6 * NS) / NS, abs=0.02)
    assert found["diff_change_mv"] == pytest.approx(0.5, abs=1e-4)
    assert found["cm_shift_mv"] == pytest.approx(shift, abs=0.02)


def test_cm_step_fails_without_vcm(tmp_path, monkeypatch):
    print("running the common-mode step post on a record without vcm")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = np.arange(0, 1200 * NS, 0.1 * NS)
    save(tmp_path / "diff_cm_step.txt", time, time, time)
    assert main(["post", "diff_cm_step"]) == 1


# Loops

HOLD_POLES = {"diff": (150e6, 40e6, 100e6), "cm": (60e6, 200e6, 300e6)}
STAGE1_POLES = {"stage1": (300e6, 250e6, 30e6)}
LEVEL_POINTS = ("vout -0.8 target -0.8002", "vout 0.0 target 0.0", "vout 0.8 target 0.7991")


def write_loops(folder, poles, levels, headrooms=None):
    """Injection files of each kind, with run.log holding the level and common-mode operating points.

    With headrooms, each common-mode point carries the tail's Vsd - Vdsat, and the last value
    goes to the point at the low end of the input common mode.
    """
    frequency = np.logspace(3, 10, 561)
    worst = {}
    for kind, kind_poles in poles.items():
        margins = []
        for pole in kind_poles[:levels]:
            loop = write_injections(folder, frequency, 1000.0, 1e5, pole, prefix=kind)
            index = np.argmin(np.abs(np.abs(loop) - 1))
            margins.append(180 + np.degrees(np.angle(loop[index])))
        worst[kind] = min(margins)
    lines = [f"operating point level{k}: {LEVEL_POINTS[k]}" for k in range(levels)]
    if headrooms is None:
        lines += [f"operating point cm{k}: vout 1.652 target 1.65" for k in range(levels)]
    else:
        lines += [f"operating point cm{k}: vout 1.652 target 1.65 tail_headroom {headrooms[k]}" for k in range(levels)]
        lines.append(f"operating point low_cm: vout 1.652 target 1.65 tail_headroom {headrooms[levels]}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return worst


@pytest.mark.parametrize(
    "headrooms, smallest",
    [((0.12, 0.08, 0.15, 0.05), 50.0), ((0.04, 0.09, 0.15, 0.11), 40.0), ((0.12, 0.08, 0.15, -0.03), -30.0)],
)
def test_hold_loops_take_the_worst_level_of_each_kind(tmp_path, monkeypatch, capsys, headrooms, smallest):
    print(f"running the hold loop post on three levels with tail headrooms {headrooms}")
    worst = write_loops(tmp_path, HOLD_POLES, 3, headrooms)
    found, text = post(tmp_path, "diff_pm_hold", monkeypatch, capsys)
    assert found["phase_margin_deg"] == pytest.approx(worst["diff"], abs=0.5)
    assert found["cm_margin_deg"] == pytest.approx(worst["cm"], abs=0.5)
    assert found["tail_headroom_mv"] == pytest.approx(smallest, abs=0.01)
    assert "stage1_margin_deg" not in found
    assert len({round(value) for value in worst.values()}) == 2
    assert "loop cm at level0" in text
    assert "operating point low_cm: tail Vsd - Vdsat" in text


def test_hold_loops_refuse_a_missing_or_garbled_headroom(tmp_path, monkeypatch):
    print("running the hold loop post without the tail headroom and with a garbled one")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_loops(tmp_path, HOLD_POLES, 3, (0.12, 0.08, 0.15, 0.05))
    log = tmp_path / "run.log"
    text = log.read_text()
    for edited in (
        text.replace("tail_headroom 0.08", ""),
        text.replace("tail_headroom 0.05", ""),
        text.replace("tail_headroom 0.05", "tail_headroom 0.0x5"),
        text.replace("tail_headroom 0.05", "tail_headroom"),
    ):
        log.write_text(edited)
        assert main(["post", "diff_pm_hold"]) == 1


def test_first_stage_loop_takes_the_worst_level(tmp_path, monkeypatch, capsys):
    print("running the first-stage loop post on three levels")
    worst = write_loops(tmp_path, STAGE1_POLES, 3)
    found, text = post(tmp_path, "diff_stage1", monkeypatch, capsys)
    assert found["stage1_margin_deg"] == pytest.approx(worst["stage1"], abs=0.5)
    assert "phase_margin_deg" not in found
    assert "loop stage1 at level2" in text
    (tmp_path / "stage1_current.txt").unlink()
    assert main(["post", "diff_stage1"]) == 1


def test_track_loops_read_one_level(tmp_path, monkeypatch, capsys):
    print("running the track loop post on one level")
    worst = write_loops(tmp_path, {"diff": (150e6,), "cm": (40e6,)}, 1)
    found, _ = post(tmp_path, "diff_pm_track", monkeypatch, capsys)
    assert found["phase_margin_deg"] == pytest.approx(worst["diff"], abs=0.5)
    assert found["cm_margin_deg"] == pytest.approx(worst["cm"], abs=0.5)
    assert "stage1_margin_deg" not in found


def test_loops_refuse_a_count_mismatch_or_a_missed_point(tmp_path, monkeypatch):
    print("running the hold loop post on broken runs")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_loops(tmp_path, {kind: poles[:2] for kind, poles in HOLD_POLES.items()}, 2, (0.1, 0.1, 0.1))
    assert main(["post", "diff_pm_hold"]) == 0
    log = tmp_path / "run.log"
    text = log.read_text()
    edits = [
        (text + "operating point level2: vout 0.8 target 0.8\n", 1),
        (text.replace("cm1: vout 1.652", "cm1: vout 1.662"), 1),
        (text.replace("level1: vout 0.0", "level1: vout 0.012"), 1),
        (text.replace("level1", "levelb"), 1),
        (text.replace("level", "point"), 1),
        (text.replace("target 1.65", ""), 1),
        (text.replace("target 1.65", "target 1.65 trim 0.012"), 0),
        (text.replace("target 1.65", "target 1.65 trim -0.025"), 1),
    ]
    for edited, code in edits:
        log.write_text(edited)
        assert main(["post", "diff_pm_hold"]) == code
    log.write_text(text)
    (tmp_path / "cm_current.txt").unlink()
    assert main(["post", "diff_pm_hold"]) == 1


# Noise

def write_noise(folder, track_uv, hold_uv, points=("hold", "track", "hold_cm", "track_cm")):
    frequency = np.logspace(5, 9, 81)
    for name, total in (("track", track_uv), ("hold", hold_uv)):
        density = np.full_like(frequency, total * 1e-6 / math.sqrt(1e9 - 1e6))
        vectors = {"frequency": frequency, "onoise_spectrum": density, "onoise_xm1": density}
        write_raw(folder / f"noise_{name}.raw", vectors)
    (folder / "run.log").write_text("".join(f"operating point {name}: vout 1.65 target 1.651\n" for name in points))


def test_noise_judges_track_against_both_capacitors_in_series(tmp_path, monkeypatch, capsys):
    print("running the noise posts between kT/Cs and kT/(Cs/2)")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert ktc_uv(27, SAMPLING_CAPACITANCE) < 50 < ktc_uv(27, SAMPLING_CAPACITANCE / 2)
    write_noise(tmp_path, 50.0, 30.0)
    found, _ = post(tmp_path, "noise", monkeypatch, capsys, single_ended.main)
    assert found["track_uv"] == pytest.approx(50.0, rel=1e-4)
    assert main(["post", "diff_noise"]) == 1

    write_noise(tmp_path, 70.0, 30.0)
    found, text = post(tmp_path, "diff_noise", monkeypatch, capsys)
    assert f"kT/(Cs/2) at 27 C: {ktc_uv(27, SAMPLING_CAPACITANCE / 2):.2f} uV" in text
    assert found["track_uv"] == pytest.approx(70.0, rel=1e-4)
    assert found["hold_uv"] == pytest.approx(30.0, rel=1e-4)
    assert found["noise_uv"] == pytest.approx(math.hypot(70.0, 30.0), rel=1e-4)


def test_noise_refuses_a_missing_point_or_temperature(tmp_path, monkeypatch):
    print("running the differential noise post without a common-mode point or a temperature")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_noise(tmp_path, 70.0, 30.0, points=("hold", "track", "hold_cm"))
    assert main(["post", "diff_noise"]) == 1
    write_noise(tmp_path, 70.0, 30.0)
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert main(["post", "diff_noise"]) == 1
    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    assert main(["post", "diff_noise"]) == 1
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_raw(tmp_path / "noise_hold.raw", {"frequency": np.logspace(5, 9, 81)})
    assert main(["post", "diff_noise"]) == 1


# Supply rejection

def ripple(bin, amplitude):
    return amplitude * np.sin(2 * np.pi * bin * np.arange(64) / 64 + 0.7)


def test_rejection_reads_the_held_ripple():
    print("reading 100 uV of held ripple under 20 mV on the supply")
    supply = 3.3 + ripple(7, 20e-3)
    held = 0.4 + ripple(7, 100e-6) + ripple(13, 300e-6)
    ripple_bin, on_supply, on_held, rejection = ripple_rejection(held, supply)
    assert ripple_bin == 7
    assert on_supply == pytest.approx(20e-3, rel=1e-9)
    assert on_held == pytest.approx(100e-6, rel=1e-6)
    assert rejection == pytest.approx(20 * math.log10(200), abs=1e-6)
    doubled = ripple_rejection(0.4 + ripple(7, 200e-6), supply)[3]
    assert rejection - doubled == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_rejection_refuses_a_clean_or_mismatched_record():
    print("refusing a held record without ripple and records of unequal length")
    supply = 3.3 + ripple(7, 20e-3)
    with pytest.raises(MeasureError, match="no power"):
        ripple_rejection(np.full(64, 0.4), supply)
    with pytest.raises(MeasureError, match="63 supply samples"):
        ripple_rejection(0.4 + ripple(7, 100e-6), supply[:-1])
    with pytest.raises(MeasureError, match="no ripple"):
        ripple_rejection(0.4 + ripple(7, 100e-6), np.full(64, 3.3))


def write_psrr(folder, held_amplitude):
    vout = 0.4 + ripple(7, held_amplitude)
    time, (voutp, voutn, supply) = held_at_reads(VCM + vout / 2, VCM - vout / 2, 3.3 + ripple(7, 20e-3))
    save(folder / "diff_psrr.txt", time, voutp, voutn)
    save(folder / "supply.txt", time, supply)


def test_psrr_post_prints_bin_and_rejection(tmp_path, monkeypatch, capsys):
    print("running the supply rejection post on 100 uV of held ripple")
    write_psrr(tmp_path, 100e-6)
    found, _ = post(tmp_path, "diff_psrr", monkeypatch, capsys)
    assert found["ripple_bin"] == 7
    assert found["held_uv"] == pytest.approx(100.0, abs=1e-3)
    assert found["rejection_db"] == pytest.approx(20 * math.log10(200), abs=1e-3)


def test_psrr_post_fails_without_ripple_or_supply(tmp_path, monkeypatch):
    print("running the supply rejection post on a clean output and without the supply")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_psrr(tmp_path, 0.0)
    assert main(["post", "diff_psrr"]) == 1
    write_psrr(tmp_path, 100e-6)
    (tmp_path / "supply.txt").unlink()
    assert main(["post", "diff_psrr"]) == 1


# Every bench

@pytest.mark.parametrize(
    "bench, record, columns",
    [
        ("diff_function", "diff_function.txt", 10),
        ("diff_sfdr", "diff_sfdr.txt", 8),
        ("diff_settling", "diff_settling.txt", 4),
        ("diff_cm_step", "diff_cm_step.txt", 6),
        ("diff_offset", "diff_offset.txt", 8),
        ("diff_psrr", "diff_psrr.txt", 4),
    ],
)
def test_every_bench_fails_on_a_missing_or_garbled_record(tmp_path, monkeypatch, capsys, bench, record, columns):
    print(f"running the {bench} post on an empty folder and on garbled records")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["post", bench]) == 1
    assert "no such data file" in capsys.readouterr().err
    time = np.arange(0, 7e-6, 1e-9)
    table = np.column_stack([time if column % 2 == 0 else np.full_like(time, 1.65) for column in range(columns)])
    np.savetxt(tmp_path / record, table[:, :-2])
    assert main(["post", bench]) == 1
    assert f"{columns - 2} fields, expected {columns}" in capsys.readouterr().err
    lines = [" ".join(f"{value:g}" for value in row) for row in table]
    lines[20] = lines[20].replace("1.65", "1.6x5", 1)
    (tmp_path / record).write_text("\n".join(lines) + "\n")
    assert main(["post", bench]) == 1
    assert "not a number" in capsys.readouterr().err


@pytest.mark.parametrize("bench", ["diff_pm_hold", "diff_pm_track", "diff_noise"])
def test_every_ac_bench_fails_on_an_empty_folder(tmp_path, monkeypatch, bench):
    print(f"running the {bench} post on an empty folder")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert main(["post", bench]) == 1


def test_each_product_runs_only_its_own_benches(tmp_path, monkeypatch, capsys):
    print("running each product's post command without a folder and on the other product's bench")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["post", "diff_sfdr"]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["post", "sfdr"]) == 2
    assert "usage: python3 -m measure.differential {diff_function|" in capsys.readouterr().err
    assert single_ended.main(["post", "diff_sfdr"]) == 2
    assert "usage: python3 -m measure.single_ended {function|" in capsys.readouterr().err
    assert main(["post", "startup"]) == 1
    assert "startup.txt: no such data file" in capsys.readouterr().err


# Device stress

@pytest.mark.parametrize("spike, device", [("topn", "xsamplen"), ("topp", "xsamplep")])
def test_stress_reads_the_worst_device(tmp_path, monkeypatch, capsys, spike, device):
    print(f"running the stress post with a spike on {spike}")
    write_function(tmp_path, spike)
    (tmp_path / "diff_function.raw").rename(tmp_path / "diff_stress.raw")
    found, text = post(tmp_path, "diff_stress", monkeypatch, capsys)
    assert found["stress_v"] == pytest.approx(3.8)
    assert f"above rating: xdut.xcore.{device}.xmf vgd 3.800 V" in text


def test_stress_fails_without_its_record(tmp_path, monkeypatch):
    print("running the stress post with no raw file")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_function(tmp_path)
    assert main(["post", "diff_stress"]) == 1


# Recovery from the state with the pair cut off

def write_recovery(folder, final_error_mv, final_shift_mv):
    """Outputs that start at vdd and settle onto 0.8 V plus an error, around vcm plus a shift."""
    time = np.arange(0, 1060 * NS, 0.5 * NS)
    decay = np.exp(-time / (50 * NS))
    vout = 0.8 + final_error_mv * 1e-3 - 0.8 * decay
    common = VCM + final_shift_mv * 1e-3 + (3.3 - VCM) * decay
    ones = np.ones_like(time)
    save(folder / "diff_recovery.txt", time, common + vout / 2, common - vout / 2,
         (VCM + 0.4) * ones, (VCM - 0.4) * ones, VCM * ones)


@pytest.mark.parametrize("error_mv, shift_mv", [(1.5, -6.0), (-6.0, 1.5)])
def test_recovery_reads_the_last_hold(tmp_path, monkeypatch, capsys, error_mv, shift_mv):
    print(f"running the recovery post with a final error of {error_mv} mV and a shift of {shift_mv} mV")
    write_recovery(tmp_path, error_mv, shift_mv)
    found, text = post(tmp_path, "diff_recovery", monkeypatch, capsys)
    assert found["recovery_error_mv"] == pytest.approx(abs(error_mv), abs=0.01)
    assert found["recovery_cm_mv"] == pytest.approx(abs(shift_mv), abs=0.01)
    assert "held at 148 ns: differential error -" in text


def test_recovery_fails_on_a_missing_or_short_record(tmp_path, monkeypatch):
    print("running the recovery post on a missing and a short record")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["post", "diff_recovery"]) == 1
    time = np.arange(0, 500 * NS, 0.5 * NS)
    save(tmp_path / "diff_recovery.txt", time, time, time, time, time, time)
    assert main(["post", "diff_recovery"]) == 1


def test_powerup_reads_the_holds_after_the_ramp(tmp_path, monkeypatch, capsys):
    print("running the power-up post on a record that is wrong until the 10 us ramp ends")
    time = np.arange(0, 11060 * NS, 1 * NS)
    ramped = time >= 10000 * NS
    vout = np.where(ramped, 0.8 + 0.7e-3, 0.0)
    common = np.where(ramped, VCM - 3e-3, 3.3)
    ones = np.ones_like(time)
    save(tmp_path / "diff_powerup.txt", time, common + vout / 2, common - vout / 2,
         (VCM + 0.4) * ones, (VCM - 0.4) * ones, VCM * ones)
    found, text = post(tmp_path, "diff_powerup", monkeypatch, capsys)
    assert found["recovery_error_mv"] == pytest.approx(0.7, abs=0.01)
    assert found["recovery_cm_mv"] == pytest.approx(3.0, abs=0.01)
    assert "held at 10148 ns" in text
