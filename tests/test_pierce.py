import numpy as np
import pytest

from posxtal import pierce, spice

C1 = C2 = 10e-12
C3 = 2.05e-12
F = 10e6


def lossless_y(gm):
    s = 2j * np.pi * F
    return s * (C1 + C3), -s * C3, gm - s * C3, s * (C2 + C3)


@pytest.mark.parametrize("gm", [20e-6, 300e-6, 3e-3])
def test_two_port_form_matches_closed_form(gm):
    assert pierce.zc_from_y(*lossless_y(gm)) == pytest.approx(pierce.zc_lossless(gm, C1, C2, C3, F), rel=1e-9)


def test_closed_form_keeps_the_gm_squared_c3_term():
    # Im(Zc) = -(w^2 (C1 + C2) Ct^2 + gm^2 C3) / (w (w^2 Ct^4 + gm^2 C3^2))
    gm, w = 2e-3, 2 * np.pi * F
    ct2 = C1 * C2 + C1 * C3 + C2 * C3
    expected = -(w ** 2 * (C1 + C2) * ct2 + gm ** 2 * C3) / (w * (w ** 2 * ct2 ** 2 + gm ** 2 * C3 ** 2))
    assert pierce.zc_lossless(gm, C1, C2, C3, F).imag == pytest.approx(expected, rel=1e-9)
    without = -(w ** 2 * (C1 + C2) * ct2) / (w * (w ** 2 * ct2 ** 2 + gm ** 2 * C3 ** 2))
    assert abs(expected - without) > 0.05 * abs(without)


@pytest.mark.parametrize("gm", [50e-6, 1e-3])
def test_ac_extraction_matches_closed_form(ngspice, gm):
    found = spice.values(ngspice("pierce_lossless.sp", f".param gm={gm}"))
    measured = found["zc_re"][0] + 1j * found["zc_im"][0]
    assert measured == pytest.approx(pierce.zc_lossless(gm, C1, C2, C3, F), rel=1e-3)


def test_gm_substitution_recovers_the_network():
    y = lossless_y(1e-3)
    assert pierce.zc_with_gm(*y, 200e-6) == pytest.approx(pierce.zc_lossless(200e-6, C1, C2, C3, F), rel=1e-9)


def test_critical_gm_gives_rs():
    gm = pierce.critical_gm(C1, C2, C3, F)
    assert -pierce.zc_lossless(gm, C1, C2, C3, F).real == pytest.approx(pierce.RS, rel=1e-6)
    # the plan's table: 66 uS at 14.2 pF, 29 uS at 8 pF, 115 uS at 20 pF
    assert pierce.critical_gm(14.2e-12, 14.2e-12, C3, F) == pytest.approx(66e-6, rel=0.02)
    assert pierce.critical_gm(8e-12, 8e-12, C3, F) == pytest.approx(29e-6, rel=0.02)
    assert pierce.critical_gm(20e-12, 20e-12, C3, F) == pytest.approx(115e-6, rel=0.02)


def test_no_gm_reaches_a_large_resistance():
    with pytest.raises(ValueError):
        pierce.critical_gm(C1, C2, C3, F, rs=1e6)


def test_pulling_sign_and_size():
    # near gm = 0 the reactance is that of the load, and pulling is Cs / (2 CL), 119 ppm here
    zc = pierce.zc_lossless(1e-9, C1, C2, C3, F)
    expected = pierce.load_pulling_ppm(C1, C2, C3)
    assert expected == pytest.approx(2e-15 / (2 * (C3 + 5e-12)) * 1e6)
    assert pierce.pulling_ppm(zc.imag, frequency=F) == pytest.approx(expected, rel=1e-3)
    assert pierce.pulling_ppm(-zc.imag, frequency=F) < 0


def test_trim_figures_in_both_orders():
    falling = [100.0, 94.0, 91.0, 85.0]
    figures = pierce.trim_figures(falling)
    assert figures == {"range": 15.0, "max_step": 6.0, "monotonic": 1}
    rising = pierce.trim_figures(falling[::-1])
    assert rising["monotonic"] == 0 and rising["max_step"] == 6.0 and rising["range"] == -15.0
    assert pierce.trim_figures([100.0, 94.0, 95.0, 85.0])["monotonic"] == 0


@pytest.mark.parametrize("bad", [[], [1.0], [1.0, float("nan")]])
def test_trim_figures_refuse_missing_input(bad):
    with pytest.raises(ValueError):
        pierce.trim_figures(bad)


def test_drive_power():
    assert pierce.drive_power(400e-6) == pytest.approx(50 * 400e-6 ** 2 / 2)
