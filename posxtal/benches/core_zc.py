"""-Re(Zc) at 10 MHz of the drawn core alone at its start-up bias, its pins loaded by the pad
cells and by cap_cmim capacitors equal to a bank at codes 0 and 31, one figure for each load."""

import os
import sys
from pathlib import Path

from .. import pierce, spice
from . import common

# cap_cmim squares that match one bank's capacitance at 10 MHz at tt (7.09 pF at code 0 and
# 19.14 pF at code 31, from an .ac of posxtal_bank biased at 0.4 V)
BANK_SQUARES = {0: 68.7e-6, 31: 112.9e-6}


# Starts for the operating point, tried in turn. With both pad cells, gmin and source stepping
# fail from some of them at ss_hot, and ngspice's transient fallback then stops with XO near the
# rail at a third of the start-up current, so such a run is not taken.
NODESETS = ((0.4, 0.5), (0.35, 0.6), (0.3, 1.0))
FALLBACK = "source stepping failed"


def deck(corner, side, nodeset):
    return "\n".join([
        f".param vdd={corner.vdd:.4g} vddio={corner.vddio:.4g}",
        "xcore vdd vddb 0 ibias xi xo clk posxtal_core",
        common.settled_power_up("xcore.xrbias_"),
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "vddio vddio 0 {vddio}",
        "ib 0 ibias dc 1u",
        "rib ibias 0 100meg",
        "xpinxi xi 0 vdd vddio pin",
        "xpinxo xo 0 vdd vddio pin",
        f"xbankxi xi 0 cap_cmim w={side:.4g} l={side:.4g} m=1",
        f"xbankxo xo 0 cap_cmim w={side:.4g} l={side:.4g} m=1",
        f"ccp xi xo {pierce.CP:g}",
        "cclk clk 0 100f",
        "iac xo xi dc 0 ac 1",
        f".nodeset v(xi)={nodeset[0]:g} v(xo)={nodeset[1]:g}",
        # KLU factors the extracted coupling capacitors far faster than the default solver
        ".option reltol=1e-4 klu",
        ".control",
        "set num_threads=1",
        "ac lin 1 10meg 10meg",
        "let zr = real(v(xi) - v(xo))",
        'echo "core_zc_re = $&zr"',
        ".endc",
    ])


def main():
    corner = spice.Corner()
    # the pad cells load the pins as a bench part, so their netlist comes from the kit directly
    pads = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_io", "spice", "sg13g2_io.spi")
    if not pads.is_file():
        raise RuntimeError(f"no pad cell netlist at {pads}")
    for code, side in BANK_SQUARES.items():
        for nodeset in NODESETS:
            text = spice.run(corner, f"core_zc_{code}", deck(corner, side, nodeset), includes=[pads])
            if FALLBACK not in text:
                break
        else:
            raise RuntimeError(f"code {code}: the operating point did not converge from any start")
        print(f"neg_re_ohm = {-spice.one(spice.values(text), 'core_zc_re'):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
