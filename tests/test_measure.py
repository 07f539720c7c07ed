"""Tests of the measurement package."""

import math

import numpy as np
import pytest

from measure import (
    MeasureError,
    coherent_spectrum,
    harmonic_db,
    integrate_density,
    ktc_uv,
    read_figures,
    read_table,
    rss,
    settle_time,
    sfdr_db,
    sndr_db,
    worst,
)


def tone(count, cycles, harmonics=()):
    n = np.arange(count)
    record = 0.8 * np.sin(2 * np.pi * cycles * n / count + 0.3)
    for order, amplitude in harmonics:
        record += amplitude * np.sin(2 * np.pi * order * cycles * n / count)
    return record + 1.65


# Spectrum

def test_spectrum_puts_tone_power_in_its_bin():
    power = coherent_spectrum(tone(64, 31), 31)
    assert power[31] == pytest.approx(0.8**2 / 2, rel=1e-9)
    assert power[:31].max() < 1e-20


def test_sfdr_of_known_second_harmonic():
    # 31 cycles in 64 samples: the second harmonic folds to bin 2
    record = tone(64, 31, [(2, 0.8e-3)])
    assert sfdr_db(record, 31) == pytest.approx(60.0, abs=0.01)


def test_sfdr_catches_a_doubled_spur():
    record = tone(64, 31, [(2, 1.6e-3)])
    assert sfdr_db(record, 31) == pytest.approx(60.0 - 20 * math.log10(2), abs=0.01)


def test_sfdr_takes_the_largest_spur_in_either_order():
    low_third = tone(64, 31, [(2, 0.8e-3), (3, 0.08e-3)])
    low_second = tone(64, 31, [(2, 0.08e-3), (3, 0.8e-3)])
    assert sfdr_db(low_third, 31) == pytest.approx(60.0, abs=0.01)
    assert sfdr_db(low_second, 31) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("second, third", [(0.8e-3, 0.08e-3), (0.08e-3, 0.8e-3)])
def test_harmonics_read_at_their_aliases(second, third):
    print(f"reading a 2nd harmonic of {second * 1e3:g} mV and a 3rd of {third * 1e3:g} mV")
    record = tone(64, 31, [(2, second), (3, third)])
    assert harmonic_db(record, 31, 2) == pytest.approx(20 * math.log10(second / 0.8), abs=0.01)
    assert harmonic_db(record, 31, 3) == pytest.approx(20 * math.log10(third / 0.8), abs=0.01)


def test_harmonics_refuse_a_missing_tone_or_order():
    print("refusing a record with no tone, a garbled sample or a harmonic below 2")
    with pytest.raises(MeasureError, match="signal bin"):
        harmonic_db(np.full(64, 0.4), 31, 2)
    garbled = tone(64, 31, [(2, 0.8e-3)])
    garbled[5] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        harmonic_db(garbled, 31, 3)
    with pytest.raises(MeasureError, match="below 2"):
        harmonic_db(tone(64, 31), 31, 1)


def test_sndr_sums_every_spur():
    record = tone(64, 31, [(2, 0.8e-3), (3, 0.8e-3)])
    assert sndr_db(record, 31) == pytest.approx(60.0 - 10 * math.log10(2), abs=0.01)
    assert sndr_db(record, 31) < sfdr_db(record, 31)


def test_spectrum_refuses_incoherent_or_bad_records():
    with pytest.raises(MeasureError, match="coprime"):
        coherent_spectrum(tone(64, 16), 16)
    with pytest.raises(MeasureError, match="Nyquist"):
        coherent_spectrum(tone(64, 31), 33)
    with pytest.raises(MeasureError, match="too short"):
        coherent_spectrum([], 1)
    garbled = tone(64, 31)
    garbled[5] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        sfdr_db(garbled, 31)


def test_sfdr_refuses_a_record_with_no_spur():
    with pytest.raises(MeasureError):
        sfdr_db(np.zeros(64), 31)


# Settling

def exponential(rising, tau=2e-9, start=10e-9, step=0.8):
    time = np.linspace(0, 200e-9, 20001)
    sign = 1 if rising else -1
    value = 1.65 + sign * step * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    return time, value, 1.65 + sign * step


@pytest.mark.parametrize("rising", [True, False])
def test_settle_time_of_exponential_step(rising):
    time, value, final = exponential(rising)
    expected = 2e-9 * math.log(0.8 / 0.4e-3)
    assert settle_time(time, value, 10e-9, final, 0.4e-3) == pytest.approx(expected, rel=2e-3)


def test_settle_time_counts_from_the_given_edge():
    time, value, final = exponential(True)
    early = settle_time(time, value, 5e-9, final, 0.4e-3)
    late = settle_time(time, value, 10e-9, final, 0.4e-3)
    assert early - late == pytest.approx(5e-9, rel=1e-6)


def test_settle_time_sees_ringing_after_first_entry():
    time = np.linspace(0, 100e-9, 10001)
    value = 1.0 + 0.01 * np.exp(-time / 10e-9) * np.cos(2 * np.pi * time / 5e-9)
    settled = settle_time(time, value, 0.0, 1.0, 1e-3)
    assert settled > 20e-9
    assert np.all(np.abs(value[time > settled + 1e-10] - 1.0) <= 1e-3)


