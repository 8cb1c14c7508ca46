"""Recovery of the bias network's DC state under the full regulated swing, at the centre code.

The forced sine runs at the set point's amplitude, which lies within about 1% of the crossing,
with the DC preset released and VCTL free, so the bias resistor alone holds XI's DC level and the
regulator alone sets the core current. Two runs are made, one left alone and one with a pull of
2 pC out of XI, a push of 2 pC into XI and a ramp of the amplitude to 5% above and back, each
followed by a recovery. After each recovery we compare the DC levels and -Re(Zc) with the
undisturbed run at the same time, since with the regulator's gain near 90 a forced amplitude 1%
off moves the free core current by a factor near 2.5.

For the start-up model the bench also prints XI's DC shift under the swing at the regulated core
current, and the time constant with which XI's DC level returns after the pull."""

import sys

import numpy as np

from .. import measure, pierce, spice
from . import common, forced, network, setpoint

RAMP = 20e-6
RELEASE = 24e-6
# disturbances: 2 pC each way over 10 us, then 5% of amplitude up and back, each judged by the DC
# levels' means over AVERAGE after RECOVERY
SETTLE = 16e-6
PULSE_AMPERES = 200e-9
PULSE = 10e-6
EDGE = 0.1e-6
OVERSHOOT = 1.05
RAMP_UP, RAMP_HOLD = 5e-6, 5e-6
RECOVERY = 20e-6
AVERAGE = 5e-6
CONTROL_HOLD_SIEMENS = 20e-6


def pulse(name, source, sink, start):
    """A current pulse of PULSE_AMPERES for PULSE with real edges, from source to sink."""
    points = [(0, 0), (start, 0), (start + EDGE, PULSE_AMPERES), (start + PULSE, PULSE_AMPERES),
              (start + PULSE + EDGE, 0)]
    return f"i{name} {source} {sink} pwl({' '.join(f'{t:.8g} {i:.6g}' for t, i in points)})"


def schedule():
    """Times of the disturbed run: the reference window's end, then for each disturbance its start
    and the end of its recovery."""
    reference = RELEASE + SETTLE
    pull = reference
    push = pull + PULSE + RECOVERY + AVERAGE
    ramp = push + PULSE + RECOVERY + AVERAGE
    stop = ramp + 2 * RAMP_UP + RAMP_HOLD + RECOVERY + AVERAGE
    return reference, {"pull": (pull, push), "push": (push, ramp), "ramp": (ramp, stop)}


def deck(corner, pad, envelope, control, ends, disturbances=""):
    """The centre code with its pads, the buffer's supply off, the envelope as PWL points, the
    preset and VCTL held at control until RELEASE, and fine steps in the windows that end at
    ends."""
    pwl = " ".join(f"{t:.8g} {i:.6g}" for t, i in envelope)
    vectors = "v(xi) v(xo) i(vdd) v(envelope) v(" + forced.VCTL + ")"
    return "\n".join([
        common.fixture(corner, pad=pad, buffer="0"),
        f"venvelope envelope 0 pwl({pwl})",
        f"vpresetgate presetgate 0 pwl(0 1 {RELEASE:g} 1 {RELEASE + 1e-8:.8g} 0)",
        forced.preset(),
        f".ic v({forced.VCTL})={control:.5g}",
        f"bhold 0 {forced.VCTL} i=v(presetgate)*{CONTROL_HOLD_SIEMENS:g}*({control:.5g}-v({forced.VCTL}))",
        forced.motional_source(),
        forced.window_steps(ends),
        disturbances,
        ".option reltol=1e-4 method=trap",
        ".control",
        "set num_threads=1",
        f"save {vectors}",
        f"tran 10n {ends[-1]:.8g} 0 10n",
        f"wrdata recovery.txt {vectors}",
        ".endc",
    ])


class Run:
    """One transient's waveforms, read at windows that end at given times."""

    def __init__(self, path):
        data = spice.table(path)
        self.time = data[:, 0]
        self.gate, self.drain, self.supply, self.envelope, self.control = (data[:, k] for k in (1, 3, 5, 7, 9))

    def state(self, end, average=forced.WINDOW):
        """-Re(Zc) and the amplitude over the last forced.WINDOW before end, the DC levels, the core
        current and VCTL over the last average."""
        start, wide = end - forced.WINDOW, end - average
        gate = measure.fundamental(self.time, self.gate, pierce.FS, start, end)
        difference = measure.fundamental(self.time, self.gate - self.drain, pierce.FS, start, end)
        current = measure.mean(self.time, self.envelope, pierce.FS, start, end)
        return {
            "gate_volts": abs(gate),
            "neg_re_ohm": float(-(difference / (-1j * current)).real),
            "gate_dc": measure.mean(self.time, self.gate, pierce.FS, wide, end),
            "drain_dc": measure.mean(self.time, self.drain, pierce.FS, wide, end),
            "core_amperes": -measure.mean(self.time, self.supply, pierce.FS, wide, end),
            "control": measure.mean(self.time, self.control, pierce.FS, wide, end),
        }

    def gate_dc_per_cycle(self, start, stop):
        """XI's mean over each period from start to stop, and the periods' middles."""
        period = 1 / pierce.FS
        starts = np.arange(start, stop - period, period)
        return starts + period / 2, np.array([measure.mean(self.time, self.gate, pierce.FS, t, t + period)
                                              for t in starts])


