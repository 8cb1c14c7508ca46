import numpy as np
import pytest

from posxtal.benches import regulation


def test_gm_curve_follows_an_exponential_between_the_levels():
    amplitudes = np.array([0.170, 0.174, 0.178])
    gm = 100e-6 * np.exp(-(amplitudes - 0.170) / 0.004)
    gm_of_amplitude, low, high = regulation.gm_curve(amplitudes, gm)
    assert (low, high) == pytest.approx((0.170, 0.178))
    for volts in (0.170, 0.172, 0.175, 0.178):
        assert gm_of_amplitude(volts) == pytest.approx(100e-6 * np.exp(-(volts - 0.170) / 0.004), rel=1e-9)


@pytest.mark.parametrize("volts", [0.169, 0.1781])
def test_gm_curve_refuses_an_amplitude_beyond_the_levels(volts):
    gm_of_amplitude, _, _ = regulation.gm_curve(np.array([0.170, 0.174, 0.178]), np.array([3e-4, 1e-4, 4e-5]))
    with pytest.raises(ValueError):
        gm_of_amplitude(volts)


def test_gm_curve_needs_two_levels():
    with pytest.raises(ValueError):
        regulation.gm_curve(np.array([0.17]), np.array([1e-4]))


def test_thermal_voltage():
    assert regulation.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert regulation.thermal_voltage(85) == pytest.approx(0.030865, rel=1e-4)
