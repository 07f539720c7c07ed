"""Tests of the double-injection loop gain and the phase margin."""

import math

import numpy as np
import pytest

from measure import MeasureError, phase_margin, tian_loop_gain

FREQUENCY = np.logspace(3, 10, 1401)
S = 2j * np.pi * FREQUENCY


def injections(y11, y12, y21, y22):
    """Node voltages and source current of both runs on a two-port."""
    driver = np.empty_like(S)
    load = np.empty_like(S)
    current = np.empty_like(S)
    for k in range(S.size):
        # Solve the voltage run: load = driver + 1, equal and opposite port currents
        matrix = np.array([[y11[k] + y12[k], 1], [y21[k] + y22[k], -1]])
        driver[k], _ = np.linalg.solve(matrix, [-y12[k], -y22[k]])
        load[k] = driver[k] + 1

        # Solve the current run: 1 A into the joined nodes
        node = 1 / (y11[k] + y12[k] + y21[k] + y22[k])
        current[k] = (y11[k] + y12[k]) * node
    return driver, load, current


def two_stage(gm=2e-3):
    y11 = 1 / 50e3 + S * 0.2e-12
    y12 = gm / (1 + S / (2 * np.pi * 1e9))
    y21 = np.zeros_like(S)
    y22 = S * 1e-12 + 1e-7
    return y11, y12, y21, y22


def test_unilateral_loop_gain_is_recovered_exactly():
    y11, y12, y21, y22 = two_stage()
    loop = tian_loop_gain(*injections(y11, y12, y21, y22))
    assert np.allclose(loop, y12 / (y11 + y22), rtol=1e-9)


def test_doubled_transconductance_doubles_the_loop_gain():
    single = tian_loop_gain(*injections(*two_stage(2e-3)))
    double = tian_loop_gain(*injections(*two_stage(4e-3)))
    assert np.allclose(double / single, 2.0, rtol=1e-9)


def test_swapped_nodes_do_not_pass_as_a_loop():
    driver, load, current = injections(*two_stage())
    swapped = tian_loop_gain(load, driver, current)
    assert not np.allclose(swapped, tian_loop_gain(driver, load, current), rtol=0.1)


def test_phase_margin_of_two_pole_loop():
    gain, pole1, pole2 = 1000.0, 2 * np.pi * 1e5, 2 * np.pi * 100e6
    loop = gain / ((1 + S / pole1) * (1 + S / pole2))
    margin, crossover = phase_margin(FREQUENCY, loop)

    # Solve |T| = 1 for the exact crossover
    w = 2 * np.pi * np.logspace(6, 9, 200001)
    exact_w = w[np.argmin(np.abs(np.abs(gain / ((1 + 1j * w / pole1) * (1 + 1j * w / pole2))) - 1))]
    exact = 180 - math.degrees(math.atan(exact_w / pole1) + math.atan(exact_w / pole2))
    assert margin == pytest.approx(exact, abs=0.1)
    assert crossover == pytest.approx(exact_w / (2 * np.pi), rel=2e-3)


def test_phase_margin_falls_with_a_lower_second_pole():
    high = 1000 / ((1 + S / (2 * np.pi * 1e5)) * (1 + S / (2 * np.pi * 200e6)))
    low = 1000 / ((1 + S / (2 * np.pi * 1e5)) * (1 + S / (2 * np.pi * 50e6)))
    assert phase_margin(FREQUENCY, high)[0] > phase_margin(FREQUENCY, low)[0] + 15


def test_phase_margin_refuses_loops_it_cannot_judge():
    loop = 1000 / ((1 + S / (2 * np.pi * 1e5)) * (1 + S / (2 * np.pi * 100e6)))
    with pytest.raises(MeasureError, match="not positive"):
        phase_margin(FREQUENCY, -loop)
    with pytest.raises(MeasureError, match="not above 1"):
        phase_margin(FREQUENCY, loop / 1e4)
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(FREQUENCY[:100], loop[:100])
    with pytest.raises(MeasureError, match="equal"):
        phase_margin(FREQUENCY[:-1], loop)


def test_injection_refuses_garbled_records():
    driver, load, current = injections(*two_stage())
    driver[3] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        tian_loop_gain(driver, load, current)
    with pytest.raises(MeasureError, match="equal"):
        tian_loop_gain(driver[:-1], load, current)
