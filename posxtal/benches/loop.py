"""Phase margin of the amplitude loop at codes 0, 16 and 31.

We linearise the loop at the regulated point. The crystal's envelope obeys
dA/dt = A (-Re(Zc) - Rs) / 2 Lm, so it integrates any change of -Re(Zc) and leaks at sigma, which
comes from the fall of -Re(Zc) with amplitude at a fixed VCTL. Three held forced-sine levels at
the centre code give that fall and the rise of -Re(Zc) with VCTL at a fixed amplitude, and the
set point's static law gives VCTL against amplitude. The regulator's dynamics come from two runs
on the set-point circuit with VCTL free, one with a small amplitude step and one without, and
from an .ac of the whole circuit from VCTL to XI's DC level, which carries the gain device's
current through XO's capacitance and the bias resistor. Codes 0 and 31 scale the centre code's
slopes of -Re(Zc) by the slope of their own network at the Gm that each needs."""

import sys

import numpy as np

from .. import describing, pierce, spice
from . import common, forced, network, setpoint

CODES = (0, 16, 31)
# levels: two amplitudes at the regulated VCTL, then the middle amplitude at a VCTL that raises
# the core current by about a tenth
AMPLITUDE_FACTORS = (0.99, 1.01)
CURRENT_STEP = 0.1
# the step on the set-point circuit: VCTL held while the detector settles, then free
RELEASE = 10e-6
STEP = 2e-3
STOP = 90e-6
SAMPLE = 2e-9


def step_deck(corner, amplitude, control, step):
    """The set-point circuit with VCTL held at control until RELEASE, and the gate amplitude
    raised by the fraction step there."""
    raised = amplitude * (1 + step)
    gate = "\n".join([
        f"vamplitude amplitude 0 pwl(0 {amplitude:.6g} {RELEASE:g} {amplitude:.6g} {RELEASE + 1e-8:.8g} {raised:.6g})",
        f"bxi xi 0 v={setpoint.GATE_DC}+v(amplitude)*sin(2*pi*{pierce.FS:.7g}*time)",
    ])
    return "\n".join([
        *setpoint.circuit(corner, None, gate=gate),
        f"vholdgate holdgate 0 pwl(0 1 {RELEASE:g} 1 {RELEASE + 1e-8:.8g} 0)",
        f"bhold 0 {setpoint.CONTROL} i=v(holdgate)*100u*({control:.6g}-v({setpoint.CONTROL}))",
        ".control",
        "set num_threads=1",
        f"save v({setpoint.CONTROL})",
        f"tran 8n {STOP:g} 0 8n",
        f"wrdata step.txt v({setpoint.CONTROL})",
        ".endc",
    ])


def bias_deck(corner, pad, control):
    """XI's DC level against a small VCTL signal, with VCTL held at control and no swing."""
    return "\n".join([
        common.fixture(corner, pad=pad),
        f"vcontrol {forced.VCTL} 0 dc {control:.6g} ac 1",
        ".control",
        "set num_threads=1",
        "ac dec 20 0.1 10meg",
        "let re = real(v(xi))",
        "let im = imag(v(xi))",
        "wrdata bias_ac.txt re im",
        ".endc",
    ])


def cycle_mean(time, value, start, stop):
    """The value averaged over one period at each point of a uniform grid from start to stop."""
    grid = np.arange(start, stop, SAMPLE)
    width = int(round(1 / (pierce.FS * SAMPLE)))
    smooth = np.convolve(np.interp(grid, time, value), np.ones(width) / width, mode="same")
    keep = slice(width, len(grid) - width)
    return grid[keep], smooth[keep]


def normalised_step(time, difference, start):
    """A step response from its start, divided by its final value, the mean over the last tenth."""
    final = np.mean(difference[time > start + 0.9 * (time[-1] - start)])
    if abs(final) < 1e-9:
        raise RuntimeError("the amplitude step did not move VCTL")
    return time - start, difference / final, float(final)


def response(t, y, omega):
    """Frequency response of a system from its normalised step response, H(jw) = integral of y'(t) e^(-jwt)."""
    slope = np.gradient(y, t)
    return np.array([np.trapezoid(slope * np.exp(-1j * w * t), t) for w in omega])


def resistance_slope(y, gm):
    """d(-Re(Zc)) / d ln Gm of a network at gm."""
    delta = 1e-3
    return (-pierce.zc_with_gm(*y, gm * (1 + delta)).real + pierce.zc_with_gm(*y, gm * (1 - delta)).real) / (2 * delta)


