"""Pierce oscillator equations.

The circuit seen by the crystal's motional branch is a two-port between the gate
(node 1, XI) and the drain (node 2, XO). Its impedance Zc decides start-up
(-Re(Zc) against Rs) and pulling (Im(Zc) against the motional reactance).
"""

import numpy as np

# bench crystal
RS = 50.0
CS = 2e-15
CP = 2e-12
LM = 126.7e-3
FS = 1 / (2 * np.pi * np.sqrt(LM * CS))


def zc_lossless(gm, c1, c2, c3, frequency):
    """Zc of the lossless Pierce circuit (Design of Low Power CMOS Crystal Oscillator
    with Tuning Capacitors, Section II.B), with the gm^2 C3 term kept."""
    s = 2j * np.pi * frequency
    return (gm + s * (c1 + c2)) / (s * s * (c1 * c2 + c1 * c3 + c2 * c3) + s * gm * c3)


def zc_from_y(y11, y12, y21, y22):
    """Impedance between nodes 1 and 2 of a two-port to ground, seen by a branch across them."""
    return (y11 + y22 + y12 + y21) / (y11 * y22 - y12 * y21)


def zc_with_gm(y11, y12, y21, y22, gm_new):
    """Zc after the gain device's small-signal gm is replaced by gm_new.

    The network is reciprocal apart from the gain device, so y21 - y12 is its gm."""
    return zc_from_y(y11, y12, y12 + gm_new, y22)


def critical_gm(c1, c2, c3, frequency, rs=RS):
    """Smallest gm at which the lossless circuit gives -Re(Zc) = rs."""
    w = 2 * np.pi * frequency
    ct2 = c1 * c2 + c1 * c3 + c2 * c3
    # -Re(Zc) = gm C1 C2 / (w^2 Ct^4 + gm^2 C3^2); take the smaller root
    a, b, c = rs * c3 ** 2, -c1 * c2, rs * w ** 2 * ct2 ** 2
    disc = b * b - 4 * a * c
    if disc < 0:
        raise ValueError("no gm reaches that negative resistance")
    return (-b - np.sqrt(disc)) / (2 * a)


def pulling_ppm(zc_imag, frequency=FS, cs=CS):
    """Frequency offset above fs, in ppm, that the reactance Im(Zc) gives the crystal."""
    return -zc_imag * 2 * np.pi * frequency * cs / 2 * 1e6


def load_pulling_ppm(c1, c2, c3, cs=CS):
    """Pulling near critical gm, p = Cs / (2 (C3 + C1 C2 / (C1 + C2)))."""
    return cs / (2 * (c3 + c1 * c2 / (c1 + c2))) * 1e6


def drive_power(current_amplitude, rs=RS):
    """Power dissipated in Rs by a motional current of that amplitude."""
    return rs * current_amplitude ** 2 / 2


def trim_figures(pulling):
    """Range, largest step and monotonicity of the pulling over codes 0 upwards, in ppm.

    Every code step must lower the frequency, so the pulling must fall at each step."""
    pulling = np.asarray(pulling, dtype=float)
    if pulling.ndim != 1 or len(pulling) < 2 or not np.all(np.isfinite(pulling)):
        raise ValueError("trim figures need the pulling of two codes or more")
    steps = -np.diff(pulling)
    return {
        "range": float(pulling[0] - pulling[-1]),
        "max_step": float(np.max(np.abs(steps))),
        "monotonic": int(np.all(steps > 0)),
    }
