"""Tests of the supply ripple spur."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.single_ended import main
from measure.psrr import ripple_spurs, supply_ripple
from measure.spectrum import alias_bin

CASES = Path(__file__).parent / "cases" / "psrr"
COUNT = 64
CYCLES = 31
AMPLITUDE = 0.8


def record(spurs=()):
    n = np.arange(COUNT)
    held = 1.65 + AMPLITUDE * np.sin(2 * np.pi * CYCLES * n / COUNT + 0.3)
    for cycles, amplitude, phase in spurs:
        held += amplitude * np.sin(2 * np.pi * cycles * n / COUNT + phase)
    return held


def dbc(amplitude):
    return 20 * math.log10(amplitude / AMPLITUDE)


# Known spurs

def test_known_spur_reads_its_level():
    print("reading a 100 uV spur in bin 7 under 20 mV of ripple")
    (found,) = ripple_spurs(record([(7, 100e-6, 1.1)]), CYCLES, [(7, 20e-3)])
    ripple_bin, held, spur, rejection = found
    assert ripple_bin == 7
    assert held == pytest.approx(100e-6, rel=1e-6)
    assert spur == pytest.approx(dbc(100e-6), abs=0.1)
    assert rejection == pytest.approx(20 * math.log10(20e-3 / 100e-6), abs=0.1)


def test_doubled_spur_reads_6_db_worse():
    print("reading a spur and one twice as large")
    (_, _, spur, rejection), = ripple_spurs(record([(26, 50e-6, 0.4)]), CYCLES, [(26, 20e-3)])
    (_, _, doubled, lower), = ripple_spurs(record([(26, 100e-6, 0.4)]), CYCLES, [(26, 20e-3)])
    assert doubled - spur == pytest.approx(20 * math.log10(2), abs=0.01)
    assert rejection - lower == pytest.approx(20 * math.log10(2), abs=0.01)


def test_ripple_above_nyquist_reads_at_its_alias():
    print("reading a ripple of 57 cycles at its alias, bin 7")
    assert alias_bin(57, COUNT) == 7
    assert alias_bin(71, COUNT) == 7
    (found,) = ripple_spurs(record([(7, 100e-6, 0.0)]), CYCLES, [(57, 20e-3)])
    assert found[0] == 7
    assert found[2] == pytest.approx(dbc(100e-6), abs=0.1)


def test_two_ripples_in_either_order():
    print("reading two unequal spurs with the ripples given in both orders")
    held = record([(7, 200e-6, 0.2), (26, 40e-6, 2.0)])
    forward = ripple_spurs(held, CYCLES, [(7, 20e-3), (26, 10e-3)])
    backward = ripple_spurs(held, CYCLES, [(26, 10e-3), (7, 20e-3)])
    assert [found[0] for found in forward] == [7, 26]
    assert [found[0] for found in backward] == [26, 7]
    assert forward[0][2] == pytest.approx(dbc(200e-6), abs=0.1)
    assert forward[1][2] == pytest.approx(dbc(40e-6), abs=0.1)
    assert forward[0][3] == pytest.approx(20 * math.log10(20e-3 / 200e-6), abs=0.1)
    assert forward[1][3] == pytest.approx(20 * math.log10(10e-3 / 40e-6), abs=0.1)
    assert backward[0] == pytest.approx(forward[1])
    assert backward[1] == pytest.approx(forward[0])


def test_supply_ripple_is_found_with_its_amplitude():
    print("finding a 20 mV ripple in bin 26 of the supply")
    n = np.arange(COUNT)
    supply = 3.3 + 20e-3 * np.sin(2 * np.pi * 26 * n / COUNT + 0.7)
    ripple_bin, amplitude = supply_ripple(supply)
    assert ripple_bin == 26
    assert amplitude == pytest.approx(20e-3, rel=1e-9)


# Refused inputs

def test_bad_ripples_are_refused():
    print("refusing ripples that share a bin or land on DC, Nyquist or the tone")
    held = record([(7, 100e-6, 0.0)])
    with pytest.raises(MeasureError, match="input tone"):
        ripple_spurs(held, CYCLES, [(33, 20e-3)])
    with pytest.raises(MeasureError, match="DC"):
        ripple_spurs(held, CYCLES, [(64, 20e-3)])
    with pytest.raises(MeasureError, match="Nyquist"):
        ripple_spurs(held, CYCLES, [(32, 20e-3)])
    with pytest.raises(MeasureError, match="share a bin"):
        ripple_spurs(held, CYCLES, [(7, 20e-3), (57, 20e-3)])
    with pytest.raises(MeasureError, match="whole number"):
        ripple_spurs(held, CYCLES, [(6.5, 20e-3)])
    with pytest.raises(MeasureError, match="positive"):
        ripple_spurs(held, CYCLES, [(7, 0.0)])
    with pytest.raises(MeasureError, match="no ripple"):
        ripple_spurs(held, CYCLES, [])


def test_garbled_records_are_refused():
    print("refusing short, unfinished and incoherent records")
    with pytest.raises(MeasureError, match="too short"):
        ripple_spurs(record()[:4], CYCLES, [(7, 20e-3)])
    broken = record([(7, 100e-6, 0.0)])
    broken[10] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        ripple_spurs(broken, CYCLES, [(7, 20e-3)])
    with pytest.raises(MeasureError, match="no ripple"):
        supply_ripple(np.full(COUNT, 3.3))
    n = np.arange(COUNT)
    with pytest.raises(MeasureError, match="not coherent"):
        supply_ripple(3.3 + 20e-3 * np.sin(2 * np.pi * 6.5 * n / COUNT))


# Post of the bench

def write_run(folder, held_spur):
    time = np.arange(0, 6.6e-6, 0.5e-9)
    held = 1.65 + AMPLITUDE * np.sin(2 * np.pi * CYCLES / 6.4e-6 * time + 0.3)
    held += held_spur * np.sin(2 * np.pi * 7 / 6.4e-6 * time)
    supply = 3.3 + 20e-3 * np.sin(2 * np.pi * 7 / 6.4e-6 * time)
    np.savetxt(folder / "psrr.txt", np.column_stack([time, held, time, held]))
    np.savetxt(folder / "supply.txt", np.column_stack([time, supply]))


def test_post_prints_spur_and_rejection(tmp_path, monkeypatch, capsys):
    print("running the post on a synthetic run with a 200 uV spur")
    write_run(tmp_path, 200e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["post", "psrr"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["spur_dbc"]) == pytest.approx(dbc(200e-6), abs=0.1)
    assert float(printed["rejection_db"]) == pytest.approx(40.0, abs=0.1)


def test_post_fails_on_a_missing_or_garbled_run(tmp_path, monkeypatch):
    print("running the post on an empty folder and on a garbled record")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["post", "psrr"]) == 1
    write_run(tmp_path, 200e-6)
    (tmp_path / "supply.txt").unlink()
    assert main(["post", "psrr"]) == 1
    write_run(tmp_path, 200e-6)
    shutil.copy(CASES / "garbled.txt", tmp_path / "psrr.txt")
    assert main(["post", "psrr"]) == 1


def test_ac_post_checks_both_operating_points(tmp_path, monkeypatch):
    print("checking the clock-held operating points of the supply gain run")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    log = tmp_path / "run.log"
    hold = "operating point hold: vout 1.64984 target 1.65\n"
    track = "operating point track: vout 1.64984 target 1.65 ms_vgs 2.96443\n"
    log.write_text(hold + track)
    assert main(["post", "psrr_ac"]) == 0
    log.write_text(hold)
    assert main(["post", "psrr_ac"]) == 1
    log.write_text(hold + track.replace("1.64984", "1.6712"))
    assert main(["post", "psrr_ac"]) == 1
    log.write_text(hold + track.replace("2.96443", "1.5"))
    assert main(["post", "psrr_ac"]) == 1
