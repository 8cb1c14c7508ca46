import numpy as np
import pytest

from posxtal.benches import setpoint


def test_crossing_of_a_known_exponential_curve():
    levels = np.arange(0.13, 0.26, 0.01)
    currents = 50e-6 * np.exp(-(levels - 0.13) / 0.01)
    controls = 0.6 - levels
    amplitude, control = setpoint.crossing(levels, currents, controls, budget=8e-6)
    expected = 0.13 + 0.01 * np.log(50 / 8)
    assert amplitude == pytest.approx(expected, abs=1e-5)
    assert control == pytest.approx(0.6 - expected, abs=1e-5)


def test_crossing_needs_a_falling_current_through_the_budget():
    levels = np.arange(0.13, 0.26, 0.01)
    with pytest.raises(ValueError):
        setpoint.crossing(levels, np.full(len(levels), 20e-6), levels)
    # a rising curve never falls through the budget
    with pytest.raises(ValueError):
        setpoint.crossing(levels, 1e-6 * np.exp((levels - 0.13) / 0.02), levels)


def test_crossing_rejects_missing_or_garbled_levels():
    with pytest.raises(ValueError):
        setpoint.crossing([0.15], [10e-6], [0.3])
    with pytest.raises(ValueError):
        setpoint.crossing([0.15, 0.16], [10e-6, -1e-6], [0.3, 0.2])


def test_gain_of_a_power_law_curve():
    levels = np.arange(0.14, 0.24, 0.005)
    # I proportional to A^-40 has G = 40 everywhere
    currents = 8e-6 * (levels / 0.18) ** -40
    assert setpoint.gain(levels, currents, budget=8.01e-6) == pytest.approx(40, rel=1e-6)


def test_gain_needs_the_budget_inside_the_curve():
    levels = np.arange(0.14, 0.24, 0.005)
    with pytest.raises(ValueError):
        setpoint.gain(levels, np.full(len(levels), 1e-6))
