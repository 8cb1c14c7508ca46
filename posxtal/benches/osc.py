"""The whole oscillator with the bench crystal, its motional current built up near the predicted
amplitude, then a few hundred cycles of CLK checked for clean rail-to-rail edges and duty cycle.

The DC levels are preset as in the forced-sine benches, by a current into XI toward XS that
stops 3 us before the first counted cycle."""

import os
import sys

import numpy as np

from .. import measure, pierce, spice
from . import common, forced

PREDICTED_GATE_VOLTS = 0.18
PRESET = 8e-6
START = 10e-6
# Mismatch samples judge only the duty cycle, which 50 cycles give as well as 230.
STOP = 15e-6 if os.environ.get("SIGNOFF_SEED") else 33e-6


def deck(corner, pad_farads):
    load = 2 * (14.2e-12 + 0.3e-12) / 2 + 2 * pierce.CP
    kick = 2 * np.pi * pierce.FS * PREDICTED_GATE_VOLTS * load
    return "\n".join([
        common.fixture(corner, crystal_cp=False, pad_farads=pad_farads),
        common.crystal(kick),
        f"vpresetgate presetgate 0 pwl(0 1 {PRESET:g} 1 {PRESET + 1e-8:.8g} 0)",
        forced.preset(),
        ".option reltol=1e-4 method=trap",
        ".control",
        "set num_threads=1",
        "save v(clk) v(xi) v(xo) v(xdut.xbankxi.b0) v(xdut.xbankxi.b1) v(xdut.xbankxi.b2) v(xdut.xbankxi.b3)"
        " v(xdut.xbankxo.b0) v(xdut.xbankxo.b1) v(xdut.xbankxo.b2) v(xdut.xbankxo.b3) i(vdd) i(vddb)",
        f"tran 4n {STOP:g} 0 4n",
        "wrdata osc.txt v(clk) v(xi) v(xo)",
        *[line for bank in ("xi", "xo") for plate in range(4) for line in (
            f"meas tran low min v(xdut.xbank{bank}.b{plate}) from={START:g} to={STOP:g}",
            'echo "open_plate_min_v = $&low"')],
        f"meas tran core_current avg i(vdd) from={STOP - 2e-6:g} to={STOP:g}",
        ".endc",
    ])


def main():
    corner = spice.Corner()
    pad = common.pad_capacitance(corner)
    found = spice.values(spice.run(corner, "osc", deck(corner, pad)))
    data = spice.table(corner.folder / "osc.txt")
    time, clock, gate = data[:, 0], data[:, 1], data[:, 3]

    cycles = measure.clean_cycles(time, clock, 0.0, corner.vdd, 1 / pierce.FS, START, tolerance=0.1)
    print(f"clean_cycles = {cycles}")
    print(f"duty_pct = {measure.duty_cycle(time, clock, corner.vdd / 2, START):.4g}")
    amplitude = abs(measure.fundamental(time, gate, pierce.FS, STOP - 1e-6, STOP))
    print(f"gate_amplitude_mv = {amplitude * 1e3:.4g}")
    print(f"open_plate_min_mv = {measure.worst(found['open_plate_min_v'], largest=False) * 1e3:.4g}")
    print(f"pad_pf = {pad * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
