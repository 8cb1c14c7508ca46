"""The regulator's set point at one corner: the gate amplitude at which the regulated core draws
its budget current, and VCTL there. The core runs alone, XI driven by a 10 MHz sine on its DC
level and XO held at its own.

Left free, VCTL settles with a time constant near 15 us, and more from the start-up state, so we
hold it with a source instead. A DC sweep gives the VCTL at which the core draws its budget. At
each amplitude the held source's current then settles within a few microseconds, and it is zero
where the free regulator would come to rest. The amplitude at which it is zero with VCTL at the
budget's value is the set point, and two held values at one amplitude give the free VCTL there.

The core is the deck's first instance, as it is in the fixture, so that a mismatch sample draws
the same devices here as in the whole circuit. The regulator bench runs the same search on the
gain stage and regulator schematics, whose device names it probes."""

import numpy as np

from .. import measure, pierce, spice
from . import common

BUDGET_AMPERES = 8e-6
GATE_DC = 0.38
DRAIN_DC = 0.5
SEARCH_LEVELS = (0.14, 0.19, 0.24)
# levels relative to the estimate, which the search gives within a fraction of a percent; the free
# VCTL is found at the same levels, where the OTA's output is still linear
LEVEL_FACTORS = (0.98, 1.0, 1.02)
ROUNDS = 3
CONTROL_STEP = 0.04
SETTLE = 5e-6
WINDOW = 1e-6
CONTROL = "xcore.vctl"


def circuit(corner, held, core=True, gate=None):
    """The circuit of the set-point runs, with VCTL held at held unless it is None. XI is driven by
    gate, a source line, or by a sine source whose amplitude the held runs alter."""
    if core:
        lines, control = ["xcore vdd vddb 0 ibias xi xo clk posxtal_core", common.settled_power_up("xcore.xrbias_")], CONTROL
    else:
        lines, control = ["xgain vdd 0 ibias vctl xi xo nb posxtal_gain", "xreg vdd 0 nb xi vctl posxtal_reg"], "vctl"
    return [
        *lines,
        f".param vdd={corner.vdd:.4g}",
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "ib 0 ibias dc 1u",
        "rib ibias 0 100meg",
        f"vxo xo 0 dc {DRAIN_DC}",
        gate or f"vxi xi 0 dc {GATE_DC} sin({GATE_DC} 0 {pierce.FS:.7g} 0 0 0)",
        *([f"vhold {control} 0 dc {held:.5g}"] if held is not None else []),
        # As in the fixture, plain Newton from zero does not converge on the extracted core. KLU
        # factors its matrix of coupling capacitors nine times faster than the default solver,
        # and trtol at 20 halves the steps for 0.4% in the held current.
        ".option reltol=1e-4 method=trap noopiter klu trtol=20",
    ]


def free_deck(corner):
    """The schematic's operating point with no swing: the threshold current over IBIAS and the
    start-up current."""
    return "\n".join([*circuit(corner, None, core=False), ".control", "set num_threads=1", "op",
                      "let threshold = @n.xreg.xmnr.nsg13_lv_nmos[ids] / 1u",
                      "let startup = -i(vdd) * 1e6",
                      'echo "setpoint_threshold_ratio = $&threshold"',
                      'echo "setpoint_startup_ua = $&startup"', ".endc"])


def sweep_deck(corner, core=True):
    """Core current against held VCTL with no swing."""
    return "\n".join([*circuit(corner, 0.0, core), ".control", "set num_threads=1",
                      f"dc vhold 0 {corner.vdd / 2:.4g} 0.005", "wrdata control_sweep.txt -i(vdd)", ".endc"])


def held_deck(corner, points, core=True):
    """Each (amplitude, VCTL) point settled with VCTL held, and the held source's current."""
    control = ["set num_threads=1"]
    for level, held in points:
        control += [
            f"alter @vxi[sin] = [ {GATE_DC} {level:.5g} {pierce.FS:.7g} 0 0 0 ]",
            f"alter vhold dc = {held:.5g}",
            f"tran 8n {SETTLE + WINDOW:g} 0 8n",
            f"meas tran held avg i(vhold) from={SETTLE:g} to={SETTLE + WINDOW:g}",
            'echo "setpoint_held = $&held"',
        ]
    return "\n".join([*circuit(corner, points[0][1], core), ".control", *control, ".endc"])


def budget_control(controls, currents, budget=BUDGET_AMPERES):
    """VCTL at which the core current rises through budget, interpolated in its logarithm."""
    controls, currents = np.asarray(controls, dtype=float), np.asarray(currents, dtype=float)
    for k in range(len(controls) - 1):
        if 0 < currents[k] <= budget < currents[k + 1]:
            weight = np.log(budget / currents[k]) / np.log(currents[k + 1] / currents[k])
            return float(controls[k] + weight * (controls[k + 1] - controls[k]))
    raise ValueError(f"the core current does not rise through {budget * 1e6:.3g} uA over the VCTL sweep")


