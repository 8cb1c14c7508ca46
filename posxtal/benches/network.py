"""Two-port parameters of the circuit at the crystal pins, per trim code, from .ac."""

import numpy as np

from .. import describing, spice
from . import common


# KLU first, then the sparse solver at a looser reltol for a deck whose operating point failed
SOLVERS = ("reltol=1e-4", "reltol=1e-3 sparse")


def deck(corner, codes, ibias, pad=None, solver=SOLVERS[0], control=None):
    """The .ac deck of the codes' two-ports. With control given, VCTL is held there, so the gain
    device carries the current that the regulator would set with IBIAS at its own value."""
    hold = [] if control is None else [f"vhold xdut.xcore.vctl 0 dc {control:.6g}"]
    lines = ["set num_threads=1"]
    for code in codes:
        lines += common.trim_alters(corner, code)
        for source in ("inxi", "inxo"):
            other = "inxo" if source == "inxi" else "inxi"
            lines += [
                f"alter @i{source}[acmag] = 1",
                f"alter @i{other}[acmag] = 0",
                "ac lin 1 10meg 10meg",
                "let zr1 = real(v(xi))",
                "let zi1 = imag(v(xi))",
                "let zr2 = real(v(xo))",
                "let zi2 = imag(v(xo))",
                'echo "z_re1 = $&zr1"', 'echo "z_im1 = $&zi1"', 'echo "z_re2 = $&zr2"', 'echo "z_im2 = $&zi2"',
            ]
    return "\n".join([common.fixture(corner, ibias=ibias, pad=pad), *hold,
                      "iinxi 0 xi dc 0 ac 1", "iinxo 0 xo dc 0 ac 0",
                      f".option {solver}", ".control", *lines, ".endc"])


def run_with_fallback(corner, name, make_deck):
    """Runs the deck that make_deck gives for the first of SOLVERS, and for the second where that fails.

    At -40 C with mismatch the operating point at a low IBIAS failed with KLU in one sample of
    four. The sparse solver at a reltol of 1e-3 converged in every such deck and gives the same
    figures at tt, but it is slower, so it runs only where KLU has failed."""
    try:
        return spice.run(corner, name, make_deck(SOLVERS[0]))
    except RuntimeError:
        return spice.run(corner, f"{name}_sparse", make_deck(SOLVERS[1]))


def admittances(corner, codes, ibias, name="network", pad=None, control=None):
    """{code: (y11, y12, y21, y22)} at 10 MHz, with VCTL held at control where it is given."""
    text = run_with_fallback(corner, name, lambda solver: deck(corner, codes, ibias, pad, solver=solver, control=control))
    found = spice.values(text)
    z1 = np.array(found["z_re1"]) + 1j * np.array(found["z_im1"])
    z2 = np.array(found["z_re2"]) + 1j * np.array(found["z_im2"])
    if len(z1) != 2 * len(codes):
        raise RuntimeError(f"expected {2 * len(codes)} .ac points, got {len(z1)}")
    result = {}
    for index, code in enumerate(codes):
        # column k holds the pin voltages for a unit current into pin k
        z = np.array([[z1[2 * index], z1[2 * index + 1]], [z2[2 * index], z2[2 * index + 1]]])
        y = np.linalg.inv(z)
        result[code] = (y[0, 0], y[0, 1], y[1, 0], y[1, 1])
    return result


def admittances_by_bits(corner, codes, ibias, name="network", pad=None, control=None):
    """{code: (y11, y12, y21, y22)} at 10 MHz from code 0 and the five one-bit codes.

    The banks are shunt admittances at the pins, and each branch's switch and plate hold depend
    on its own bit alone, so a code's network is code 0's plus each set bit's change from it."""
    bits = [1 << bit for bit in range(5)]
    measured = admittances(corner, [0, *bits], ibias, name=name, pad=pad, control=control)
    base = np.array(measured[0])
    result = {}
    for code in codes:
        y = base + sum(np.array(measured[bit]) - base for bit in bits if code & bit)
        result[code] = tuple(complex(value) for value in y)
    return result


def motional_for_gate(corner, pad, gate_volts, code=common.CENTRE, name="motional_network"):
    """Motional current amplitudes that give these gate amplitudes at a code, from the network at
    about the regulated bias with the gain device's Gm at the crossing."""
    y = admittances(corner, [code], 0.15e-6, name=name, pad=pad)[code]
    needed = describing.needed_gm(y)
    z = np.linalg.inv(np.array([[y[0], y[1]], [y[1] + needed, y[3]]]))
    return [volts / abs(z[0, 0] - z[0, 1]) for volts in gate_volts]
