"""Power-up from supply ramps of 10 us to 1 ms at codes 0, 16 and 31, from zero and after a
power-down. The supplies, IBIAS and the trim bits rise and fall together in straight lines, and
the figure is the time from the last ramp's end until the VDD current stays within 10% of its
value at the start-up operating point, the state at which zc takes -Re(Zc).

The pads are taken as their measured capacitance and leakage, as in zc's operating point, since
a transient with the cells themselves stops at their protection diodes at ss_hot. The motional
branch is left out: it is open at DC, and a ramp would ring it up into a 10 MHz transient that
costs thousands of cycles without moving the bias."""

import sys

from .. import measure, spice
from . import common, network

RAMPS = (10e-6, 100e-6, 1e-3)
CODES = (0, common.CENTRE, 31)
# A power-down follows 300 us up after a 10 us ramp, by which time the core draws its start-up
# current. Each entry is the edges' time and the time off.
FIRST, UP = 10e-6, 300e-6
POWER_DOWNS = ((10e-6, 20e-6), (10e-6, 100e-6), (10e-6, 1e-3), (10e-6, 10e-3), (1e-3, 1e-3))
BAND = 0.1
# A run goes on for 1 ms after its ramp, ten times the limit, so that a slow drift out of the
# band shows.
AFTER = 1e-3


def reference_deck(corner, pad, solver=network.SOLVERS[0]):
    control = ["set num_threads=1"]
    for code in CODES:
        control += common.trim_alters(corner, code) + [
            "op",
            "let startup_ua = -i(vdd) * 1e6",
            'echo "startup_current_ua = $&startup_ua"',
        ]
    return "\n".join([common.fixture(corner, pad=pad), f".option {solver}", ".control", *control, ".endc"])


def ramp_deck(corner, pad, code, supply, name):
    end = supply[-1][0]
    return "\n".join([
        common.fixture(corner, code=code, pad=pad, supply=supply),
        # gear is safe here, since the motional branch is left out
        ".option reltol=1e-4 method=gear",
        ".control",
        "set num_threads=1",
        "save i(vdd)",
        f"tran 0.2u {end + AFTER:g} 0 1u uic",
        f"wrdata {name}.txt i(vdd)",
        ".endc",
    ])


def main():
    corner = spice.Corner()
    pad = common.pad_cell(corner)
    found = spice.values(network.run_with_fallback(corner, "powerup_reference", lambda solver: reference_deck(corner, pad, solver)))
    startup = found.get("startup_current_ua", [])
    if len(startup) != len(CODES) or min(startup) <= 0:
        raise RuntimeError(f"expected a positive start-up current for each of {len(CODES)} codes, got {startup}")
    for current in startup:
        print(f"startup_current_ua = {current:.4g}")

    runs = [(f"powerup_{ramp * 1e6:g}us", f"ramp {ramp * 1e6:g} us", common.supply_ramp(ramp)) for ramp in RAMPS]
    runs += [(f"powerdown_{edge * 1e6:g}us_{off * 1e6:g}us", f"edges {edge * 1e6:g} us, off {off * 1e6:g} us",
              common.supply_cycle(FIRST, UP, edge, off)) for edge, off in POWER_DOWNS]
    for prefix, title, supply in runs:
        end = supply[-1][0]
        for code, reference in zip(CODES, startup):
            name = f"{prefix}_code{code}"
            spice.run(corner, name, ramp_deck(corner, pad, code, supply, name))
            data = spice.table(corner.folder / f"{name}.txt")
            time, current = data[:, 0], -data[:, 1] * 1e6
            if time[-1] < (end + AFTER) * (1 - 1e-6):
                raise RuntimeError(f"{name} stopped at {time[-1]:.4g} s")
            ready = measure.settling_time(time, current, reference, BAND, end)
            print(f"# {title}, code {code}")
            print(f"end_current_ua = {current[-1]:.4g}")
            if ready is None:
                # outside the band at the run's end: the window is printed, a lower bound that fails the row
                print(f"# not within {BAND:.0%} at the run's end, so at least {AFTER * 1e6:g} us")
                ready = AFTER
            print(f"bias_ready_us = {ready * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
