"""Regulated amplitude and crystal drive for every trim code, by describing function.

A forced-sine run at the centre code gives the regulated core's fundamental Gm against the gate
amplitude, with VCTL held at each level on the regulator's static law and the buffer's supply off.
Each code's two-port network at the regulated bias then gives the Gm that -Re(Zc) = Rs needs, and
so the amplitude where they meet."""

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


def regulated_gm(networks, found):
    """Amplitudes and effective Gm of the levels, from the lowest up to the last whose Gm is defined
    and still falling. Further out -Re(Zc) lies near the network's own loss, where no Gm matches."""
    pairs = []
    for level in found:
        gm = effective_gm(networks[common.CENTRE], level.zc)
        if gm is None or (pairs and gm >= pairs[-1][1]):
            break
        pairs.append((level.gate_volts, gm))
    if len(pairs) < 2:
        raise RuntimeError(f"fewer than two levels give a falling regulated Gm: {pairs}")
    amplitudes, gm = (np.array(v) for v in zip(*pairs))
    return amplitudes, gm


def gm_curve(amplitudes, gm):
    """The regulated Gm as a function of amplitude, interpolated in its logarithm between the
    levels and refused outside them, and the range to search it over."""
    amplitudes, gm = np.asarray(amplitudes, dtype=float), np.asarray(gm, dtype=float)
    if len(amplitudes) < 2:
        raise ValueError("the regulated Gm needs two levels or more")
    logs = np.log(gm)

    def gm_of_amplitude(volts):
        return float(np.exp(measure.bounded_interp(volts, amplitudes, logs)))

    return gm_of_amplitude, float(np.min(amplitudes)), float(np.max(amplitudes))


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

    scale = centre["core_amperes"] / network.startup_current(corner, pad)
    networks = network.admittances_by_bits(corner, list(common.CODES), 1e-6 * scale, pad=pad)

    amplitudes, gm = regulated_gm(networks, found)

    gm_of_amplitude, low, high = gm_curve(amplitudes, gm)

    level_amplitudes = [level.gate_volts for level in found]
    level_drains = [level.min_drain_volts for level in found]
    ut = thermal_voltage(corner.temp)
    for code in common.CODES:
        y = networks[code]
        needed = describing.needed_gm(y)
        volts = describing.crossing(gm_of_amplitude, needed, low, high)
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
