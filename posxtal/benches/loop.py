"""Phase margin of the amplitude loop at codes 0, 16 and 31.

We linearise the envelope at each code's regulated point. The crystal envelope is a pole at
sigma, from the slope of -Re(Zc) with amplitude at a fixed bias. The regulator is its static
slope dI/dA from the forced-sine levels, times its own dynamics, which we take from the core
current's response to the step into the level nearest the regulated amplitude."""

import sys

import numpy as np

from .. import describing, pierce, spice
from . import common, forced, network, regulation

CODES = (0, 16, 31)
HOLD = 30e-6
# levels relative to the set point, wider than the held benches' since the regulator is free here
LEVEL_FACTORS = (0.96, 0.98, 1.0, 1.02, 1.04)


def step_response(time, current, start, end):
    """Normalised response of the core current over one level, and its time axis from the step."""
    inside = (time >= start) & (time <= end)
    t, y = time[inside] - start, current[inside]
    final = np.mean(y[t > (end - start) * 0.9])
    initial = y[0]
    if abs(final - initial) < 1e-12:
        raise RuntimeError("the level step did not move the core current")
    return t, (y - initial) / (final - initial)


def response(t, y, omega):
    """Frequency response of a system from its normalised step response, H(jw) = integral of y'(t) e^(-jwt)."""
    slope = np.gradient(y, t)
    return np.trapezoid(slope * np.exp(-1j * omega * t), t)


def main():
    corner = spice.Corner()
    pad = common.pad_capacitance(corner)
    _, currents, controls = forced.levels_around(corner, pad, LEVEL_FACTORS)
    text, ends = forced.deck(corner, pad, currents, first_hold=40e-6, hold=HOLD, controls=controls)
    spice.run(corner, "loop_forced", text)
    found = forced.levels(corner, corner.folder / "forced.txt", currents, ends)
    centre = forced.crossing(found)
    scale = centre["core_amperes"] / network.startup_current(corner, pad)
    networks = network.admittances(corner, list(CODES), 1e-6 * scale, pad_farads=pad)

    amplitudes, gm = regulation.regulated_gm(networks, found)
    gm_of_amplitude, low, high = regulation.gm_curve(amplitudes, gm)
    core = np.interp(amplitudes, [level.gate_volts for level in found], [level.core_amperes for level in found])
    data = spice.table(corner.folder / "forced.txt")
    time, idd = data[:, 0], -data[:, 5]

    for code in CODES:
        y = networks[code]
        needed = describing.needed_gm(y)
        volts = describing.crossing(gm_of_amplitude, needed, low, high)
        index = int(np.clip(np.searchsorted(amplitudes, volts), 1, len(amplitudes) - 1))
        current = float(np.interp(volts, amplitudes, core))
        slope_current = -(core[index] - core[index - 1]) / (amplitudes[index] - amplitudes[index - 1])
        slope_gm = (gm[index] - gm[index - 1]) / (amplitudes[index] - amplitudes[index - 1])
        # weak inversion: Gm grows in proportion to the bias current at a fixed amplitude
        gm_per_current = needed / current
        gm_per_amplitude = slope_gm + gm_per_current * slope_current
        delta = needed * 1e-3
        resistance_slope = (-pierce.zc_with_gm(*y, needed + delta).real + pierce.zc_with_gm(*y, needed - delta).real) / (2 * delta)
        sigma = -volts / (2 * pierce.LM) * resistance_slope * gm_per_amplitude
        gain = volts / (2 * pierce.LM) * resistance_slope * gm_per_current * slope_current

        t, normalised = step_response(time, idd, ends[index - 1], ends[index])
        omega = np.geomspace(1, 1e7, 400)
        loop = np.array([gain * response(t, normalised, w) / (1j * w + sigma) for w in omega])
        above = np.flatnonzero(np.abs(loop) >= 1)
        if len(above) == 0 or above[-1] == len(omega) - 1:
            raise RuntimeError(f"code {code}: the loop gain does not cross unity inside the scan")
        crossover = above[-1]
        margin = 180 + np.degrees(np.angle(loop[crossover]))
        print(f"phase_margin_deg = {margin:.4g}")
        print(f"crossover_hz = {omega[crossover] / (2 * np.pi):.4g}")
        print(f"envelope_sigma_per_s = {sigma:.4g}")
        print(f"regulator_gain = {slope_current * volts / current:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
