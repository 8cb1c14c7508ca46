import numpy as np
import pytest

from posxtal import describing, pierce

N, UT = 1.3, 0.02585


def test_weak_inversion_gm_limits():
    small = describing.weak_inversion_gm(1e-6, 10e-6, N, UT)
    assert small == pytest.approx(10e-6 / (N * UT), rel=1e-4)
    # at 5 nUT of swing the fundamental is a fifth of the small-signal value, not half or double
    large = describing.weak_inversion_gm(5 * N * UT, 10e-6, N, UT)
    assert large / small == pytest.approx(0.36, abs=0.02)


def test_needed_gm_is_the_critical_gm_for_a_lossless_network():
    s = 2j * np.pi * 10e6
    c1 = c2 = 14.2e-12
    c3 = 2.05e-12
    y = (s * (c1 + c3), -s * c3, 1e-3 - s * c3, s * (c2 + c3))
    assert describing.needed_gm(y) == pytest.approx(pierce.critical_gm(c1, c2, c3, 10e6), rel=1e-4)


def test_needed_gm_fails_when_nothing_reaches_rs():
    s = 2j * np.pi * 10e6
    y = (s * 10e-12 + 1e-3, -s * 2e-12, -s * 2e-12, s * 10e-12 + 1e-3)
    with pytest.raises(ValueError):
        describing.needed_gm(y)


def test_crossing_finds_the_falling_amplitude():
    def gm(a):
        return 1e-3 * np.exp(-a / 0.05)

    assert describing.crossing(gm, 1e-3 * np.exp(-4), 0.05, 0.4) == pytest.approx(0.2, rel=1e-4)
    with pytest.raises(ValueError):
        describing.crossing(gm, 2e-3, 0.05, 0.4)
