"""A supply step while the oscillator runs, on the envelope model at the centre code.

The model is fitted twice at this corner's process and temperature: at the corner's supply and
at the far end of 1.08 to 1.32 V (1.08 V from the typical 1.2 V). It settles at the corner's
supply, steps to the other end, and steps back. Across each step the crystal's motional
current, the source current and XI's absolute DC level are kept, and the bench prints the
envelope's step, its least and greatest value and its settling time to within 2%."""

import sys

from .. import model, spice
from . import common, startup, trim_step

SUPPLIES = (1.08, 1.32)
SEGMENT = 50e-3


def other_supply(volts):
    """The end of the supply range farther from volts, the lower one at equal distance."""
    return max(SUPPLIES, key=lambda end: (round(abs(end - volts), 6), -end))


def at_supply(corner, volts):
    """The corner at another supply, in a folder of its own under a copy of signoff's header."""
    return common.corner_with(corner, f"supply_{round(volts * 1000)}", r"^\.param vdd=.*$", f".param vdd={volts:.4g}",
                              "supply", vdd=volts)


def fitted(corner, prefix):
    """The model's parameters and XI's level with no swing at the start-up current."""
    pad = common.pad_cell(corner)
    result = startup.fit(corner, pad)
    startup.print_parameters(result, prefix)
    gate = startup.startup_state(corner, pad)[1]
    print(f"{prefix}startup_gate_mv = {gate * 1e3:.5g}")
    return result.parameters, gate


def main():
    corner = spice.Corner()
    other = at_supply(corner, other_supply(corner.vdd))
    labels = [f"{round(volts * 1000)}" for volts in (corner.vdd, other.vdd, corner.vdd)]

    own, own_gate = fitted(corner, f"supply_{labels[0]}_")
    far, far_gate = fitted(other, f"supply_{labels[1]}_")
    segments = [model.Segment(own, SEGMENT, own_gate), model.Segment(far, SEGMENT, far_gate),
                model.Segment(own, SEGMENT, own_gate)]
    return trim_step.report("supply", labels, segments, corner.folder)


if __name__ == "__main__":
    sys.exit(main())
