"""Tests of the real-number model on known records."""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.spectrum import coherent_spectrum, sndr_db

MODEL = Path(__file__).resolve().parent.parent / "build/model/daetrackhold_model"
AMPLITUDE = 0.8
OMEGA = 2 * math.pi * 31 / 64 / 100.0


def run(folder, **settings):
    """Samples of one model record; settings become plusargs."""
    print(f"model record: {settings}")
    arguments = [f"+{name}={value}" for name, value in settings.items()]
    result = subprocess.run([str(MODEL), "+record=record.txt", *arguments], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return np.loadtxt(Path(folder) / "record.txt")


def bin_ratio_db(record, harmonic_bin, cycles=31):
    power = coherent_spectrum(record, cycles)
    return 10 * math.log10(power[harmonic_bin] / power[cycles])


def bin_phase(record, index):
    return np.angle(np.fft.rfft(record - record.mean())[index])


# Hold terms

def test_cubic_term_gives_its_third_harmonic(tmp_path):
    cube = 0.02
    record = run(tmp_path, cube=cube)
    fundamental = AMPLITUDE + 0.75 * cube * AMPLITUDE**3
    expected = 20 * math.log10(cube * AMPLITUDE**3 / 4 / fundamental)
    # 93 cycles fold to bin 29
    assert bin_ratio_db(record, 29) == pytest.approx(expected, abs=0.1)


def test_square_term_gives_its_second_harmonic(tmp_path):
    square = 0.01
    record = run(tmp_path, square=square)
    expected = 20 * math.log10(square * AMPLITUDE**2 / 2 / AMPLITUDE)
    # 62 cycles fold to bin 2
    assert bin_ratio_db(record, 2) == pytest.approx(expected, abs=0.1)


def test_gain_error_and_pedestal(tmp_path):
    record = run(tmp_path, gain_error=-0.01, pedestal=0.005)
    power = coherent_spectrum(record, 31)
    assert math.sqrt(2 * power[31]) == pytest.approx(AMPLITUDE * 0.99, rel=1e-4)
    assert record.mean() == pytest.approx(1.655, abs=1e-5)


# Tracking terms

def test_slope_square_term_gives_its_second_harmonic(tmp_path):
    slope_square = 0.002
    record = run(tmp_path, slope_square=slope_square)
    expected = 20 * math.log10(slope_square * AMPLITUDE**2 * OMEGA / 2 / AMPLITUDE)
    assert bin_ratio_db(record, 2) == pytest.approx(expected, abs=0.1)


def test_slope_and_square_terms_are_in_quadrature(tmp_path):
    square, slope_square = 0.01, 0.01 / OMEGA
    both = run(tmp_path, square=square, slope_square=slope_square)
    expected = 20 * math.log10(math.sqrt(2) * square * AMPLITUDE / 2)
    assert bin_ratio_db(both, 2) == pytest.approx(expected, abs=0.1)


def test_slope_delay_advances_the_sample(tmp_path):
    delay = 1.0
    early = run(tmp_path, slope_delay=delay)
    late = run(tmp_path, slope_delay=-delay)
    shift = np.angle(np.exp(1j * (bin_phase(early, 31) - bin_phase(late, 31))))
    # Sampling at n*100 ns, bin 31 carries the tone's phase directly
    assert shift == pytest.approx(2 * math.atan(OMEGA * delay), abs=1e-3)


# Settling

@pytest.mark.parametrize("rise, fall", [(0.1, 0.05), (0.05, 0.1)])
def test_each_direction_slews_at_its_own_rate(tmp_path, rise, fall):
    settings = dict(slew_rise=rise, slew_fall=fall, time_constant=2.0, latency=1.0, amplitude=0, samples=8, cycles=1)
    # The output is drawn every 0.1 ns, half a step before the read
    elapsed = 5.0 - 1.0 - 0.05
    up = run(tmp_path, level=2.45, read=5, **settings)
    down = run(tmp_path, level=0.85, read=5, **settings)
    assert up == pytest.approx(1.65 + rise * elapsed, abs=1e-9)
    assert down == pytest.approx(1.65 - fall * elapsed, abs=1e-9)


def test_tail_follows_the_time_constant(tmp_path):
    settings = dict(slew_rise=0.1, time_constant=2.0, latency=1.0, amplitude=0, samples=8, cycles=1, level=2.45)
    # Slewing ends when 0.2 V is left, 6 ns into the step
    elapsed = 10.0 - 1.0 - 0.05
    record = run(tmp_path, read=10, **settings)
    assert record == pytest.approx(2.45 - 0.2 * math.exp(-(elapsed - 6.0) / 2.0), abs=1e-9)
    assert run(tmp_path, read=48, **settings) == pytest.approx(2.45, abs=1e-6)


# Noise

def test_noise_sets_the_sndr(tmp_path):
    rms = 200e-6
    record = run(tmp_path, noise_rms=rms, samples=4096, cycles=1985)
    expected = 10 * math.log10(AMPLITUDE**2 / 2 / rms**2)
    assert sndr_db(record, 1985) == pytest.approx(expected, abs=0.3)


def test_noise_repeats_with_its_seed(tmp_path):
    first = run(tmp_path, noise_rms=1e-3, seed=7)
    again = run(tmp_path, noise_rms=1e-3, seed=7)
    other = run(tmp_path, noise_rms=1e-3, seed=8)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# Refused settings

@pytest.mark.parametrize("argument", ["+time_constant=0", "+slew_fall=-1", "+seed=0", "+samples=4", "+cycles=40",
                                      "+read=60", "+record=missing/record.txt"])
def test_bad_settings_stop_the_model(tmp_path, argument):
    arguments = [argument, "+record=record.txt"]
    result = subprocess.run([str(MODEL), *arguments], cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode != 0
