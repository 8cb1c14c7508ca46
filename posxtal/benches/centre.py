"""Closed loop at one trim code, the centre code unless one is given: the motional current is
stepped until the circuit's fundamental -Re(Zc) equals Rs, with the regulator settled and CLK
loaded."""

import argparse
import sys

from .. import spice
from . import common, forced

GATE_LEVELS = (0.13, 0.16, 0.19, 0.22, 0.27)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, default=common.CENTRE)
    code = parser.parse_args().code
    corner = spice.Corner()
    pad = common.pad_capacitance(corner)
    currents = [forced.motional_for_gate(volts) for volts in GATE_LEVELS]
    text, ends = forced.deck(corner, pad, currents, first_hold=50e-6, hold=25e-6, code=code)
    spice.run(corner, "centre", text)
    found = forced.levels(corner, corner.folder / "forced.txt", currents, ends)
    for level in found:
        print(f"level_gate_mv = {level.gate_volts * 1e3:.4g}")
        print(f"level_neg_re_ohm = {-level.zc.real:.4g}")
    point = forced.crossing(found)
    print(f"amplitude_mv = {point['gate_volts'] * 1e3:.4g}")
    print(f"core_current_ua = {point['core_amperes'] * 1e6:.4g}")
    print(f"supply_current_ua = {point['supply_amperes'] * 1e6:.4g}")
    print(f"min_vds_mv = {point['min_drain_volts'] * 1e3:.4g}")
    print(f"gate_dc_mv = {point['gate_dc_volts'] * 1e3:.4g}")
    print(f"drain_dc_mv = {point['drain_dc_volts'] * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
