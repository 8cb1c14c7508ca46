"""A temperature step while the oscillator runs, on the envelope model at the centre code.

The model is fitted twice at this corner's process and supply: at the corner's temperature and
at the far end of -40 to 85 C. It settles at the corner's temperature, steps to the other end,
and steps back. A die changes its temperature over milliseconds at the fastest, so a step is the
worst case. Across each step the crystal's motional current, the source current and XI's
absolute DC level are kept, and the bench prints the figures of supply_step."""

import sys

from .. import model, spice
from . import common, supply_step, trim_step

TEMPERATURES = (-40.0, 85.0)
SEGMENT = 50e-3


def other_temperature(celsius):
    """The end of the temperature range farther from celsius, the colder one at equal distance."""
    return max(TEMPERATURES, key=lambda end: (round(abs(end - celsius), 6), -end))


def label(celsius):
    """A temperature as part of a figure's name, m for minus."""
    whole = round(celsius)
    return f"m{-whole}" if whole < 0 else f"{whole}"


def at_temperature(corner, celsius):
    """The corner at another temperature, in a folder of its own under a copy of signoff's header."""
    return common.corner_with(corner, f"temperature_{label(celsius)}", r"^\.temp .*$", f".temp {celsius:g}",
                              "temperature", temp=celsius)


def main():
    corner = spice.Corner()
    other = at_temperature(corner, other_temperature(corner.temp))
    labels = [label(celsius) for celsius in (corner.temp, other.temp, corner.temp)]

    own, own_gate = supply_step.fitted(corner, f"temperature_{labels[0]}_")
    far, far_gate = supply_step.fitted(other, f"temperature_{labels[1]}_")
    segments = [model.Segment(own, SEGMENT, own_gate), model.Segment(far, SEGMENT, far_gate),
                model.Segment(own, SEGMENT, own_gate)]
    return trim_step.report("temperature", labels, segments, corner.folder)


if __name__ == "__main__":
    sys.exit(main())
