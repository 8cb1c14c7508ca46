"""Circuit impedance Zc at 10 MHz for every trim code: -Re(Zc) at the start-up bias, and the
pulling at the critical bias, where the gain device's Gm just gives -Re(Zc) = Rs.

Both passes take each pad as its capacitance measured at this corner, because the operating point
with both pad cells in does not converge at ss_hot."""

import sys

import numpy as np

from .. import describing, pierce, spice
from . import common, network

# IBIAS scale that puts the core near its regulated current
NETWORK_SCALE = 0.15


def ac_lines(tag):
    return [
        "ac lin 1 10meg 10meg",
        "let zr = real(v(xi) - v(xo))",
        "let zi = imag(v(xi) - v(xo))",
        f'echo "{tag}_re = $&zr"',
        f'echo "{tag}_im = $&zi"',
    ]


def startup_deck(corner, pad, solver=network.SOLVERS[0]):
    control = ["set num_threads=1"]
    for code in common.CODES:
        control += common.trim_alters(corner, code) + ac_lines("startup")
    control += common.trim_alters(corner, common.CENTRE) + [
        "op",
        "let level_xi = v(xi)",
        "let level_xo = v(xo)",
        "alter vxa dc = $&level_xi",
        "alter vxb dc = $&level_xo",
        "ac lin 1 1 1",
        "let rb = 1m / abs(i(vxa)) / 1e6",
        'echo "rbias_startup_mohm = $&rb"',
    ]
    return "\n".join([common.fixture(corner, pad=pad), "iac xo xi dc 0 ac 1", common.rbias_probe(),
                      f".option {solver}", ".control", *control, ".endc"])


def critical(corner, codes, pad, name="zc_network"):
    """Per code, the transconductance that makes -Re(Zc) equal Rs and Zc there.

    We take each code's two-port network at a bias near the regulated one and replace the gain
    device's small-signal gm by the Gm that the crossing needs. Scaling IBIAS down to the
    critical bias instead fails at ff_hot, where leakage keeps the core above it at code 0."""
    networks = network.admittances(corner, codes, NETWORK_SCALE * 1e-6, name=name, pad=pad)
    result = {}
    for code in codes:
        needed = describing.needed_gm(networks[code])
        result[code] = (needed, pierce.zc_with_gm(*networks[code], needed))
    return result


def main():
    corner = spice.Corner()
    pad = common.pad_cell(corner)
    found = spice.values(network.run_with_fallback(corner, "zc_startup", lambda solver: startup_deck(corner, pad, solver)))
    startup = np.array(found["startup_re"]) + 1j * np.array(found["startup_im"])
    if len(startup) != 32:
        raise RuntimeError(f"expected 32 start-up points, got {len(startup)}")

    found_critical = critical(corner, list(common.CODES), pad)
    critical_zc = np.array([found_critical[code][1] for code in common.CODES])
    needed = [found_critical[code][0] for code in common.CODES]

    for code in common.CODES:
        print(f"neg_re_ohm = {-startup[code].real:.4g}")
    # pulling per code at the critical bias, and at the centre code its move from start-up
    pulling = pierce.pulling_ppm(critical_zc.imag)
    startup_pulling = pierce.pulling_ppm(startup.imag)
    for code in common.CODES:
        print(f"pulling_ppm = {pulling[code]:.5g}")
    print(f"centre_pulling_ppm = {pulling[common.CENTRE]:.5g}")
    print(f"centre_startup_shift_ppm = {startup_pulling[common.CENTRE] - pulling[common.CENTRE]:.4g}")

    trim = pierce.trim_figures(pulling)
    print(f"trim_range_ppm = {trim['range']:.4g}")
    print(f"trim_max_step_ppm = {trim['max_step']:.4g}")
    print(f"trim_monotonic = {trim['monotonic']}")

    startup_trim = pierce.trim_figures(startup_pulling)
    print(f"startup_trim_range_ppm = {startup_trim['range']:.4g}")
    print(f"startup_trim_max_step_ppm = {startup_trim['max_step']:.4g}")
    print(f"critical_gm_us = {min(needed) * 1e6:.4g}")
    print(f"critical_gm_us = {max(needed) * 1e6:.4g}")
    print(f"rbias_startup_mohm = {spice.one(found, 'rbias_startup_mohm'):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
