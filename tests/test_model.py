import dataclasses
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from posxtal import describing, model, pierce

ROOT = Path(__file__).resolve().parent.parent
W = 2 * np.pi * pierce.FS
C1, C2, C3 = 12e-12, 16e-12, 2.2e-12


def lossless_y(gm, c1=C1, c2=C2, c3=C3, drain_conductance=0.0):
    s = 1j * W
    return (s * (c1 + c3), -s * c3, gm - s * c3, s * (c2 + c3) + drain_conductance)


def parameters(**changes):
    values = dict(c1=C1, c2=C2, c3=C3, loss_start=0.0, loss_set=0.0, current_start=40e-6, current_set=7e-6,
                  slope_start=0.04, slope_set=0.04, amplitude_set=0.17, regulator_gain=60, regulator_tau=10e-6,
                  gate_current_slope=0.04, gate_shift_factor=0.8, gate_tau=1e-3, gate_scale_up=0.05,
                  gate_scale_down=0.08)
    values.update(changes)
    return model.Parameters(**values)


# fits on synthetic block data

def test_slope_from_compression_recovers_n_ut():
    n_ut, current, amplitude = 0.045, 8e-6, 0.16
    small = current / n_ut
    large = describing.weak_inversion_gm(amplitude, current, 1.5, n_ut / 1.5)
    assert model.slope_from_compression(small, large, amplitude) == pytest.approx(n_ut, rel=1e-6)
    # a Gm that grows with the swing, as swapped inputs would give, is refused
    with pytest.raises(ValueError):
        model.slope_from_compression(large, small, amplitude)


def test_capacitances_of_an_unequal_network():
    c1, c2, c3 = model.capacitances(lossless_y(300e-6))
    assert (c1, c2, c3) == pytest.approx((C1, C2, C3), rel=1e-9)
    with pytest.raises(ValueError):
        model.capacitances((1j * W * 1e-12, 1j * W * 2e-12, 0, 1j * W * 10e-12))


def test_loss_fit_is_zero_without_loss_and_reproduces_a_lossy_network():
    gm = np.geomspace(50e-6, 200e-6, 9)
    assert model.loss_fit(lossless_y(0), C1, C2, C3, gm) == pytest.approx(0, abs=1e-6)
    lossy = lossless_y(0, drain_conductance=20e-6)
    loss = model.loss_fit(lossy, C1, C2, C3, gm)
    assert loss > 5
    exact = np.array([-pierce.zc_with_gm(*lossy, g).real for g in gm])
    assert np.max(np.abs(model.network_neg_re(gm, C1, C2, C3, loss) - exact)) < 0.05 * loss


def test_network_fit_keeps_each_bias_loss():
    start, regulated = lossless_y(800e-6, drain_conductance=40e-6), lossless_y(200e-6, drain_conductance=10e-6)
    c1, c2, c3, loss_start, loss_set = model.network_fit(start, regulated, 400e-6, 800e-6)
    assert (c1, c2, c3) == pytest.approx((C1, C2, C3), rel=1e-9)
    assert loss_start > 2 * loss_set > 0


def test_gate_dc_fit_recovers_both_terms():
    slope_start, slope_set, current_start, current_set = 0.06, 0.035, 50e-6, 7e-6
    factor, current_slope = 0.8, 0.045
    a_start, a_set = 0.1, 0.17
    shift_start = -factor * slope_start * model.log_bessel_i0(a_start / slope_start)
    shift_set = current_slope * np.log(current_set / current_start) - factor * slope_set * model.log_bessel_i0(a_set / slope_set)
    fitted = model.gate_dc_fit((a_start, shift_start), (a_set, shift_set), slope_start, slope_set, current_start, current_set)
    assert fitted == pytest.approx((current_slope, factor), rel=1e-9)


def test_resistor_fit_recovers_a_two_way_exponential():
    volts = np.arange(0.0, 0.6001, 0.005)
    error = 0.31 - volts
    amperes = 1e-8 * np.where(error > 0, 0.04 * np.sinh(error / 0.04), 0.09 * np.sinh(error / 0.09))
    equilibrium, conductance, up, down = model.resistor_fit(volts, amperes)
    assert equilibrium == pytest.approx(0.31, abs=1e-4)
    assert conductance == pytest.approx(1e-8, rel=0.02)
    assert (up, down) == pytest.approx((0.04, 0.09), rel=0.03)
    # a resistor that pushes XI away from its level is refused
    with pytest.raises(ValueError):
        model.resistor_fit(volts, -amperes)
    with pytest.raises(ValueError):
        model.resistor_fit(volts[:40], amperes[:40])


