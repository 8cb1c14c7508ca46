"""Regulated amplitude and crystal drive for every trim code, by describing function.

A forced-sine run at the centre code gives the regulated core's fundamental Gm against the gate
amplitude, with VCTL held at each level on the regulator's static law and the buffer's supply off.
Each level's two-port networks, taken at that level's own core current, turn its Gm into every
code's -Re(Zc) there, and each code regulates where its -Re(Zc) falls through Rs."""

import sys

import numpy as np
from scipy import optimize

from .. import describing, measure, pierce, spice
from . import common, forced, network

# Levels relative to the set point. The codes' crossings spread over ln(I31/I0)/G of amplitude,
# near 4% at ff_hot where G is lowest, and every crossing must lie inside the levels.
LEVEL_FACTORS = (0.97, 0.98, 0.99, 1.0, 1.01, 1.02, 1.03)
BOLTZMANN_OVER_CHARGE = 8.617333e-5


def effective_gm(y, zc):
    """The Gm below the network's optimum that makes -Re(Zc) equal the measured one, or None
    where the measured value lies below what the network gives with no Gm at all."""

    def neg_re(log_gm):
        return -pierce.zc_with_gm(*y, np.exp(log_gm)).real

    grid = np.linspace(np.log(1e-8), np.log(20e-3), 400)
    values = np.array([neg_re(g) for g in grid])
    peak = int(np.argmax(values))
    target = -zc.real
    if target <= values[0]:
        return None
    if target >= values[peak]:
        raise RuntimeError(f"measured -Re(Zc) of {target:.1f} ohm exceeds the network's largest, {values[peak]:.1f} ohm")
    return float(np.exp(optimize.brentq(lambda g: neg_re(g) - target, grid[0], grid[peak])))


def regulated_levels(found, networks_at, rs=pierce.RS):
    """The levels from the lowest up, each as (level, Gm, its networks), the Gm found through the
    centre code's network at the level's own bias. networks_at(index, level) gives a level's
    networks. The list ends at the first level whose Gm is undefined or no longer falling, since
    further out -Re(Zc) lies near the network's own loss, or once every code's -Re(Zc) has fallen
    below rs, since the levels beyond would be taken at ever lower currents for nothing."""
    usable = []
    for index, level in enumerate(found):
        by_code = networks_at(index, level)
        gm = effective_gm(by_code[common.CENTRE], level.zc)
        if gm is None or (usable and gm >= usable[-1][1]):
            break
        usable.append((level, gm, by_code))
        if len(usable) > 1 and all(-pierce.zc_with_gm(*y, gm).real < rs for y in by_code.values()):
            break
    if len(usable) < 2:
        raise RuntimeError(f"fewer than two levels give a falling regulated Gm: {[(u[0].gate_volts, u[1]) for u in usable]}")
    return usable


def code_crossing(code, usable, rs=pierce.RS):
    """The gate amplitude at which a code's -Re(Zc) falls through rs, and the code's network there.

    At each level the code's network at that level's bias takes the level's Gm. Between the two
    levels that enclose the crossing, the amplitude and the network are interpolated linearly in
    -Re(Zc). A code whose -Re(Zc) does not fall through rs within the levels raises."""
    values = [-pierce.zc_with_gm(*by_code[code], gm).real for _, gm, by_code in usable]
    for low, high, v_low, v_high in zip(usable, usable[1:], values, values[1:]):
        if v_low >= rs > v_high:
            weight = (v_low - rs) / (v_low - v_high)
            volts = low[0].gate_volts + weight * (high[0].gate_volts - low[0].gate_volts)
            y = (1 - weight) * np.array(low[2][code]) + weight * np.array(high[2][code])
            return volts, tuple(complex(value) for value in y)
    raise RuntimeError(f"code {code}: -Re(Zc) does not fall through {rs} ohm within the levels "
                       f"({', '.join(f'{value:.1f}' for value in values)} ohm)")


def thermal_voltage(temp_celsius):
    return BOLTZMANN_OVER_CHARGE * (temp_celsius + 273.15)


def main():
    corner = spice.Corner()
    pad = common.pad_cell(corner)
    _, currents, controls = forced.levels_around(corner, pad, LEVEL_FACTORS)
    # levels 1% apart, each settling from the last one's state
    text, ends = forced.deck(corner, pad, currents, first_hold=14e-6, hold=9e-6, controls=controls, buffer=False)
    spice.run(corner, "regulation_forced", text)
    found = forced.levels(corner, corner.folder / "forced.txt", currents, ends)
    centre = forced.crossing(found)

    # Each level's networks with VCTL held at the level's own value, so that the gain device and
    # its load carry the level's current while every other block keeps its bias.
    def networks_at(index, level):
        return network.admittances_by_bits(corner, list(common.CODES), 1e-6, name=f"network_level{index}", pad=pad,
                                           control=controls[index])

    usable = regulated_levels(found, networks_at)

    level_amplitudes = [level.gate_volts for level in found]
    level_drains = [level.min_drain_volts for level in found]
    ut = thermal_voltage(corner.temp)
    for code in common.CODES:
        volts, y = code_crossing(code, usable)
        needed = describing.needed_gm(y)
        y11, y12, _, y22 = y
        z = np.linalg.inv(np.array([[y11, y12], [y12 + needed, y22]]))
        motional = volts / abs(z[0, 0] - z[0, 1])
        drain = measure.bounded_interp(volts, level_amplitudes, level_drains)
        print(f"amplitude_mv = {volts * 1e3:.4g}")
        print(f"drive_uw = {pierce.drive_power(motional) * 1e6:.4g}")
        print(f"min_vds_mv = {drain * 1e3:.4g}")
        print(f"min_vds_ut = {drain / ut:.4g}")
    print(f"centre_core_current_ua = {centre['core_amperes'] * 1e6:.4g}")

    probe = spice.values(spice.run(corner, "rbias_regulated", "\n".join([
        common.fixture(corner, pad=pad), common.rbias_probe(), ".control", "set num_threads=1",
        f"alter vxa dc = {centre['gate_dc_volts']:.4g}", f"alter vxb dc = {centre['drain_dc_volts']:.4g}",
        "ac lin 1 1 1", "let rb = 1m / abs(i(vxa)) / 1e6", 'echo "rbias_regulated_mohm = $&rb"', ".endc"])))
    print(f"rbias_regulated_mohm = {spice.one(probe, 'rbias_regulated_mohm'):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