def zero_crossing(levels, held):
    """Amplitude where the held source's current falls through zero, linear between two levels."""
    levels, held = np.asarray(levels, dtype=float), np.asarray(held, dtype=float)
    for k in range(len(levels) - 1):
        if held[k] >= 0 > held[k + 1]:
            return float(levels[k] + held[k] / (held[k] - held[k + 1]) * (levels[k + 1] - levels[k]))
    raise ValueError("the held VCTL's current does not fall through zero over the levels")


def free_controls(first, second, step=CONTROL_STEP, base=0.0):
    """VCTL at which the held current would be zero, from currents held at base and base + step."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if np.any(first <= second):
        raise ValueError("the held current does not fall as VCTL rises")
    return base + step * first / (first - second)


def next_estimate(levels, held):
    """A new centre when the levels do not bracket the zero: the straight line through the two
    levels nearest it, kept within one level spacing outside them."""
    levels, held = np.asarray(levels, dtype=float), np.asarray(held, dtype=float)
    order = np.argsort(np.abs(held))[:2]
    (a, b), (i, j) = levels[order], held[order]
    spacing = float(np.max(levels) - np.min(levels)) / (len(levels) - 1)
    guess = a - i * (b - a) / (j - i) if i != j else a
    return float(np.clip(guess, np.min(levels) - spacing, np.max(levels) + spacing))


def held_run(corner, points, name, core=True):
    """The held source's current at each (amplitude, VCTL) point."""
    found = spice.values(spice.run(corner, name, held_deck(corner, points, core)))
    held = np.array(found.get("setpoint_held", []))
    if len(held) != len(points):
        raise RuntimeError(f"set point: expected {len(points)} held points, got {len(held)}")
    return held


def control_sweep(corner, core=True):
    """VCTL values and the core current at each, with no swing."""
    spice.run(corner, "setpoint_sweep", sweep_deck(corner, core))
    data = spice.table(corner.folder / "control_sweep.txt")
    return data[:, 0], data[:, 1]


def log_slope(sweep, at):
    """The core current's logarithmic slope with VCTL, d ln I / d VCTL, over 20 mV either side of at."""
    sweep_controls, sweep_currents = sweep
    inside = (sweep_currents > 0) & (np.abs(sweep_controls - at) <= 0.02)
    return float(np.polyfit(sweep_controls[inside], np.log(sweep_currents[inside]), 1)[0])


def gain(levels, controls, sweep, budget=BUDGET_AMPERES):
    """The regulator's DC gain G, -d ln I / d ln A, at the set point: the free VCTL's slope with
    amplitude times the core current's logarithmic slope with VCTL."""
    at = budget_control(*sweep, budget)
    per_volt = log_slope(sweep, at)
    levels, controls = np.asarray(levels, dtype=float), np.asarray(controls, dtype=float)
    k = int(np.clip(np.searchsorted(-controls, -at), 1, len(levels) - 1))
    slope = (controls[k] - controls[k - 1]) / (levels[k] - levels[k - 1])
    amplitude = levels[k - 1] + (at - controls[k - 1]) / slope
    return float(-per_volt * slope * amplitude)


def solve(corner, core=True, free=True, coarse=False):
    """Set-point amplitude, the budget's VCTL, the levels around the set point with the free VCTL
    at each (none unless free), and the VCTL sweep. A coarse solve stops at the search's crossing,
    which lay within 0.4% of the refined one in every osc run of a whole sign-off."""
    sweep = control_sweep(corner, core)
    control = budget_control(*sweep)
    search = held_run(corner, [(level, control) for level in SEARCH_LEVELS], "setpoint_search", core)
    estimate = zero_crossing(SEARCH_LEVELS, search)
    if coarse:
        if free:
            raise ValueError("a coarse set point has no free VCTL law")
        return estimate, control, list(SEARCH_LEVELS), None, sweep
    for round_number in range(ROUNDS):
        levels = [estimate * factor for factor in LEVEL_FACTORS]
        points = [(level, control) for level in levels] + [(level, control + CONTROL_STEP) for level in levels if free]
        held = held_run(corner, points, f"setpoint_levels_{round_number}", core)
        at_budget, above = held[:len(levels)], held[len(levels):]
        try:
            amplitude = zero_crossing(levels, at_budget)
        except ValueError:
            estimate = next_estimate(levels, at_budget)
            continue
        if not free:
            return amplitude, control, levels, None, sweep
        return amplitude, control, levels, free_controls(at_budget, above, base=control), sweep
    raise RuntimeError(f"set point not bracketed after {ROUNDS} rounds, last estimate {estimate * 1e3:.1f} mV")


def predict(corner, free=True, coarse=False):
    """Set-point amplitude, VCTL there, and a function giving the free VCTL at amplitudes near it
    (none unless free)."""
    amplitude, control, levels, controls, _ = solve(corner, free=free, coarse=coarse)
    if not free:
        return amplitude, control, None
    # The forced benches place their levels around the set point, which lies inside these levels,
    # and the outer ones may fall up to one spacing beyond them.
    return amplitude, control, lambda volts: measure.bounded_interp(volts, levels, controls, extend=1.0)