def envelope(per_log_amplitude, per_control, control_per_log, ratio=1.0):
    """The envelope's pole sigma and the gain K of the loop K / (s + sigma) before the regulator's
    dynamics, from the slopes of -Re(Zc) with ln A and with VCTL, VCTL's slope with ln A on the
    law, and a code's ratio of network slopes. A pole at or below zero means that the levels did
    not settle."""
    sigma = -ratio * per_log_amplitude / (2 * pierce.LM)
    if sigma <= 0:
        raise RuntimeError(f"-Re(Zc) does not fall with amplitude at a fixed VCTL ({per_log_amplitude:.3g} ohm)")
    return sigma, ratio * per_control * -control_per_log / (2 * pierce.LM)


def phase_margin(omega, loop):
    """Phase margin in degrees where the loop gain falls through unity, and that frequency."""
    above = np.flatnonzero(np.abs(loop) >= 1)
    if len(above) == 0 or above[-1] == len(omega) - 1:
        raise RuntimeError("the loop gain does not fall through unity inside the scan")
    crossover = above[-1]
    phase = np.unwrap(np.angle(loop))
    return 180 + float(np.degrees(phase[crossover])), float(omega[crossover])


def main():
    corner = spice.Corner()
    pad = common.pad_cell(corner)

    # static law
    amplitude, _, near, controls, sweep = setpoint.solve(corner)
    control = float(np.interp(amplitude, near, controls))
    control_per_log = float(np.polyfit(np.log(near), controls, 1)[0])
    per_volt = setpoint.log_slope(sweep, control)
    control_step = CURRENT_STEP / per_volt

    # slopes of -Re(Zc)
    gates = [amplitude * factor for factor in AMPLITUDE_FACTORS] + [amplitude]
    currents = network.motional_for_gate(corner, pad, gates)
    held = [control, control, control + control_step]
    text, ends = forced.deck(corner, pad, currents, first_hold=14e-6, hold=9e-6, controls=held, buffer=False)
    spice.run(corner, "loop_forced", text)
    low, high, raised = forced.levels(corner, corner.folder / "forced.txt", currents, ends)
    log_span = np.log(high.gate_volts / low.gate_volts)
    per_log_amplitude = (low.zc.real - high.zc.real) / log_span
    weight = np.log(raised.gate_volts / low.gate_volts) / log_span
    at_control = -(low.zc.real + weight * (high.zc.real - low.zc.real))
    per_control = (-raised.zc.real - at_control) / control_step

    # regulator dynamics
    runs = {}
    for name, step in (("loop_reference", 0.0), ("loop_step", STEP)):
        spice.run(corner, name, step_deck(corner, amplitude, control, step))
        data = spice.table(corner.folder / "step.txt")
        runs[name] = cycle_mean(data[:, 0], data[:, 1], RELEASE, STOP)
    time, reference = runs["loop_reference"]
    t, normalised, final = normalised_step(time, runs["loop_step"][1] - reference, RELEASE)
    omega = np.geomspace(10, 1e7, 600)
    regulator = response(t, normalised, omega)

    spice.run(corner, "loop_bias", bias_deck(corner, pad, control))
    data = spice.table(corner.folder / "bias_ac.txt")
    frequency, bias = data[:, 0], data[:, 1] + 1j * data[:, 3]
    bias = bias / bias[0]
    bias = np.interp(omega, 2 * np.pi * frequency, bias.real) + 1j * np.interp(omega, 2 * np.pi * frequency, bias.imag)

    # loop per code, each network with VCTL held at the set point
    networks = network.admittances(corner, list(CODES), 1e-6, pad=pad, control=control)
    centre = resistance_slope(networks[common.CENTRE], describing.needed_gm(networks[common.CENTRE]))
    for code in CODES:
        ratio = resistance_slope(networks[code], describing.needed_gm(networks[code])) / centre
        sigma, gain = envelope(per_log_amplitude, per_control, control_per_log, ratio)
        loop = gain * regulator * bias / (1j * omega + sigma)
        margin, crossover = phase_margin(omega, loop)
        print(f"phase_margin_deg = {margin:.4g}")
        print(f"crossover_hz = {crossover / (2 * np.pi):.4g}")
        print(f"envelope_sigma_per_s = {sigma:.4g}")
        print(f"loop_dc_gain = {gain / sigma:.4g}")
    print(f"regulator_gain = {-per_volt * control_per_log:.4g}")
    print(f"control_per_log_amplitude_law_v = {control_per_log:.4g}")
    print(f"control_per_log_amplitude_step_v = {final / np.log(1 + STEP):.4g}")
    print(f"neg_re_per_log_amplitude_ohm = {per_log_amplitude:.4g}")
    print(f"neg_re_per_control_ohm_per_v = {per_control:.4g}")
    print(f"held_na = {max(abs(level.held_amperes) for level in (low, high)) * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
