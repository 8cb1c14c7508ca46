import numpy as np
import pytest

from posxtal.benches import regulation


def test_gm_curve_carries_an_exponential_on_beyond_the_levels():
    amplitudes = np.array([0.170, 0.174, 0.178])
    gm = 100e-6 * np.exp(-(amplitudes - 0.170) / 0.004)
    gm_of_amplitude, low, high = regulation.gm_curve(amplitudes, gm)
    assert (low, high) == pytest.approx((0.170 - 4 * 0.004, 0.178 + 4 * 0.004))
    for volts in (0.154, 0.166, 0.172, 0.182, 0.194):
        assert gm_of_amplitude(volts) == pytest.approx(100e-6 * np.exp(-(volts - 0.170) / 0.004), rel=1e-9)


def test_gm_curve_needs_two_levels():
    with pytest.raises(ValueError):
        regulation.gm_curve(np.array([0.17]), np.array([1e-4]))
