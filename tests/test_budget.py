import math
import os
from pathlib import Path

import numpy as np
import pytest

from posxtal import budget, pierce

CASES = Path(__file__).parent / "cases"
MODELS = CASES / "budget_models"
BANK = CASES / "budget_bank.sch"

CENTRE = {"tt": 110.0, "ss_cold": 104.0, "ss_hot": 103.5, "ff_hot": 117.0}
SHIFT = {"tt": 5.0, "ss_cold": -7.5, "ss_hot": 3.0, "ff_hot": 6.0}
STEP = {"tt": 5.2, "ss_cold": 5.1, "ss_hot": 5.1, "ff_hot": 5.4}
SUPPLY = {"tt": 0.004, "ss_cold": 0.001, "ss_hot": 0.002, "ff_hot": 0.009}

# Units of 10 um square at 1% um have a sigma of 1e-3 each. A bank holds 16 + 15 units and a
# fixed plate of 16 units at 2.5e-4, 47e-6 units^2 in all, and moves the pulling by 1 ppm a unit.
MISMATCH_3SIGMA = 3 * 1.0 * math.sqrt(2) * math.sqrt(47e-6)


def write_run(folder, centre=CENTRE, shift=SHIFT, step=STEP, supply=SUPPLY, slope=2.0, skip=(), curve=None):
    """A spec folder of zc and supply_pull logs, with pulling falling by slope ppm a code, or
    following curve, the same at every corner, where it is given."""
    if curve is not None:
        centre = {corner: curve[budget.CENTRE] for corner in budget.CORNERS}
    for corner in budget.CORNERS:
        pulling = [centre[corner] + slope * (budget.CENTRE - code) for code in range(budget.CODES)]
        if curve is not None:
            pulling = list(curve)
        zc = [f"pulling_ppm = {value:.6g}" for value in pulling]
        zc += [f"centre_pulling_ppm = {centre[corner]:.6g}",
               f"centre_startup_shift_ppm = {shift[corner]:.6g}",
               f"trim_max_step_ppm = {step[corner]:.6g}"]
        supply_lines = [f"pulling_ppm = {centre[corner]:.6g}", f"pulling_ppm = {centre[corner]:.6g}",
                        f"supply_pulling_ppm = {supply[corner]:.6g}"]
        for bench, lines in (("zc", zc), ("supply_pull", supply_lines)):
            if (bench, corner) in skip:
                continue
            log = folder / bench / corner / "command.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text("\n".join(lines) + "\n")
    return folder


def rows_of(folder):
    return {row.name: row for row in budget.contributions(budget.collect([folder]), MODELS, BANK)}


def bound(row):
    return row.trimmed if isinstance(row.untrimmed, str) else row.untrimmed


def reversed_corners(by_corner):
    return dict(zip(budget.CORNERS, [by_corner[corner] for corner in reversed(budget.CORNERS)]))


# reading

def test_log_keeps_repeats_in_order(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("pulling_ppm = 3\n\npulling_ppm = -1.5e1\ncentre_pulling_ppm = .5\n")
    assert budget.read_log(log) == {"pulling_ppm": [3.0, -15.0], "centre_pulling_ppm": [0.5]}


@pytest.mark.parametrize("line", ["pulling_ppm = abc", "pulling_ppm 1.0", "pulling_ppm = 1.0 ppm",
                                  "= 3", "pulling_ppm = 1.2.3", "pulling_ppm = nan", "Traceback (most recent call last):"])
def test_garbled_line_raises(tmp_path, line):
    log = tmp_path / "command.log"
    log.write_text(f"centre_pulling_ppm = 110\n{line}\n")
    with pytest.raises(ValueError):
        budget.read_log(log)


@pytest.mark.parametrize("bench, corner", [("zc", "ss_hot"), ("supply_pull", "tt")])
def test_missing_bench_or_corner_raises(tmp_path, bench, corner):
    write_run(tmp_path, skip={(bench, corner)})
    with pytest.raises(FileNotFoundError):
        budget.collect([tmp_path])


@pytest.mark.parametrize("name", ["centre_pulling_ppm", "centre_startup_shift_ppm", "trim_max_step_ppm", "pulling_ppm"])
def test_missing_figure_raises(tmp_path, name):
    write_run(tmp_path)
    log = tmp_path / "zc" / "ff_hot" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith(name + " ")))
    with pytest.raises(KeyError):
        rows_of(tmp_path)


