"""Closed loop at one trim code, the centre code unless one is given: the motional current is
stepped until the circuit's fundamental -Re(Zc) equals Rs, with the regulator settled and CLK
loaded."""

import argparse
import os
import sys

from .. import spice
from . import common, forced

# levels relative to the set point; the regulator's gain of 30 or more moves the core current by
# a factor near e over 3% of amplitude, so the crossing lies well inside them
LEVEL_FACTORS = (0.96, 0.98, 1.0, 1.02, 1.04)
# Mismatch samples start from the coarse set point, which reads about 3% high because its
# levels settle for only 26 us, and take three wider levels below it.
SAMPLE_FACTORS = (0.92, 0.96, 1.0)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, default=common.CENTRE)
    code = parser.parse_args().code
    corner = spice.Corner()
    pad = common.pad_capacitance(corner)
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    factors = SAMPLE_FACTORS if sample else LEVEL_FACTORS
    _, currents, controls = forced.levels_around(corner, pad, factors, code=code, fine=not sample)
    text, ends = forced.deck(corner, pad, currents, first_hold=30e-6, hold=20e-6, code=code, controls=controls)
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
