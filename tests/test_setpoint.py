import numpy as np
import pytest

from posxtal.benches import setpoint


def test_budget_control_of_an_exponential_sweep():
    controls = np.arange(0.0, 0.6, 0.005)
    currents = 1e-6 * np.exp(controls / 0.05)
    assert setpoint.budget_control(controls, currents, budget=8e-6) == pytest.approx(0.05 * np.log(8), abs=1e-6)


def test_budget_control_needs_a_rising_current_through_the_budget():
    controls = np.arange(0.0, 0.6, 0.005)
    with pytest.raises(ValueError):
        setpoint.budget_control(controls, np.full(len(controls), 20e-6))
    with pytest.raises(ValueError):
        setpoint.budget_control(controls, 50e-6 * np.exp(-controls / 0.05))


def test_zero_crossing_of_a_falling_line():
    levels = [0.16, 0.17, 0.18, 0.19]
    held = [3e-9 * (0.174 - level) / 0.01 for level in levels]
    assert setpoint.zero_crossing(levels, held) == pytest.approx(0.174, abs=1e-9)


def test_zero_crossing_refuses_a_rising_current_or_no_zero():
    with pytest.raises(ValueError):
        setpoint.zero_crossing([0.16, 0.17, 0.18], [-1e-9, 0.0, 1e-9])
    with pytest.raises(ValueError):
        setpoint.zero_crossing([0.16, 0.17, 0.18], [3e-9, 2e-9, 1e-9])


def test_free_control_of_a_current_source_with_a_conductance():
    # held current i = 5 nA - (V - 0.1) / 7 Mohm is zero at 0.135 V
    step, base = 0.04, 0.1
    first, second = 5e-9, 5e-9 - step / 7e6
    assert setpoint.free_controls([first], [second], step, base)[0] == pytest.approx(0.135, abs=1e-9)


def test_free_control_refuses_a_current_that_rises_with_vctl():
    with pytest.raises(ValueError):
        setpoint.free_controls([1e-9], [2e-9])


def test_next_estimate_follows_the_line_and_stays_near_the_levels():
    levels = [0.16, 0.17, 0.18]
    held = [6e-9, 4e-9, 2e-9]
    assert setpoint.next_estimate(levels, held) == pytest.approx(0.19, abs=1e-9)
    assert setpoint.next_estimate(levels, [6e-9, 5.9e-9, 5.8e-9]) == pytest.approx(0.19, abs=1e-9)


def test_gain_of_a_known_regulator():
    # core current 8 uA exp((V - 0.2) / 0.04), free VCTL 0.2 - 20 (A - 0.175): G = 20 * 0.175 / 0.04
    controls = np.arange(0.0, 0.6, 0.001)
    sweep = (controls, 8e-6 * np.exp((controls - 0.2) / 0.04))
    levels = np.array([0.168, 0.175, 0.182])
    free = 0.2 - 20 * (levels - 0.175)
    assert setpoint.gain(levels, free, sweep) == pytest.approx(20 * 0.175 / 0.04, rel=1e-3)
