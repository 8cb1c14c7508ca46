import numpy as np
import pytest

from posxtal import pierce
from posxtal.benches import loop


def test_response_of_a_first_order_step():
    tau = 10e-6
    t = np.arange(0, 200e-6, 2e-9)
    y = 1 - np.exp(-t / tau)
    omega = np.array([1e3, 1e5, 1e6])
    assert loop.response(t, y, omega) == pytest.approx(1 / (1 + 1j * omega * tau), rel=2e-3)


def test_normalised_step_divides_by_the_final_value_and_starts_at_the_step():
    time = np.arange(10e-6, 90e-6, 2e-9)
    difference = -8e-3 * (1 - np.exp(-(time - 10e-6) / 5e-6))
    t, normalised, final = loop.normalised_step(time, difference, 10e-6)
    assert t[0] == pytest.approx(0)
    assert final == pytest.approx(-8e-3, rel=1e-4)
    assert normalised[-1] == pytest.approx(1, rel=1e-4)


def test_normalised_step_refuses_a_step_that_moved_nothing():
    time = np.arange(10e-6, 90e-6, 2e-9)
    with pytest.raises(RuntimeError):
        loop.normalised_step(time, np.zeros(len(time)), 10e-6)


def test_cycle_mean_removes_the_carrier():
    time = np.arange(0, 20e-6, 1e-9)
    value = 0.2 + 1e3 * time + 0.05 * np.sin(2 * np.pi * pierce.FS * time)
    grid, mean = loop.cycle_mean(time, value, 0, 20e-6)
    assert mean == pytest.approx(0.2 + 1e3 * grid, abs=2e-4)


def test_phase_margin_of_an_integrator_with_one_pole():
    # L = w0 / (s (1 + s / p)) crosses unity near w0 when p is far above it
    omega = np.geomspace(10, 1e7, 4000)
    w0, pole = 1e4, 1e4
    loop_gain = w0 / (1j * omega * (1 + 1j * omega / pole))
    margin, crossover = loop.phase_margin(omega, loop_gain)
    exact = pole * np.sqrt((np.sqrt(1 + 4 * (w0 / pole) ** 2) - 1) / 2)
    assert crossover == pytest.approx(exact, rel=5e-3)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(exact / pole)), abs=0.3)


def test_phase_margin_refuses_a_loop_that_never_falls_through_unity():
    omega = np.geomspace(10, 1e7, 100)
    with pytest.raises(RuntimeError):
        loop.phase_margin(omega, np.full(len(omega), 3.0 + 0j))
    with pytest.raises(RuntimeError):
        loop.phase_margin(omega, np.full(len(omega), 0.5 + 0j))


def test_resistance_slope_of_a_lossless_pierce_network():
    # lossless C1 = C2 = 10 pF: -Re(Zc) = gm / (w^2 C1 C2) for small gm, a slope equal to itself
    w = 2 * np.pi * pierce.FS
    c1 = c2 = 10e-12
    y = (1j * w * c1, 0j, 0j, 1j * w * c2)
    gm = 1e-5
    assert loop.resistance_slope(y, gm) == pytest.approx(gm / (w ** 2 * c1 * c2), rel=1e-3)


def test_envelope_pole_and_gain():
    # -Re(Zc) falls 50 ohm per unit of ln A and rises 2000 ohm per volt, VCTL falls 4 V per ln A
    sigma, gain = loop.envelope(-50.0, 2000.0, -4.0)
    assert sigma == pytest.approx(50 / (2 * pierce.LM))
    assert gain / sigma == pytest.approx(2000 * 4 / 50)


def test_envelope_refuses_a_resistance_that_rises_with_amplitude():
    with pytest.raises(RuntimeError):
        loop.envelope(92.0, 1500.0, -6.0)
