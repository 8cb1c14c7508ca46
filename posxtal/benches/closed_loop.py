"""The whole oscillator at codes 0 and 31 with the regulator free, on transistors, for a record.

As in osc, the crystal's motional current is built up to the set point's gate amplitude with VCTL
held at the set point. The hold is then released and the circuit runs free for about 1500
cycles. The crystal's envelope moves over milliseconds, so the run does not reach the closed
loop's own amplitude. It shows where the free regulator takes VCTL and the core current, the DC
levels and M1's headroom there, and the resistance that the core then presents to the crystal.
Its distance from Rs gives the rate at which the envelope would still move."""

import sys

from .. import measure, pierce, spice
from . import common, forced, network, osc, regulation, setpoint

CODES = (0, 31)
RELEASE = 6e-6
STOP = 156e-6
# the last stretch, over which the figures are taken
TAIL = 5e-6


def deck(corner, pad, code, kick, control_volts):
    return "\n".join([
        common.fixture(corner, code=code, crystal_cp=False, pad=pad),
        common.crystal(kick),
        f"vholdgate holdgate 0 pwl(0 1 {RELEASE:g} 1 {RELEASE + 1e-8:.8g} 0)",
        f"bhold 0 {forced.VCTL} i=v(holdgate)*{osc.HOLD_SIEMENS:g}*({control_volts:.4g}-v({forced.VCTL}))",
        f"vpresetgate presetgate 0 pwl(0 1 {osc.PRESET:g} 1 {osc.PRESET + 1e-8:.8g} 0)",
        forced.preset(),
        ".option reltol=1e-4 method=trap",
        ".control",
        "set num_threads=1",
        f"save v(xi) v(xo) i(vdd) i(vmotional) v({forced.VCTL})",
        f"tran 1n {STOP:g} 0 4n",
        f"wrdata closed_loop_code{code}.txt v(xi) v(xo) i(vmotional) v({forced.VCTL}) i(vdd)",
        ".endc",
    ])


def main():
    corner = spice.Corner()
    pad = common.pad_cell(corner)
    gate_volts, control_volts, _ = setpoint.predict(corner, free=False, coarse=True)
    print(f"predicted_gate_mv = {gate_volts * 1e3:.4g}")
    print(f"held_vctl_mv = {control_volts * 1e3:.4g}")
    ut = regulation.thermal_voltage(corner.temp)
    for code in CODES:
        kick = network.motional_for_gate(corner, pad, [gate_volts], code=code, name=f"motional_network_code{code}")[0]
        spice.run(corner, f"closed_loop_code{code}", deck(corner, pad, code, kick, control_volts))
        data = spice.table(corner.folder / f"closed_loop_code{code}.txt")
        time, gate, drain, motional, control, idd = (data[:, k] for k in (0, 1, 3, 5, 7, 9))
        first, last = STOP - TAIL, STOP
        inside = time >= first
        resistance = measure.delivered_resistance(time, gate - drain, motional, first, last)
        amplitude = abs(measure.fundamental(time, gate, pierce.FS, first, last))
        prefix = f"code{code}_"
        print(f"{prefix}gate_amplitude_mv = {amplitude * 1e3:.4g}")
        print(f"{prefix}vctl_mv = {control[inside].mean() * 1e3:.4g}")
        print(f"{prefix}core_current_ua = {-idd[inside].mean() * 1e6:.4g}")
        print(f"{prefix}gate_dc_mv = {gate[inside].mean() * 1e3:.4g}")
        print(f"{prefix}drain_dc_mv = {drain[inside].mean() * 1e3:.4g}")
        print(f"{prefix}min_vds_ut = {drain[inside].min() / ut:.4g}")
        print(f"{prefix}neg_re_ohm = {resistance:.4g}")
        # dA/dt = A (-Re(Zc) - Rs) / (2 Lm)
        print(f"{prefix}envelope_rate_pct_per_ms = {(resistance - pierce.RS) / (2 * pierce.LM) * 1e-1:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
