"""The whole oscillator with the bench crystal, its motional current built up to the regulator's
set point at this corner with VCTL held there, then a few hundred cycles of CLK checked for
clean rail-to-rail edges and duty cycle.

VCTL stays held through the run. The crystal's envelope moves over milliseconds, so in a run of
29 us a free regulator with its gain near 100 answers a kick that misses the set point by 4%
with a core current several times the regulated one, which is not the state the oscillator
settles in. The regulator's own response is judged by the loop and bias_recovery benches.

The DC levels are preset as in the forced-sine benches, by a current into XI toward XS that
stops 2 us before the first counted cycle. A pre-charged crystal rings for milliseconds with a
dead core, so a cycle counts as clean only while the core also sustains the crystal: the
resistance that the core presents to the motional branch over that cycle, from the energy
balance, must lie between a quarter of Rs and four times Rs. A dead core absorbs energy (a
negative value), and a core left at its start-up current gives 230 ohm or more."""

import os
import sys

from .. import measure, pierce, spice
from . import common, forced, network, setpoint

SUSTAINED_BAND = (0.25 * pierce.RS, 4.0 * pierce.RS)
HOLD_SIEMENS = 20e-6
PRESET = 4e-6
# Three microseconds after the kick the first cycles' duty still read 1.2% high at ss_cold, so
# counting starts five microseconds after it.
START = 6e-6
# mismatch samples judge only the duty cycle, over 20 cycles from START
STOP = 8e-6 if os.environ.get("SIGNOFF_SEED") else 29e-6


def deck(corner, pad, kick, control_volts):
    return "\n".join([
        common.fixture(corner, crystal_cp=False, pad=pad),
        common.crystal(kick),
        # The hold also sets VCTL in the operating point: an .ic there stopped the transient's
        # first step at ff_hot and 1.08 V.
        f"bhold 0 {forced.VCTL} i={HOLD_SIEMENS:g}*({control_volts:.4g}-v({forced.VCTL}))",
        f"vpresetgate presetgate 0 pwl(0 1 {PRESET:g} 1 {PRESET + 1e-8:.8g} 0)",
        forced.preset(),
        ".option reltol=1e-4 method=trap",
        ".control",
        "set num_threads=1",
        "save v(clk) v(xi) v(xo) v(xdut.xbankxi.b0) v(xdut.xbankxi.b1) v(xdut.xbankxi.b2) v(xdut.xbankxi.b3)"
        " v(xdut.xbankxo.b0) v(xdut.xbankxo.b1) v(xdut.xbankxo.b2) v(xdut.xbankxo.b3) i(vdd) i(vddb) i(vmotional)"
        f" v({forced.VCTL}) v(xdut.xcore.xbuf_trip)",
        # a 1 ns print step makes the first step smaller: with 4 ns it stopped at 40 ps at ff_hot and 1.08 V
        f"tran 1n {STOP:g} 0 4n",
        "wrdata osc.txt v(clk) v(xi) v(xo) i(vmotional)",
        *[line for bank in ("xi", "xo") for plate in range(4) for line in (
            f"meas tran low min v(xdut.xbank{bank}.b{plate}) from={START:g} to={STOP:g}",
            'echo "open_plate_min_v = $&low"')],
        f"meas tran core_current avg i(vdd) from={STOP - 2e-6:g} to={STOP:g}",
        f"meas tran trip_first avg v(xdut.xcore.xbuf_trip) from={START:g} to={START + 1e-6:g}",
        f"meas tran trip_last avg v(xdut.xcore.xbuf_trip) from={STOP - 1e-6:g} to={STOP:g}",
        "let trip_drift = 1e3 * (trip_last - trip_first)",
        'echo "trip_drift_mv = $&trip_drift"',
        f"meas tran vctl_last avg v({forced.VCTL}) from={STOP - 1e-6:g} to={STOP:g}",
        f"let held = 1e9 * {HOLD_SIEMENS:g} * ({control_volts:.4g} - vctl_last)",
        'echo "vctl_held_na = $&held"',
        ".endc",
    ])


def main():
    corner = spice.Corner()
    pad = common.pad_cell(corner)
    gate_volts, control_volts, _ = setpoint.predict(corner, free=False, coarse=True)
    kick = network.motional_for_gate(corner, pad, [gate_volts])[0]
    found = spice.values(spice.run(corner, "osc", deck(corner, pad, kick, control_volts)))
    data = spice.table(corner.folder / "osc.txt")
    time, clock, gate, drain, motional = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]

    def resistance(first, second):
        return measure.delivered_resistance(time, gate - drain, motional, first, second)

    def sustained(first, second):
        return SUSTAINED_BAND[0] <= resistance(first, second) <= SUSTAINED_BAND[1]

    cycles = measure.clean_cycles(time, clock, 0.0, corner.vdd, 1 / pierce.FS, START, tolerance=0.1,
                                  sustained=sustained)
    print(f"clean_cycles = {cycles}")
    print(f"sustained_neg_re_ohm = {resistance(START, START + 1e-6):.4g}")
    print(f"sustained_neg_re_ohm = {resistance(STOP - 1e-6, STOP):.4g}")
    print(f"duty_pct = {measure.duty_cycle(time, clock, corner.vdd / 2, START):.4g}")
    amplitude = abs(measure.fundamental(time, gate, pierce.FS, STOP - 1e-6, STOP))
    print(f"gate_amplitude_mv = {amplitude * 1e3:.4g}")
    print(f"open_plate_min_mv = {measure.worst(found['open_plate_min_v'], largest=False) * 1e3:.4g}")
    print(f"pad_pf = {pad.farads * 1e12:.4g}")
    print(f"predicted_gate_mv = {gate_volts * 1e3:.4g}")
    print(f"vctl_held_na = {spice.one(found, 'vctl_held_na'):.4g}")
    print(f"trip_drift_mv = {spice.one(found, 'trip_drift_mv'):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
