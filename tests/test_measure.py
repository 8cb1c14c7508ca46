import numpy as np
import pytest

from posxtal import measure

F = 10e6


def sine(amplitude, phase=0.0, offset=0.0, cycles=20, points=100):
    time = np.linspace(0, cycles / F, cycles * points + 1)
    return time, offset + amplitude * np.cos(2 * np.pi * F * time + phase)


def square(duty, cycles=30, points=400, low=0.0, high=1.2):
    time = np.linspace(0, cycles / F, cycles * points + 1)
    phase = (time * F) % 1
    return time, np.where(phase < duty / 100, high, low)


def test_fundamental_amplitude_and_phase():
    time, value = sine(0.18, phase=0.7, offset=0.4)
    c = measure.fundamental(time, value, F, 5 / F, 15 / F)
    assert abs(c) == pytest.approx(0.18, rel=1e-3)
    assert np.angle(c) == pytest.approx(0.7, abs=1e-3)


def test_fundamental_of_sin_is_minus_j():
    time = np.linspace(0, 10 / F, 2001)
    c = measure.fundamental(time, np.sin(2 * np.pi * F * time), F, 0, 10 / F)
    assert c == pytest.approx(-1j, abs=1e-3)


def test_fundamental_needs_a_whole_period_inside():
    time, value = sine(0.1)
    with pytest.raises(ValueError):
        measure.fundamental(time, value, F, 19.5 / F, 25 / F)


@pytest.mark.parametrize("duty", [30.0, 50.0, 70.0])
def test_duty_cycle_of_known_square(duty):
    time, value = square(duty)
    assert measure.duty_cycle(time, value, 0.6, 2 / F) == pytest.approx(duty, abs=0.5)


def test_duty_cycle_is_not_its_complement():
    time, value = square(30.0)
    assert measure.duty_cycle(time, 1.2 - value, 0.6, 2 / F) == pytest.approx(70.0, abs=0.5)


def test_clean_cycles_stop_at_a_short_swing():
    time, value = square(50.0)
    assert measure.clean_cycles(time, value, 0.0, 1.2, 1 / F, 0.5 / F) >= 28
    bad = value.copy()
    window = (time > 9.9 / F) & (time < 10.6 / F)
    bad[window] = np.minimum(bad[window], 0.9)
    assert measure.clean_cycles(time, bad, 0.0, 1.2, 1 / F, 0.5 / F) == 9


def test_clean_cycles_refuse_a_wrong_period():
    time, value = square(50.0)
    assert measure.clean_cycles(time, value, 0.0, 1.2, 2 / F, 0.5 / F) == 0


def test_worst_in_both_orders():
    assert measure.worst([3.0, 7.0, 5.0]) == 7.0
    assert measure.worst([5.0, 7.0, 3.0][::-1]) == 7.0
    assert measure.worst([3.0, 7.0, 5.0], largest=False) == 3.0
    assert measure.worst([5.0, 7.0, 3.0], largest=False) == 3.0


@pytest.mark.parametrize("bad", [[], [1.0, float("nan")]])
def test_worst_refuses_missing_values(bad):
    with pytest.raises(ValueError):
        measure.worst(bad)


def test_garbled_waveforms_fail():
    time, value = sine(0.1)
    with pytest.raises(ValueError):
        measure.fundamental(time, value[:-5], F, 0, 5 / F)
    broken = value.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        measure.duty_cycle(time, broken, 0.0, 0)
    with pytest.raises(ValueError):
        measure.fundamental(time[::-1], value, F, 0, 5 / F)


def branch(resistance, reactance=800.0, cycles=40, points=200, amperes=20e-6):
    """Voltage across a branch and its current, for a circuit that presents resistance to it."""
    time = np.linspace(0, cycles / F, cycles * points + 1)
    current = amperes * np.sin(2 * np.pi * F * time)
    voltage = resistance * current + reactance * amperes * np.cos(2 * np.pi * F * time)
    return time, voltage, current


@pytest.mark.parametrize("resistance", [50.0, 120.0, -8.0])
def test_delivered_resistance_of_known_branch(resistance):
    time, voltage, current = branch(resistance)
    assert measure.delivered_resistance(time, voltage, current, 10 / F, 11 / F) == pytest.approx(resistance, abs=0.5)


def test_delivered_resistance_sign_follows_the_current():
    time, voltage, current = branch(50.0)
    assert measure.delivered_resistance(time, voltage, -current, 10 / F, 11 / F) == pytest.approx(-50.0, abs=0.5)


def test_delivered_resistance_rejects_a_window_outside_or_no_current():
    time, voltage, current = branch(50.0)
    with pytest.raises(ValueError):
        measure.delivered_resistance(time, voltage, current, 39.5 / F, 41 / F)
    with pytest.raises(ValueError):
        measure.delivered_resistance(time, voltage, 0 * current, 10 / F, 11 / F)


def sustained_by(resistance, band=(25.0, 100.0)):
    time, voltage, current = branch(resistance)
    return lambda first, second: band[0] <= measure.delivered_resistance(time, voltage, current, first, second) <= band[1]


def test_clean_cycles_count_only_while_the_core_sustains_the_crystal():
    time, value = square(50.0, cycles=40)
    assert measure.clean_cycles(time, value, 0.0, 1.2, 1 / F, 0.5 / F, sustained=sustained_by(52.0)) == 39
    # an absorbing core and a core far above the crystal's loss give no clean cycle
    assert measure.clean_cycles(time, value, 0.0, 1.2, 1 / F, 0.5 / F, sustained=sustained_by(-5.0)) == 0
    assert measure.clean_cycles(time, value, 0.0, 1.2, 1 / F, 0.5 / F, sustained=sustained_by(400.0)) == 0


