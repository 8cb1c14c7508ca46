import numpy as np
import pytest

from posxtal.benches import bias_recovery, common


@pytest.mark.parametrize("sign", [1, -1])
def test_time_constant_of_a_decaying_error_of_either_sign(sign):
    times = np.linspace(0, 30e-6, 301)
    errors = sign * 0.13 * np.exp(-times / 4e-6)
    assert bias_recovery.time_constant(times, errors) == pytest.approx(4e-6, rel=2e-3)


def test_time_constant_counts_from_the_first_sample():
    times = np.linspace(10e-6, 40e-6, 301)
    errors = 0.1 * np.exp(-(times - 10e-6) / 6e-6)
    assert bias_recovery.time_constant(times, errors) == pytest.approx(6e-6, rel=2e-3)


def test_time_constant_refuses_an_error_that_does_not_decay():
    times = np.linspace(0, 30e-6, 301)
    with pytest.raises(ValueError):
        bias_recovery.time_constant(times, 0.1 * np.exp(-times / 40e-6))
    with pytest.raises(ValueError):
        bias_recovery.time_constant(times, np.zeros_like(times))


def test_schedule_leaves_each_disturbance_its_recovery():
    reference, spans = bias_recovery.schedule()
    assert reference == pytest.approx(bias_recovery.RELEASE + bias_recovery.SETTLE)
    assert list(spans) == ["pull", "push", "ramp"]
    assert spans["pull"][0] == pytest.approx(reference)
    for (start, end), length in zip(spans.values(), [bias_recovery.PULSE, bias_recovery.PULSE,
                                                     2 * bias_recovery.RAMP_UP + bias_recovery.RAMP_HOLD]):
        assert end - start == pytest.approx(length + bias_recovery.RECOVERY + bias_recovery.AVERAGE)
    assert spans["push"][0] == pytest.approx(spans["pull"][1])
    assert spans["ramp"][0] == pytest.approx(spans["push"][1])


def test_pulse_carries_2_pc():
    line = bias_recovery.pulse("pull", "xi", "0", 40e-6)
    values = [float(v) for v in line.split("pwl(")[1].rstrip(")").split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    assert line.startswith("ipull xi 0 ")
    assert np.trapezoid(currents, times) == pytest.approx(2e-12, rel=0.01)


def test_disturbed_envelope_ramps_five_percent_up_and_back():
    points = bias_recovery.disturbed_envelope(0.2e-3)
    currents = [current for _, current in points]
    assert max(currents) == pytest.approx(0.21e-3)
    assert currents[-1] == pytest.approx(0.2e-3)
    times = [time for time, _ in points]
    assert all(b >= a for a, b in zip(times, times[1:]))


def test_pad_leakage_source_follows_the_table():
    pad = common.Pad(0.46e-12, (-0.2, 0.0, 0.4), (7.2e-8, 4.4e-9, 2.3e-9))
    line = pad.leakage_source("padxi", "xi")
    assert line.startswith("bpadxi 0 xi i=pwl(v(xi), ")
    numbers = [float(v) for v in line.split("pwl(v(xi), ")[1].rstrip(")").split(", ")]
    assert numbers == pytest.approx([-0.2, 7.2e-8, 0.0, 4.4e-9, 0.4, 2.3e-9])