def test_gate_rate_is_the_small_signal_one_near_the_target():
    p = parameters()
    assert model.gate_rate(p, 1e-4) == pytest.approx(1e-4 / p.gate_tau, rel=1e-4)
    assert model.gate_rate(p, -1e-4) == pytest.approx(-1e-4 / p.gate_tau, rel=1e-4)
    # the side with the smaller scale grows faster
    assert model.gate_rate(p, 0.2) > 2 * -model.gate_rate(p, -0.2)


def test_regulator_gain_moves_to_the_gain_device():
    assert model.regulator_gain_of_gain_device(90, 8e-6, 7.2e-6) == pytest.approx(100)
    with pytest.raises(ValueError):
        model.regulator_gain_of_gain_device(90, 8e-6, 9e-6)


def test_exponential_fit_of_a_slow_approach():
    time = np.linspace(0, 60e-6, 301)
    value = 0.16 + 0.045 * np.exp(-time / 21e-6)
    final, tau = model.exponential_fit(time, value)
    assert (final, tau) == pytest.approx((0.16, 21e-6), rel=1e-4)
    with pytest.raises(ValueError):
        model.exponential_fit(time, 0.16 + 1e-3 * time)


def test_garbled_parameters_fail():
    with pytest.raises(ValueError):
        parameters(slope_set=float("nan"))
    with pytest.raises(ValueError):
        parameters(c3=-1e-12)
    with pytest.raises(ValueError):
        parameters(current_set=50e-6)


def test_bessel_series_of_the_module_holds_over_its_range():
    x = np.linspace(0, 40, 81)
    term, i0, i1 = np.ones_like(x), np.ones_like(x), np.ones_like(x)
    for k in range(1, 60):
        term = term * (x / 2) ** 2 / k ** 2
        i0, i1 = i0 + term, i1 + term / (k + 1)
    assert np.max(np.abs(i1 / i0 / model.bessel_ratio(x) - 1)) < 1e-9
    assert np.max(np.abs(np.log(i0) - model.log_bessel_i0(x))) < 1e-9


# measures

def envelope(time, rate=1200.0, final=0.17, start=1e-3):
    """A logistic start-up, A' = rate A (1 - A / final)."""
    return final / (1 + (final / start - 1) * np.exp(-rate * time))


def test_t90_of_a_logistic_start():
    time = np.linspace(0, 20e-3, 4001)
    expected = (np.log(0.17 / 1e-3 - 1) - np.log(1 / 0.9 - 1)) / 1200
    assert model.t90(time, envelope(time), 0.17) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(ValueError):
        model.t90(time, envelope(time) * 0.5, 0.17)


def test_squegging_flags_a_dip_and_a_late_wander():
    time = np.linspace(0, 20e-3, 4001)
    clean = envelope(time)
    assert model.squegging(time, clean, 0.17) == 0
    dip = clean * np.where((time > 8e-3) & (time < 9e-3), 0.3, 1.0)
    assert model.squegging(time, dip, 0.17) == 1
    wander = clean * (1 + 0.1 * np.sin(2 * np.pi * 500 * time) * (time > 10e-3))
    assert model.squegging(time, wander, 0.17) == 1
    assert model.squegging(time, clean * 0.5, 0.17) == 1


# steady state against the describing function

def crossing_of(p):
    needed = describing.needed_gm(lossless_y(0, p.c1, p.c2, p.c3))

    def gm(amplitude):
        return describing.weak_inversion_gm(amplitude, model.regulated_current(p, amplitude), 1.0, p.slope_set)

    return describing.crossing(gm, needed, 0.05, 0.4)


def test_steady_amplitude_is_the_describing_function_crossing():
    p = parameters()
    assert model.steady_amplitude(p) == pytest.approx(crossing_of(p), rel=1e-5)


def compiled(folder):
    """The model compiled by OpenVAF into folder; a missing tool fails the test."""
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    osdi = folder / "posxtal.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "posxtal.va"), "-o", str(osdi)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return osdi


def test_the_compiled_model_settles_at_the_crossing(tmp_path):
    osdi = compiled(tmp_path)
    p = parameters()
    time, amplitude, control, gate = model.run_model(p, tmp_path, osdi=osdi, run=30e-3)
    assert amplitude[-1] == pytest.approx(crossing_of(p), rel=1e-3)
    assert model.squegging(time, amplitude, crossing_of(p)) == 0
    # XI's DC level and the regulator end at their targets
    current = p.current_start * np.exp(control[-1])
    assert current == pytest.approx(model.regulated_current(p, amplitude[-1]), rel=1e-3)
    assert gate[-1] == pytest.approx(model.gate_target(p, amplitude[-1], current), abs=1e-4)
    # a lossier network at the start-up bias starts more slowly
    slower = model.run_model(dataclasses.replace(p, loss_start=100.0), tmp_path, osdi=osdi)
    assert model.t90(*slower[:2], crossing_of(p)) > model.t90(time, amplitude, crossing_of(p))
    # a regulator pole slower than XI's DC level lets the envelope squeg
    slow = model.run_model(dataclasses.replace(p, regulator_tau=3e-3, gate_tau=1e-3), tmp_path, osdi=osdi, run=100e-3)
    assert model.squegging(*slow[:2], crossing_of(p)) == 1