def time_constant(times, errors):
    """Time for an error that decays to fall to 1/e of its first value, linear between samples."""
    errors = np.abs(np.asarray(errors, dtype=float))
    if len(errors) < 2 or errors[0] <= 0:
        raise ValueError("no error to decay")
    target = errors[0] / np.e
    below = np.flatnonzero(errors <= target)
    if len(below) == 0:
        raise ValueError("the error does not fall to 1/e within the recovery")
    k = below[0]
    fraction = (errors[k - 1] - target) / (errors[k - 1] - errors[k])
    return float(times[k - 1] + fraction * (times[k] - times[k - 1]) - times[0])


def disturbed_envelope(current):
    _, spans = schedule()
    ramp, stop = spans["ramp"]
    points = [(0.0, 0.0), (RAMP, current), (ramp, current), (ramp + RAMP_UP, current * OVERSHOOT),
              (ramp + RAMP_UP + RAMP_HOLD, current * OVERSHOOT), (ramp + 2 * RAMP_UP + RAMP_HOLD, current),
              (stop, current)]
    return points


def main():
    corner = spice.Corner()
    pad = common.pad_cell(corner)
    # The set point lies where the held law passes through the budget's VCTL, so that VCTL is
    # the law's value there.
    amplitude, held, _ = setpoint.predict(corner, free=False, coarse=True)
    current = network.motional_for_gate(corner, pad, [amplitude])[0]

    # undisturbed and disturbed runs at the set point
    reference_end, spans = schedule()
    stop = spans["ramp"][1]
    windows = [reference_end] + [end for _, end in spans.values()]
    flat = [(0.0, 0.0), (RAMP, current), (stop, current)]
    spice.run(corner, "recovery_reference", deck(corner, pad, flat, held, windows))
    reference = Run(corner.folder / "recovery.txt")
    disturbances = "\n".join([pulse("pull", "xi", "0", spans["pull"][0]), pulse("push", "0", "xi", spans["push"][0])])
    spice.run(corner, "recovery_disturbed", deck(corner, pad, disturbed_envelope(current), held, windows, disturbances))
    disturbed = Run(corner.folder / "recovery.txt")

    still = reference.state(reference_end)
    print(f"amplitude_mv = {still['gate_volts'] * 1e3:.4g}")
    print(f"core_current_ua = {still['core_amperes'] * 1e6:.4g}")
    print(f"vctl_mv = {still['control'] * 1e3:.4g}")
    print(f"gate_dc_mv = {still['gate_dc'] * 1e3:.4g}")
    print(f"drain_dc_mv = {still['drain_dc'] * 1e3:.4g}")
    print(f"neg_re_ohm = {still['neg_re_ohm']:.4g}")
    for name, (_, end) in spans.items():
        alone, after = reference.state(end, AVERAGE), disturbed.state(end, AVERAGE)
        print(f"{name}_gate_error_mv = {(after['gate_dc'] - alone['gate_dc']) * 1e3:.4g}")
        print(f"{name}_drain_error_mv = {(after['drain_dc'] - alone['drain_dc']) * 1e3:.4g}")
        print(f"dc_error_mv = {abs(after['gate_dc'] - alone['gate_dc']) * 1e3:.4g}")
        print(f"dc_error_mv = {abs(after['drain_dc'] - alone['drain_dc']) * 1e3:.4g}")
        print(f"neg_re_ohm = {after['neg_re_ohm']:.4g}")
        print(f"neg_re_ratio = {after['neg_re_ohm'] / alone['neg_re_ohm']:.4g}")

    # model parameters: XI's shift under the swing, and its return after the pull
    pulled = spans["pull"][0] + PULSE + EDGE
    times, alone = reference.gate_dc_per_cycle(pulled, pulled + RECOVERY)
    _, after = disturbed.gate_dc_per_cycle(pulled, pulled + RECOVERY)
    # where XI's error does not fall to 1/e within the recovery, no time constant is printed
    try:
        print(f"xi_dc_tau_us = {time_constant(times, after - alone) * 1e6:.4g}")
        print("xi_dc_tau_resolved = 1")
    except ValueError:
        print("xi_dc_tau_resolved = 0")
    quiet = spice.values(spice.run(corner, "recovery_quiet", "\n".join([
        common.fixture(corner, pad=pad, buffer="0"), f"vhold {forced.VCTL} 0 dc {still['control']:.5g}",
        ".control", "set num_threads=1", "op", "let level = v(xi)", 'echo "quiet_gate_dc = $&level"', ".endc"])))
    shift = still["gate_dc"] - spice.one(quiet, "quiet_gate_dc")
    print(f"xi_dc_shift_mv = {shift * 1e3:.4g}")
    print(f"xi_dc_shift_per_volt = {shift / still['gate_volts']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
