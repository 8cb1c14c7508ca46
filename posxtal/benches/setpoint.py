"""The regulator's set point at one corner: the gate amplitude at which the regulated core draws
its budget current, and VCTL there. The gain stage and the regulator run alone, XI driven by a
10 MHz sine on its DC level and XO held at its own, each level settled for 36 us. The osc bench
starts the crystal at this amplitude with VCTL preset."""

import numpy as np

from .. import pierce, spice

LEVELS = tuple(np.round(np.arange(0.14, 0.2401, 0.005), 3))
# the benches that only need a starting point take every other level, settled for less time
COARSE_LEVELS = LEVELS[::2]
BUDGET_AMPERES = 8e-6
GATE_DC = 0.38
DRAIN_DC = 0.5


def deck(corner, levels=LEVELS, settle=36e-6):
    control = [
        "set num_threads=1",
        "op",
        "let threshold = @n.xreg.xmnr.nsg13_lv_nmos[ids] / 1u",
        "let startup = -i(vddg) * 1e6",
        'echo "setpoint_threshold_ratio = $&threshold"',
        'echo "setpoint_startup_ua = $&startup"',
    ]
    for level in levels:
        control += [
            f"alter @vxi[sin] = [ {GATE_DC} {level} {pierce.FS:.7g} 0 0 0 ]",
            f"tran 8n {settle + 4e-6:g} 0 8n",
            f"meas tran core avg i(vddg) from={settle:g} to={settle + 4e-6:g}",
            f"meas tran control avg v(vctl) from={settle:g} to={settle + 4e-6:g}",
            f'echo "setpoint_level = {level}"',
            'echo "setpoint_core = $&core"',
            'echo "setpoint_vctl = $&control"',
        ]
    return "\n".join([
        f".param vdd={corner.vdd:.4g}",
        "vdd vdd 0 {vdd}",
        "vddg vddg 0 {vdd}",
        "ib 0 ibias dc 1u",
        "rib ibias 0 100meg",
        "xgain vddg 0 ibias vctl xi xo nb posxtal_gain",
        "xreg vdd 0 nb xi vctl posxtal_reg",
        f"vxo xo 0 dc {DRAIN_DC}",
        f"vxi xi 0 dc {GATE_DC} sin({GATE_DC} 0 {pierce.FS:.7g} 0 0 0)",
        ".option reltol=1e-4 method=trap",
        ".control", *control, ".endc",
    ])


def bracket(currents, budget=BUDGET_AMPERES):
    """Index k of the two levels k and k + 1 between which the core current falls through budget."""
    for k in range(len(currents) - 1):
        if currents[k] >= budget > currents[k + 1]:
            return k
    raise ValueError(f"the core current does not fall through {budget * 1e6:.3g} uA over the levels")


def crossing(levels, currents, controls, budget=BUDGET_AMPERES):
    """Amplitude where the core current falls through budget, and VCTL there."""
    levels, currents, controls = (np.asarray(v, dtype=float) for v in (levels, currents, controls))
    if len(levels) < 2 or not (len(levels) == len(currents) == len(controls)) or np.any(currents <= 0):
        raise ValueError("set point needs two or more levels with a positive core current each")
    k = bracket(currents, budget)
    weight = np.log(currents[k] / budget) / np.log(currents[k] / currents[k + 1])
    return (float(levels[k] + weight * (levels[k + 1] - levels[k])),
            float(controls[k] + weight * (controls[k + 1] - controls[k])))


def read(found, levels):
    """Levels, core currents and VCTL from the values of a set-point run of these levels."""
    found_levels, currents, controls = (found.get(name, []) for name in ("setpoint_level", "setpoint_core", "setpoint_vctl"))
    if not len(found_levels) == len(currents) == len(controls) == len(levels):
        raise RuntimeError(f"set point: expected {len(levels)} levels, got {len(currents)}")
    return np.array(found_levels), -np.array(currents), np.array(controls)


def curve(corner, levels=COARSE_LEVELS, settle=26e-6):
    """Levels, core currents and VCTL of a set-point run."""
    return read(spice.values(spice.run(corner, "setpoint", deck(corner, levels, settle))), levels)


def gain(levels, currents, budget=BUDGET_AMPERES):
    """The regulator's DC gain G, d ln I / d ln A, between the two levels around budget."""
    levels, currents = np.asarray(levels, dtype=float), np.asarray(currents, dtype=float)
    k = bracket(currents, budget)
    return float(-np.log(currents[k + 1] / currents[k]) / np.log(levels[k + 1] / levels[k]))


def predict(corner, fine=True):
    """Set-point amplitude, VCTL there, and a function giving VCTL at any amplitude of the run.

    The regulator's gain of 30 or more doubles the core current for 2% of amplitude, so a
    crystal started from the coarse run's prediction is rarely sustained at first. Mismatch
    samples, which judge only duty cycle and amplitude, take the coarse run all the same."""
    levels, currents, controls = curve(corner, LEVELS, 36e-6) if fine else curve(corner)
    amplitude, control = crossing(levels, currents, controls)
    return amplitude, control, lambda volts: float(np.interp(volts, levels, controls))