def test_settle_time_refuses_an_unsettled_or_bad_record():
    time, value, final = exponential(True, tau=50e-9)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(time, value, 10e-9, final, 0.4e-3)
    with pytest.raises(MeasureError, match="outside"):
        settle_time(time, value, 1e-6, final, 0.4e-3)
    with pytest.raises(MeasureError, match="equal"):
        settle_time(time[:-1], value, 10e-9, final, 0.4e-3)


def test_worst_in_both_orders():
    assert worst([12e-9, 30e-9]) == 30e-9
    assert worst([30e-9, 12e-9]) == 30e-9
    assert worst([61.0, 58.5], larger_is_worse=False) == 58.5
    assert worst([58.5, 61.0], larger_is_worse=False) == 58.5
    with pytest.raises(MeasureError):
        worst([])


# Noise

def test_white_noise_integrates_to_density_times_root_bandwidth():
    frequency = np.logspace(0, 6, 601)
    density = np.full_like(frequency, 10e-9)
    assert integrate_density(frequency, density) == pytest.approx(10e-6, rel=1e-3)


def test_single_pole_noise_matches_equivalent_bandwidth():
    corner = 1e6
    frequency = np.logspace(0, 11, 5001)
    density = 20e-9 / np.sqrt(1 + (frequency / corner) ** 2)
    expected = 20e-9 * math.sqrt(math.pi / 2 * corner)
    assert integrate_density(frequency, density) == pytest.approx(expected, rel=1e-2)


def test_lower_limit_cuts_the_band():
    frequency = np.logspace(0, 8, 801)
    density = np.full_like(frequency, 10e-9)
    full = integrate_density(frequency, density)
    upper = integrate_density(frequency, density, low=1e6)
    assert upper == pytest.approx(10e-9 * math.sqrt(99e6), rel=1e-3)
    assert upper < full
    with pytest.raises(MeasureError, match="outside"):
        integrate_density(frequency, density, low=1e9)


def test_noise_refuses_bad_records():
    with pytest.raises(MeasureError, match="increase"):
        integrate_density([1, 3, 2], [1e-9, 1e-9, 1e-9])
    with pytest.raises(MeasureError, match="negative"):
        integrate_density([1, 2, 3], [1e-9, -1e-9, 1e-9])
    with pytest.raises(MeasureError, match="equal"):
        integrate_density([1, 2], [1e-9])


def test_ktc_of_sampling_capacitor_when_hot():
    assert ktc_uv(110, 2.5e-12) == pytest.approx(45.99, abs=0.05)
    assert ktc_uv(110, 1.25e-12) == pytest.approx(45.99 * math.sqrt(2), abs=0.05)
    with pytest.raises(MeasureError):
        ktc_uv(27, 0)


def test_rss_adds_powers():
    assert rss(30.0, 40.0) == pytest.approx(50.0)
    with pytest.raises(MeasureError):
        rss()
    with pytest.raises(MeasureError):
        rss(1.0, float("nan"))


# Readers

def test_read_table_reads_wrdata_columns(tmp_path):
    data = tmp_path / "out.txt"
    data.write_text(" 0.0 1.5 0.0 2.5\n 1e-9 1.6 1e-9 2.4\n")
    table = read_table(data, 4)
    assert table.shape == (2, 4)
    assert table[1, 3] == pytest.approx(2.4)


def test_read_table_refuses_missing_or_garbled_files(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_table(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1 nan?\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_table(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text("0 1\n1\n")
    with pytest.raises(MeasureError, match="fields"):
        read_table(short, 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(MeasureError, match="no data"):
        read_table(empty, 2)


def test_read_figures_takes_the_last_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("tstep = 1e-10\nvout_op = 1.6\nvout_op = 1.65\nnoise text\n")
    assert read_figures(log, ["vout_op"]) == {"vout_op": 1.65}


def test_read_figures_refuses_missing_or_garbled_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vout_op = failed\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_figures(log, ["vout_op"])
    log.write_text("other = 1\n")
    with pytest.raises(MeasureError, match="missing"):
        read_figures(log, ["vout_op"])
    with pytest.raises(MeasureError, match="no such"):
        read_figures(tmp_path / "absent.log", ["vout_op"])


# Held values

def test_sample_at_interpolates_between_points():
    from measure import sample_at

    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 1.0, 3.0])
    assert sample_at(time, value, [0.5e-9, 1.5e-9]) == pytest.approx([0.5, 2.0])


def test_sample_at_refuses_instants_outside_the_record():
    from measure import sample_at

    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasureError, match="outside"):
        sample_at(time, time, [3e-9])
    with pytest.raises(MeasureError, match="no instants"):
        sample_at(time, time, [])


def test_largest_change_finds_the_step_in_either_window_order():
    from measure.sampling import largest_change

    time = np.linspace(0, 100e-9, 1001)
    value = np.where(time > 80e-9, 1.0015, 1.0)
    windows = [(10e-9, 30e-9), (70e-9, 90e-9)]
    assert largest_change(time, value, windows) == pytest.approx(1.5e-3)
    assert largest_change(time, value, windows[::-1]) == pytest.approx(1.5e-3)
    assert largest_change(time, value, windows[:1]) == 0.0


def test_largest_change_refuses_windows_outside_or_empty():
    from measure.sampling import largest_change

    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasureError, match="outside"):
        largest_change(time, time, [(90e-9, 120e-9)])
    with pytest.raises(MeasureError, match="fewer than two"):
        largest_change(time, time, [(11e-9, 12e-9)])
    with pytest.raises(MeasureError, match="no windows"):
        largest_change(time, time, [])
