"""Regulated point at one trim code, the centre code unless one is given: the motional current is
stepped through levels around the set point until the circuit's fundamental -Re(Zc) equals Rs,
with CLK loaded. VCTL is held at each level on the regulator's static law from the set-point run,
and the held source's current shows how far the free regulator would be from rest there."""

import argparse
import os
import sys

from .. import spice
from . import common, forced

# levels relative to the set point, which is found within about 1% with VCTL held; the
# regulator's gain near 90 moves the core current by a factor near 2.5 over 1% of amplitude
LEVEL_FACTORS = (0.99, 1.0, 1.01)
# Mismatch samples draw the same devices in the set-point run as here. They judge the amplitude
# alone, so they run with the buffer's supply off and take levels wider apart.
SAMPLE_FACTORS = (0.98, 1.0, 1.02)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, default=common.CENTRE)
    parser.add_argument("--amplitude-only", action="store_true",
                        help="judge the amplitude alone, with the buffer's supply off, as in samples")
    arguments = parser.parse_args()
    code = arguments.code
    corner = spice.Corner()
    pad = common.pad_cell(corner)
    amplitude_only = bool(os.environ.get("SIGNOFF_SEED")) or arguments.amplitude_only
    factors = SAMPLE_FACTORS if amplitude_only else LEVEL_FACTORS
    _, currents, controls = forced.levels_around(corner, pad, factors, code=code)
    text, ends = forced.deck(corner, pad, currents, first_hold=14e-6, hold=14e-6, controls=controls, code=code,
                             buffer=not amplitude_only)
    spice.run(corner, "centre", text)
    found = forced.levels(corner, corner.folder / "forced.txt", currents, ends)
    for level in found:
        print(f"level_gate_mv = {level.gate_volts * 1e3:.4g}")
        print(f"level_neg_re_ohm = {-level.zc.real:.4g}")
        print(f"level_held_na = {level.held_amperes * 1e9:.4g}")
        print(f"level_preset_na = {level.preset_amperes * 1e9:.4g}")
    point = forced.crossing(found)
    print(f"amplitude_mv = {point['gate_volts'] * 1e3:.4g}")
    print(f"core_current_ua = {point['core_amperes'] * 1e6:.4g}")
    if not amplitude_only:
        print(f"supply_current_ua = {point['supply_amperes'] * 1e6:.4g}")
    print(f"min_vds_mv = {point['min_drain_volts'] * 1e3:.4g}")
    print(f"gate_dc_mv = {point['gate_dc_volts'] * 1e3:.4g}")
    print(f"drain_dc_mv = {point['drain_dc_volts'] * 1e3:.4g}")
    print(f"held_na = {point['held_amperes'] * 1e9:.4g}")
    print(f"preset_na = {point['preset_amperes'] * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