def test_missing_supply_figure_raises(tmp_path):
    write_run(tmp_path)
    (tmp_path / "supply_pull" / "ss_cold" / "command.log").write_text("pulling_ppm = 104\n")
    with pytest.raises(KeyError):
        rows_of(tmp_path)


def test_short_pulling_list_raises(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "zc" / "tt" / "command.log"
    lines = log.read_text().splitlines()
    log.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(ValueError):
        rows_of(tmp_path)


def test_centre_line_must_match_the_centre_code(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "zc" / "ss_cold" / "command.log"
    log.write_text(log.read_text().replace("centre_pulling_ppm = 104", "centre_pulling_ppm = 106"))
    with pytest.raises(ValueError):
        rows_of(tmp_path)


def test_bench_in_two_folders_raises(tmp_path):
    write_run(tmp_path / "one")
    write_run(tmp_path / "two")
    with pytest.raises(ValueError):
        budget.collect([tmp_path / "one", tmp_path / "two"])


def test_benches_may_come_from_separate_folders(tmp_path):
    write_run(tmp_path / "zc_run", skip={("supply_pull", corner) for corner in budget.CORNERS})
    write_run(tmp_path / "supply_run", skip={("zc", corner) for corner in budget.CORNERS})
    figures = budget.collect([tmp_path / "zc_run", tmp_path / "supply_run"])
    assert budget.supply(figures).untrimmed == pytest.approx(0.009)


# known answers

def test_known_budget(tmp_path):
    rows = rows_of(write_run(tmp_path))
    spread = rows["Process and temperature"]
    assert spread.untrimmed == pytest.approx(7.0) and "ff_hot" in spread.source and "+7 ppm" in spread.note
    assert "13.5 ppm from end to end" in spread.note
    drift = rows["Temperature"]
    assert drift.trimmed == pytest.approx(0.5) and "-0.5 ppm" in drift.note
    assert rows["Supply, 1.08 to 1.32 V"].trimmed == pytest.approx(0.009)
    bias = rows["Bias, start-up to regulated"]
    assert bias.untrimmed == pytest.approx(7.5) and "ss_cold" in bias.source and "-7.5 ppm" in bias.note
    assert rows["Trim resolution"].trimmed == pytest.approx(2.7)
    assert rows["Bank capacitor mismatch, 3 sigma"].untrimmed == pytest.approx(MISMATCH_3SIGMA, rel=1e-6)


def test_known_totals(tmp_path):
    rows = list(rows_of(write_run(tmp_path)).values())
    untrimmed = [7.0, 0.009, 7.5, MISMATCH_3SIGMA]
    trimmed = [0.5, 0.009, 7.5, 2.7]
    assert budget.totals(rows, "untrimmed")[0] == pytest.approx(sum(untrimmed))
    assert budget.totals(rows, "untrimmed")[1] == pytest.approx(math.sqrt(sum(x * x for x in untrimmed)))
    assert budget.totals(rows, "trimmed")[0] == pytest.approx(sum(trimmed))
    assert budget.totals(rows, "trimmed")[1] == pytest.approx(math.sqrt(sum(x * x for x in trimmed)))


def test_spread_picks_the_largest_offset_either_way(tmp_path):
    below = dict(CENTRE, ss_cold=101.0, ss_hot=101.5)
    spread = rows_of(write_run(tmp_path, centre=below))["Process and temperature"]
    assert spread.untrimmed == pytest.approx(9.0) and "ss_cold" in spread.source and "-9 ppm" in spread.note


def test_temperature_sign_follows_cold_to_hot(tmp_path):
    warmer = dict(CENTRE, ss_cold=103.0, ss_hot=104.0)
    drift = rows_of(write_run(tmp_path, centre=warmer))["Temperature"]
    assert drift.trimmed == pytest.approx(1.0) and "+1 ppm" in drift.note


@pytest.mark.parametrize("name, given, expected, corner", [
    ("Supply, 1.08 to 1.32 V", "supply", 0.009, "ff_hot"),
    ("Bias, start-up to regulated", "shift", 7.5, "ss_cold"),
    ("Trim resolution", "step", 2.7, "ff_hot"),
])
def test_worst_in_both_orders(tmp_path, name, given, expected, corner):
    table = {"supply": SUPPLY, "shift": SHIFT, "step": STEP}[given]
    mirrored = budget.CORNERS[len(budget.CORNERS) - 1 - budget.CORNERS.index(corner)]
    for folder, by_corner, worst in (("forward", table, corner), ("reverse", reversed_corners(table), mirrored)):
        row = rows_of(write_run(tmp_path / folder, **{given: by_corner}))[name]
        assert bound(row) == pytest.approx(expected) and worst in row.source


def test_mismatch_follows_the_slope(tmp_path):
    steep = rows_of(write_run(tmp_path, slope=4.0))["Bank capacitor mismatch, 3 sigma"]
    assert steep.untrimmed == pytest.approx(2 * MISMATCH_3SIGMA, rel=1e-6)


def test_mismatch_of_the_synthetic_bank():
    relative_um, area_farads, edge_farads = budget.cmim_mismatch(MODELS)
    assert (relative_um, area_farads, edge_farads) == (0.01, 1e-15, 0.0)
    sigma, unit = budget.bank_sigma_units(budget.bank_caps(BANK), relative_um, area_farads, edge_farads)
    assert sigma == pytest.approx(math.sqrt(47e-6), rel=1e-9)
    assert unit == pytest.approx(100e-15)


def test_mismatch_agrees_with_the_closed_form_of_both_banks(tmp_path):
    # units of 100 fF from 8 pF, as the synthetic bank gives them
    unit, c3 = 100e-15, 2.05e-12
    loads = [8e-12 + code * unit for code in range(budget.CODES)]
    curve = [pierce.load_pulling_ppm(c, c, c3) for c in loads]
    found = rows_of(write_run(tmp_path, curve=curve))["Bank capacitor mismatch, 3 sigma"].untrimmed

    c, dc = loads[budget.CENTRE], 1e-18
    one_bank = (pierce.load_pulling_ppm(c + dc, c, c3) - pierce.load_pulling_ppm(c - dc, c, c3)) / (2 * dc)
    other_bank = (pierce.load_pulling_ppm(c, c + dc, c3) - pierce.load_pulling_ppm(c, c - dc, c3)) / (2 * dc)
    sigma = math.sqrt(47e-6) * unit
    assert found == pytest.approx(3 * sigma * np.hypot(one_bank, other_bank), rel=0.01)


def test_bank_without_its_widest_branch_raises(tmp_path):
    schematic = tmp_path / "bank.sch"
    schematic.write_text("".join(line + "\n" for line in BANK.read_text().splitlines() if "name=C4 " not in line))
    with pytest.raises(ValueError):
        budget.bank_caps(schematic)


def test_kit_model_of_another_form_raises(tmp_path):
    for name in ("capacitors_mod_mismatch.lib", "cornerCAP.lib"):
        text = (MODELS / name).read_text()
        if name.startswith("capacitors"):
            text = text.replace("/sqrt(l*w*1e12)", "/(l*w*1e12)")
        (tmp_path / name).write_text(text)
    with pytest.raises(ValueError):
        budget.cmim_mismatch(tmp_path)


def test_trim_reach(tmp_path):
    up, down = budget.trim_reach(budget.collect([write_run(tmp_path)]))
    assert up == pytest.approx(32.0) and down == pytest.approx(30.0)


# the kit and the design as they are

def test_kit_cmim_mismatch_is_one_percent_micron():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    relative_um, area_farads, edge_farads = budget.cmim_mismatch(models)
    assert relative_um == pytest.approx(0.01)
    assert area_farads == pytest.approx(1.5e-15)
    assert edge_farads == pytest.approx(40e-18)


def test_design_bank_is_binary():
    caps = {name: (width, length, units) for name, width, length, units in budget.bank_caps(budget.BANK)}
    assert [caps[f"C{bit}"][2] for bit in range(budget.BITS)] == [1, 2, 4, 8, 16]
    assert len({caps[f"C{bit}"][:2] for bit in range(budget.BITS)}) == 1


# command line

def test_main_prints_and_writes_the_named_run(tmp_path, capsys):
    write_run(tmp_path / "spec")
    doc = tmp_path / "budget.rst"
    budget.main([str(tmp_path / "spec"), "--run", "a synthetic run", "--doc", str(doc),
                 "--models", str(MODELS), "--bank", str(BANK)])
    printed = capsys.readouterr().out
    assert "Worst-case sum" in printed and "Root-sum-square" in printed
    text = doc.read_text()
    words = " ".join(text.split())
    assert "generated by posxtal/budget.py" in words and "a synthetic run" in words
    assert ".. list-table::" in text and f"{7.0 + 0.009 + 7.5 + MISMATCH_3SIGMA:.3g}" in text