# switches between parameter sets

def test_gate_transfer_is_the_two_port_one():
    for gm in (0.0, 80e-6, 2e-3):
        y = lossless_y(gm)
        z = np.linalg.inv(np.array([[y[0], y[1]], [y[2], y[3]]]))
        assert model.gate_transfer(C1, C2, C3, gm) == pytest.approx(abs(z[0, 0] - z[0, 1]), rel=1e-9)
    # a larger load lowers the gate swing for the same motional current
    assert model.gate_transfer(20e-12, 20e-12, C3, 80e-6) < model.gate_transfer(C1, C2, C3, 80e-6)


def test_carry_state_keeps_the_motional_current():
    p = parameters()
    state = (0.17, np.log(8e-6 / p.current_start), -0.05)
    same = model.Segment(p, 1e-3)
    assert model.carry_state(same, same, state) == pytest.approx(state, rel=1e-12)

    # the larger load: the amplitude falls by the transfers' ratio, as the closed form at low Gm gives
    larger = model.Segment(dataclasses.replace(p, c1=20e-12, c2=20e-12), 1e-3)
    amplitude, control, gate = model.carry_state(same, larger, state)
    ct2_before = C1 * C2 + C3 * (C1 + C2)
    ct2_after = 20e-12 * 20e-12 + C3 * 40e-12
    assert amplitude / state[0] == pytest.approx((20e-12 / ct2_after) / (C2 / ct2_before), rel=1e-3)
    assert amplitude < state[0]
    assert (control, gate) == (state[1], state[2])
    # and back again
    assert model.carry_state(larger, same, (amplitude, control, gate))[0] == pytest.approx(state[0], rel=1e-4)

    # another supply: the source current and XI's absolute level stay
    other = model.Segment(dataclasses.replace(p, current_start=50e-6), 1e-3, gate_reference=0.02)
    _, control, gate = model.carry_state(same, other, state)
    assert 50e-6 * np.exp(control) == pytest.approx(8e-6, rel=1e-12)
    assert gate == pytest.approx(-0.07, abs=1e-12)


def test_settling_time_of_an_exponential_return():
    time = np.linspace(0, 30e-3, 30001)
    for sign in (1, -1):
        amplitude = 0.17 * (1 + sign * 0.1 * np.exp(-time / 4e-3))
        assert model.settling_time(time, amplitude, 0.17) == pytest.approx(4e-3 * np.log(5), rel=1e-4)
        assert model.excursion(amplitude, 0.17) == pytest.approx((min(0, sign * 0.1), max(0, sign * 0.1)), abs=1e-4)
    assert model.settling_time(time, np.full_like(time, 0.17), 0.17) == 0
    # still outside the band in the last 5 ms
    with pytest.raises(ValueError):
        model.settling_time(time, 0.17 * (1 + 0.1 * np.exp(-time / 20e-3)), 0.17)
    with pytest.raises(ValueError):
        model.settling_time(time[:4000], 0.17 * np.ones(4000), 0.17)


def test_segments_of_the_compiled_model_continue_one_run(tmp_path):
    osdi = compiled(tmp_path)
    p = parameters()
    # split while the envelope still grows
    time, amplitude, _, _ = model.run_model(p, tmp_path, osdi=osdi, run=12e-3)
    runs = model.run_segments([model.Segment(p, 1e-3), model.Segment(p, 11e-3)], tmp_path, osdi=osdi)
    assert runs[0][1][-1] < 0.5 * amplitude[-1]
    assert runs[1][0][0] == pytest.approx(1e-3, rel=1e-3)
    assert runs[1][1] == pytest.approx(np.interp(runs[1][0], time, amplitude), rel=1e-3)

    # a larger load at the switch steps the amplitude down, and the regulator restores it
    larger = dataclasses.replace(p, c1=20e-12, c2=20e-12)
    runs = model.run_segments([model.Segment(p, 30e-3), model.Segment(larger, 30e-3)], tmp_path, osdi=osdi)
    assert runs[1][1][0] < 0.8 * runs[0][1][-1]
    assert runs[1][1][-1] == pytest.approx(model.steady_amplitude(larger), rel=1e-3)
