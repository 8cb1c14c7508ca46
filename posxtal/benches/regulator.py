"""The regulator's own figures at one corner: the threshold current over IBIAS, the core's
start-up current, the set-point amplitude and the DC loop gain G there, from the set-point runs."""

import sys

from .. import spice
from . import setpoint


def main():
    corner = spice.Corner()
    found = spice.values(spice.run(corner, "setpoint_free", setpoint.free_deck(corner)))
    amplitude, control, levels, controls, sweep = setpoint.solve(corner, core=False)
    print(f"threshold_ratio = {spice.one(found, 'setpoint_threshold_ratio'):.4g}")
    print(f"startup_current_ua = {spice.one(found, 'setpoint_startup_ua'):.4g}")
    print(f"setpoint_mv = {amplitude * 1e3:.4g}")
    print(f"setpoint_vctl_mv = {control * 1e3:.4g}")
    for level, free in zip(levels, controls):
        print(f"level_mv = {level * 1e3:.4g}")
        print(f"level_vctl_mv = {free * 1e3:.4g}")
    print(f"regulator_gain = {setpoint.gain(levels, controls, sweep):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
