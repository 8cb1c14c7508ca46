"""Describing-function view of the regulated oscillator.

The gain device's fundamental transconductance Gm(A, I0) falls as the gate amplitude A
grows at a fixed mean current I0. The regulator sets I0 from A. The oscillator settles
where the network's -Re(Zc), with Gm in place of the small-signal gm, equals Rs.
"""

import numpy as np
from scipy import optimize, special

from . import pierce


def weak_inversion_gm(amplitude, mean_current, slope_factor, thermal_voltage):
    """Gm of an exponential device driven by a sine: (I0/nUT) 2 I1(x) / (x I0(x)), x = A/nUT."""
    x = np.asarray(amplitude, dtype=float) / (slope_factor * thermal_voltage)
    ratio = np.where(x > 1e-9, 2 * special.i1e(x) / np.where(x > 1e-9, x, 1) / special.i0e(x), 1.0)
    return mean_current / (slope_factor * thermal_voltage) * ratio


def needed_gm(y, rs=pierce.RS, gm_high=20e-3):
    """Smallest Gm at which -Re(Zc) reaches rs, for the two-port y = (y11, y12, y21, y22)."""

    def excess(gm):
        return -pierce.zc_with_gm(*y, gm).real - rs

    grid = np.geomspace(1e-6, gm_high, 200)
    values = [excess(gm) for gm in grid]
    for low, high, v_low, v_high in zip(grid, grid[1:], values, values[1:]):
        if v_low < 0 <= v_high:
            return optimize.brentq(excess, low, high, xtol=1e-12)
    raise ValueError(f"-Re(Zc) never reaches {rs} ohm below Gm = {gm_high} S")


def crossing(gm_of_amplitude, gm_needed, low, high):
    """Amplitude at which the regulated Gm falls to gm_needed, searched between low and high."""

    def excess(amplitude):
        return gm_of_amplitude(amplitude) - gm_needed

    grid = np.linspace(low, high, 60)
    values = [excess(a) for a in grid]
    for a0, a1, v0, v1 in zip(grid, grid[1:], values, values[1:]):
        if v0 >= 0 > v1:
            return optimize.brentq(excess, a0, a1, xtol=1e-6)
    raise ValueError(f"the regulated Gm does not cross {gm_needed:.3g} S between {low} and {high} V")