def test_fundamental_from_coarse_steps_is_within_a_tenth_of_a_percent():
    # ten points a period, as a transient at 10 ns steps writes them
    time = np.linspace(0, 20 / F, 201)
    c = measure.fundamental(time, 0.2 * np.sin(2 * np.pi * F * time), F, 5 / F, 15 / F)
    assert abs(c) == pytest.approx(0.2, rel=1e-3)


def test_mean_of_a_sine_on_a_level_ignores_the_window_edges():
    f = 10e6
    time = np.sort(np.concatenate([np.linspace(0, 2e-6, 1501), np.random.default_rng(3).uniform(0, 2e-6, 300)]))
    value = 0.135 + 0.18 * np.sin(2 * np.pi * f * time + 0.4)
    assert measure.mean(time, value, f, 0.3e-6, 1.33e-6) == pytest.approx(0.135, abs=2e-5)


def test_mean_follows_a_level_of_either_sign():
    f = 10e6
    time = np.linspace(0, 1e-6, 801)
    assert measure.mean(time, -0.05 + 0.2 * np.cos(2 * np.pi * f * time), f, 0.1e-6, 0.9e-6) == pytest.approx(-0.05, abs=2e-5)
    assert measure.mean(time, 0.05 + 0.2 * np.cos(2 * np.pi * f * time), f, 0.1e-6, 0.9e-6) == pytest.approx(0.05, abs=2e-5)


def test_mean_refuses_a_window_outside_the_waveform():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        measure.mean(time, np.zeros_like(time), 10e6, 0.95e-6, 1.2e-6)


def test_bounded_interp_inside_in_either_order():
    assert measure.bounded_interp(1.5, [1, 2, 3], [10, 20, 40]) == pytest.approx(15)
    assert measure.bounded_interp(2.5, [3, 2, 1], [40, 20, 10]) == pytest.approx(30)


@pytest.mark.parametrize("x", [0.99, 3.01])
def test_bounded_interp_refuses_a_point_outside(x):
    with pytest.raises(ValueError):
        measure.bounded_interp(x, [1, 2, 3], [10, 20, 40])


def test_bounded_interp_carries_the_end_line_on_only_as_far_as_asked():
    assert measure.bounded_interp(3.5, [1, 2, 3], [10, 20, 40], extend=0.5) == pytest.approx(50)
    assert measure.bounded_interp(0.5, [1, 2, 3], [10, 20, 40], extend=0.5) == pytest.approx(5)
    with pytest.raises(ValueError):
        measure.bounded_interp(3.6, [1, 2, 3], [10, 20, 40], extend=0.5)


@pytest.mark.parametrize("xs, ys", [([1], [2]), ([1, 1], [2, 3]), ([1, np.nan], [2, 3]), ([1, 2], [2])])
def test_bounded_interp_refuses_garbled_data(xs, ys):
    with pytest.raises(ValueError):
        measure.bounded_interp(1.0, xs, ys)


def test_settling_time_of_an_exponential():
    time = np.linspace(0, 1e-3, 2001)
    value = 50e-6 * (1 - np.exp(-time / 100e-6))
    assert measure.settling_time(time, value, 50e-6, 0.1, 0.0) == pytest.approx(100e-6 * np.log(10), rel=2e-3)
    assert measure.settling_time(time, value, 50e-6, 0.1, 50e-6) == pytest.approx(100e-6 * np.log(10) - 50e-6,
                                                                                 rel=5e-3)


def test_settling_time_takes_the_last_entry_from_either_side():
    time = np.linspace(0, 1e-3, 1001)
    value = np.where(time < 200e-6, 1.0, np.where(time < 300e-6, 1.5, 1.0))
    assert measure.settling_time(time, value, 1.0, 0.1, 0.0) == pytest.approx(300e-6, abs=2e-6)
    assert measure.settling_time(time, 2 - value, 1.0, 0.1, 0.0) == pytest.approx(300e-6, abs=2e-6)


def test_settling_time_of_a_negative_current():
    time = np.linspace(0, 1e-3, 2001)
    value = -50e-6 * (1 - np.exp(-time / 100e-6))
    assert measure.settling_time(time, value, -50e-6, 0.1, 0.0) == pytest.approx(100e-6 * np.log(10), rel=2e-3)


def test_settling_time_within_the_band_from_the_start():
    time = np.linspace(0, 1e-3, 101)
    assert measure.settling_time(time, np.full_like(time, 1.05), 1.0, 0.1, 0.0) == 0.0


def test_settling_time_is_none_outside_the_band_at_the_end():
    time = np.linspace(0, 1e-3, 101)
    assert measure.settling_time(time, 0.5 + time * 100, 1.0, 0.1, 0.0) is None


@pytest.mark.parametrize("target, band, start", [(0.0, 0.1, 0.0), (1.0, 0.0, 0.0), (1.0, 0.1, 2e-3),
                                                 (np.nan, 0.1, 0.0)])
def test_settling_time_refuses_bad_arguments(target, band, start):
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(ValueError):
        measure.settling_time(time, np.ones_like(time), target, band, start)


def test_settling_time_refuses_a_garbled_waveform():
    time = np.linspace(0, 1e-3, 101)
    value = np.ones_like(time)
    value[50] = np.nan
    with pytest.raises(ValueError):
        measure.settling_time(time, value, 1.0, 0.1, 0.0)
    with pytest.raises(ValueError):
        measure.settling_time(time[::-1], np.ones_like(time), 1.0, 0.1, 0.0)
