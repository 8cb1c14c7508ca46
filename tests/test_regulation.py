import types

import numpy as np
import pytest

from posxtal import pierce
from posxtal.benches import common, regulation


def lossless(c1, c2, c3):
    """The two-port of a lossless Pierce network with no gain device."""
    w = 2 * np.pi * pierce.FS
    return (1j * w * (c1 + c3), -1j * w * c3, -1j * w * c3, 1j * w * (c2 + c3))


def gm_for(c1, c2, c3, ohms):
    return pierce.critical_gm(c1, c2, c3, pierce.FS, rs=ohms)


def usable_levels(amplitudes, gms, networks):
    return [(types.SimpleNamespace(gate_volts=volts), gm, {5: y}) for volts, gm, y in zip(amplitudes, gms, networks)]


def test_code_crossing_interpolates_between_the_enclosing_levels():
    y = lossless(14e-12, 14e-12, 2e-12)
    gms = [gm_for(14e-12, 14e-12, 2e-12, ohms) for ohms in (60, 40, 30)]
    volts, found = regulation.code_crossing(5, usable_levels([0.170, 0.180, 0.190], gms, [y] * 3))
    assert volts == pytest.approx(0.175, rel=1e-9)
    assert found == pytest.approx(y)


def test_code_crossing_takes_each_levels_own_network():
    low, high = lossless(14e-12, 14e-12, 2e-12), lossless(15e-12, 15e-12, 2e-12)
    gms = [gm_for(14e-12, 14e-12, 2e-12, 70), gm_for(15e-12, 15e-12, 2e-12, 40)]
    volts, found = regulation.code_crossing(5, usable_levels([0.170, 0.180], gms, [low, high]))
    assert volts == pytest.approx(0.170 + 0.010 * 20 / 30, rel=1e-9)
    assert found == pytest.approx(tuple(low[k] / 3 + 2 * high[k] / 3 for k in range(4)))


def test_code_crossing_refuses_a_code_outside_the_levels():
    y = lossless(14e-12, 14e-12, 2e-12)
    gms = [gm_for(14e-12, 14e-12, 2e-12, ohms) for ohms in (70, 60, 55)]
    with pytest.raises(RuntimeError):
        regulation.code_crossing(5, usable_levels([0.170, 0.180, 0.190], gms, [y] * 3))


def test_regulated_levels_stop_where_the_gm_stops_falling():
    y = lossless(14e-12, 14e-12, 2e-12)
    levels = [types.SimpleNamespace(gate_volts=volts, zc=pierce.zc_with_gm(*y, gm))
              for volts, gm in ((0.17, 3e-4), (0.18, 2e-4), (0.19, 2.5e-4))]
    usable = regulation.regulated_levels(levels, lambda index, level: {common.CENTRE: y}, rs=1.0)
    assert [level.gate_volts for level, _, _ in usable] == [0.17, 0.18]
    assert [gm for _, gm, _ in usable] == pytest.approx([3e-4, 2e-4], rel=1e-6)

    rising = [types.SimpleNamespace(gate_volts=volts, zc=pierce.zc_with_gm(*y, gm))
              for volts, gm in ((0.17, 2e-4), (0.18, 3e-4))]
    with pytest.raises(RuntimeError):
        regulation.regulated_levels(rising, lambda index, level: {common.CENTRE: y})


def test_regulated_levels_take_no_network_beyond_the_last_crossing():
    c1, c2, c3 = 14e-12, 14e-12, 2e-12
    y = lossless(c1, c2, c3)
    gms = [gm_for(c1, c2, c3, ohms) for ohms in (80, 60, 40, 30)]
    levels = [types.SimpleNamespace(gate_volts=0.17 + 0.01 * index, zc=pierce.zc_with_gm(*y, gm))
              for index, gm in enumerate(gms)]
    asked = []

    def networks_at(index, level):
        asked.append(index)
        return {common.CENTRE: y, 31: lossless(c1 * 1.02, c2 * 1.02, c3)}

    usable = regulation.regulated_levels(levels, networks_at)
    assert asked == [0, 1, 2]
    assert len(usable) == 3


def test_thermal_voltage():
    assert regulation.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert regulation.thermal_voltage(85) == pytest.approx(0.030865, rel=1e-4)
