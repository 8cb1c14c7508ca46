"""Pulling at the centre code and the critical bias, at both ends of the supply range."""

import copy
import sys

from .. import pierce, spice
from . import common, zc

SUPPLIES = (1.08, 1.32)


def pulling_at(corner, name):
    _, zc_critical = zc.critical(corner, [common.CENTRE], common.pad_cell(corner), name)[common.CENTRE]
    return pierce.pulling_ppm(zc_critical.imag)


def main():
    corner = spice.Corner()
    pulling = []
    for volts in SUPPLIES:
        at = copy.copy(corner)
        at.vdd = volts
        pulling.append(pulling_at(at, f"supply_{volts:g}"))
        print(f"pulling_ppm = {pulling[-1]:.5g}")
    print(f"supply_pulling_ppm = {abs(pulling[1] - pulling[0]):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
