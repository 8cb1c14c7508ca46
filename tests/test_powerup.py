import types

from posxtal.benches import common, powerup

CORNER = types.SimpleNamespace(vdd=1.08, vddio=3.0)


def test_ramp_deck_brings_every_source_up_together():
    lines = powerup.ramp_deck(CORNER, None, 31, common.supply_ramp(1e-3), "ramp").splitlines()
    for name in ("vdd vdd", "vddb vddb", "vddio vddio", "ib 0 ibias", "vt4 ts4", "vt0 ts0"):
        line = next(line for line in lines if line.startswith(name))
        assert "pwl(0 0 0.001 " in line
    assert "tran 0.2u 0.002 0 1u uic" in lines


def test_ramp_deck_leaves_the_one_shot_free():
    assert "vsettled" not in powerup.ramp_deck(CORNER, None, 16, common.supply_ramp(10e-6), "ramp")


def test_settled_power_up_holds_each_node_at_its_rail():
    lines = common.settled_power_up("xdut.xcore.xrbias_").splitlines()
    assert lines == ["vsettledos xdut.xcore.xrbias_os vdd 0", "vsettledrd xdut.xcore.xrbias_rd vdd 0",
                     "vsettledrh xdut.xcore.xrbias_rh 0 0"]


def test_reference_deck_holds_the_settled_one_shot_at_every_code():
    text = powerup.reference_deck(CORNER, None)
    assert common.settled_power_up("xdut.xcore.xrbias_") in text
    assert text.count("\nop\n") == len(powerup.CODES)
    assert "pwl" not in text


def test_fixture_without_ramp_is_unchanged_in_its_sources():
    lines = common.fixture(CORNER, code=16).splitlines()
    assert "vdd vdd 0 {vdd}" in lines
    assert "ib 0 ibias dc {ibias}" in lines
    assert "vt4 ts4 0 dc {1*vdd}" in lines


def test_supply_cycle_goes_down_and_up_again_after_its_time_off():
    points = common.supply_cycle(10e-6, 300e-6, 1e-3, 20e-6)
    times = [time for time, _ in points]
    assert [on for _, on in points] == [0, 1, 1, 0, 0, 1]
    assert times == sorted(times)
    assert abs(times[4] - times[3] - 20e-6) < 1e-12
    assert abs(times[-1] - (10e-6 + 300e-6 + 2e-3 + 20e-6)) < 1e-12


def test_power_down_deck_cycles_every_source_and_runs_past_the_second_ramp():
    cycle = common.supply_cycle(powerup.FIRST, powerup.UP, 10e-6, 1e-3)
    lines = powerup.ramp_deck(CORNER, None, 0, cycle, "cycle").splitlines()
    for name in ("vdd vdd", "vddb vddb", "vddio vddio", "ib 0 ibias", "vt4 ts4", "vt0 ts0"):
        line = next(line for line in lines if line.startswith(name))
        assert line.count(" 0.00032 0 ") == 1 and line.endswith(")")
    assert f"tran 0.2u {cycle[-1][0] + powerup.AFTER:g} 0 1u uic" in lines
