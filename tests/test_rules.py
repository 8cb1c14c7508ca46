import json
import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from posxtal import rules

ROOT = Path(__file__).resolve().parent.parent


def write(path, shapes, name="posxtal_core", children=()):
    """Write a GDS holding one cell of (layer, box in um) shapes, with child cells placed at an offset in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for number, (offset, child_shapes) in enumerate(children):
        child = layout.create_cell(f"child{number}")
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*offset))))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(rules.ACTIV, (x1, y1, x2, y2)), (rules.PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def n_active(x1, y1, x2, y2):
    return [(rules.ACTIV, (x1, y1, x2, y2))]


def distance(path):
    layout, cell = rules.load(path)
    return rules.tie_distance(cell)


def spacing(path, name):
    layout, cell = rules.load(path)
    return rules.wide_spacing(cell, rules.SPACING_RULES[name])


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "posxtal.rules", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def values(text):
    return dict(line.split(" = ", 1) for line in text.splitlines() if " = " in line)


# LU.b

@pytest.mark.parametrize("far, passes", [(19.0, True), (21.0, False)])
def test_far_edge_of_n_active(tmp_path, far, passes):
    path = write(tmp_path / "core.gds", tie(0, 0, 2, 2) + n_active(4, 0, 2 + far, 2))
    found, (x, y) = distance(path)
    assert found == pytest.approx(far, abs=0.01)
    assert x == pytest.approx(2 + far, abs=0.01)
    assert (found <= rules.TIE_DISTANCE) == passes


def test_farthest_point_between_two_ties(tmp_path):
    path = write(tmp_path / "core.gds", tie(0, 0, 2, 2) + tie(40, 0, 42, 2) + n_active(4, 0, 38, 2))
    found, (x, y) = distance(path)
    assert found == pytest.approx(19.0, abs=0.01)
    assert x == pytest.approx(21.0, abs=0.05)


def test_tie_inside_nwell_does_not_count(tmp_path):
    shapes = tie(0, 0, 2, 2) + tie(60, 0, 62, 2) + n_active(4, 0, 10, 2)
    assert distance(write(tmp_path / "open.gds", shapes))[0] == pytest.approx(8.0, abs=0.01)
    walled = write(tmp_path / "walled.gds", shapes + [(rules.NWELL, (-1, -1, 3, 3))])
    assert distance(walled)[0] == pytest.approx(56.0, abs=0.02)


def test_n_active_inside_nwell_is_not_checked(tmp_path):
    shapes = tie(0, 0, 2, 2) + n_active(4, 0, 6, 2) + n_active(50, 0, 52, 2) + [(rules.NWELL, (49, -1, 53, 3))]
    assert distance(write(tmp_path / "core.gds", shapes))[0] == pytest.approx(4.0, abs=0.01)


def test_tie_in_a_child_cell_counts(tmp_path):
    path = write(tmp_path / "core.gds", n_active(4, 0, 10, 2), children=[((-2, 0), tie(2, 0, 4, 2))])
    assert distance(path)[0] == pytest.approx(8.0, abs=0.01)


@pytest.mark.parametrize("near_first", [True, False])
def test_worst_distance_in_either_order(tmp_path, near_first):
    near, far = n_active(-17, 0, -4, 2), n_active(4, 0, 21, 2)
    shapes = tie(-2, 0, 2, 2) + (near + far if near_first else far + near)
    found, (x, y) = distance(write(tmp_path / "core.gds", shapes))
    assert found == pytest.approx(19.0, abs=0.01)
    assert x > 0


def test_no_tie_at_all_fails(tmp_path):
    assert distance(write(tmp_path / "core.gds", n_active(4, 0, 6, 2)))[0] == float("inf")


def test_no_n_active_raises(tmp_path):
    with pytest.raises(rules.LayoutError):
        distance(write(tmp_path / "core.gds", tie(0, 0, 2, 2)))


# Wide-line spacing

def pair(layer, width, neighbour, gap, run):
    """A line of the given width along x, and a neighbour above it over the same run."""
    return [(layer, (0, 0, run, width)), (layer, (0, width + gap, run, width + gap + neighbour))]


@pytest.mark.parametrize("name, layer, width, neighbour, gap, run, violations", [
    ("M1.e", rules.METAL1, 0.5, 0.2, 0.21, 2.0, 1),
    ("M1.e", rules.METAL1, 0.5, 0.2, 0.23, 2.0, 0),
    ("M1.e", rules.METAL1, 0.5, 0.5, 0.21, 2.0, 1),
    ("M1.e", rules.METAL1, 0.2, 0.2, 0.21, 2.0, 0),
    ("M1.e", rules.METAL1, 0.3, 0.2, 0.21, 2.0, 0),
    ("M1.e", rules.METAL1, 0.5, 0.2, 0.21, 0.8, 0),
    ("M1.e", rules.METAL1, 0.5, 0.2, 0.21, 1.0, 0),
    ("M1.e", rules.METAL1, 0.5, 0.2, 0.21, 1.01, 1),
    ("M2.e", rules.METAL2, 0.5, 0.2, 0.23, 2.0, 1),
    ("M2.e", rules.METAL2, 0.5, 0.2, 0.25, 2.0, 0),
    ("M2.e", rules.METAL2, 0.3, 0.3, 0.23, 2.0, 0),
    ("M2.e", rules.METAL2, 0.5, 0.2, 0.23, 0.8, 0),
    ("M5.e", rules.METAL5, 0.5, 0.2, 0.23, 2.0, 1),
    ("M1.f", rules.METAL1, 12.0, 0.2, 0.55, 12.0, 1),
    ("M1.f", rules.METAL1, 12.0, 0.2, 0.65, 12.0, 0),
    ("M1.f", rules.METAL1, 12.0, 0.2, 0.55, 9.0, 0),
    ("M3.f", rules.METAL3, 12.0, 0.2, 0.55, 12.0, 1),
    ("M3.f", rules.METAL3, 12.0, 0.2, 0.65, 12.0, 0),
    ("TM2.bR", rules.TOPMETAL2, 6.0, 2.0, 4.9, 60.0, 1),
    ("TM2.bR", rules.TOPMETAL2, 6.0, 2.0, 5.1, 60.0, 0),
    ("TM2.bR", rules.TOPMETAL2, 6.0, 2.0, 4.9, 40.0, 0),
])
def test_space_beside_wide_line(tmp_path, name, layer, width, neighbour, gap, run, violations):
    found, worst = spacing(write(tmp_path / "core.gds", pair(layer, width, neighbour, gap, run)), name)
    assert found == violations
    if violations:
        assert worst == pytest.approx(gap, abs=1e-6)
    else:
        assert worst is None or worst >= rules.SPACING_RULES[name].space


def test_wide_rule_stays_on_its_layer(tmp_path):
    path = write(tmp_path / "core.gds", pair(rules.METAL2, 0.5, 0.2, 0.21, 2.0))
    assert spacing(path, "M1.e")[0] == 0
    assert spacing(path, "M2.e")[0] == 1
    assert spacing(path, "M3.e")[0] == 0


def test_inductor_line_is_not_wide_for_tm2(tmp_path):
    shapes = pair(rules.TOPMETAL2, 6.0, 2.0, 4.9, 60.0) + [(rules.IND, (-1, -1, 61, 6.5))]
    assert spacing(write(tmp_path / "core.gds", shapes), "TM2.bR")[0] == 0


def test_no_neighbour_near_gives_no_worst_space(tmp_path):
    assert spacing(write(tmp_path / "core.gds", pair(rules.METAL1, 0.5, 0.2, 1.0, 2.0)), "M1.e") == (0, None)


@pytest.mark.parametrize("close_first", [True, False])
def test_worst_space_in_either_order(tmp_path, close_first):
    close = [(rules.METAL1, (0, 0.69, 2, 0.89))]
    wider = [(rules.METAL1, (0, -0.41, 2, -0.21))]
    shapes = [(rules.METAL1, (0, 0, 2, 0.5))] + (close + wider if close_first else wider + close)
    assert spacing(write(tmp_path / "core.gds", shapes), "M1.e") == (2, pytest.approx(0.19, abs=1e-6))


# Limits against the kit deck

def test_limits_match_the_kit_deck():
    deck = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                "rule_decks", "sg13g2_tech_default.json")
    assert deck.is_file(), f"IHP SG13G2 rule table not found: {deck}"
    kit = json.loads(deck.read_text())["drc_rules"]
    assert kit["LU_b"] == rules.TIE_DISTANCE
    for rule in rules.SPACING_RULES.values():
        prefix = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}.get(rule.name, "Mn_" + rule.name[-1])
        assert (kit[prefix + "_w"], kit[prefix + "_cr"], kit[prefix]) == (rule.width, rule.run, rule.space)


# Command line

def test_clean_layout_passes(tmp_path):
    path = write(tmp_path / "core.gds", tie(0, 0, 2, 2) + n_active(4, 0, 10, 2) + pair(rules.METAL1, 0.5, 0.2, 0.23, 2.0))
    done = run(path)
    assert done.returncode == 0, done.stdout + done.stderr
    found = values(done.stdout)
    assert float(found["lu_b_max_distance_um"]) == pytest.approx(8.0, abs=0.01)
    assert float(found["m1_e_worst_space_um"]) == pytest.approx(0.23)
    assert found["m1_e_violations"] == "0"
    assert "rule LU.b: pass" in done.stdout
    assert "fail" not in done.stdout
    assert done.stdout.count(": pass") == 1 + len(rules.SPACING_RULES)


def test_far_n_active_fails(tmp_path):
    done = run(write(tmp_path / "core.gds", tie(0, 0, 2, 2) + n_active(4, 0, 23, 2)))
    assert done.returncode == 1
    assert "rule LU.b: fail" in done.stdout
    assert float(values(done.stdout)["lu_b_max_distance_um"]) == pytest.approx(21.0, abs=0.01)


def test_spacing_violation_fails(tmp_path):
    path = write(tmp_path / "core.gds", tie(0, 0, 2, 2) + n_active(4, 0, 10, 2) + pair(rules.METAL2, 0.5, 0.2, 0.23, 2.0))
    done = run(path)
    assert done.returncode == 1
    assert "rule M2.e: fail" in done.stdout
    assert values(done.stdout)["m2_e_violations"] == "1"


def test_other_cell_name(tmp_path):
    path = write(tmp_path / "core.gds", tie(0, 0, 2, 2) + n_active(4, 0, 10, 2), name="other")
    assert run(path, "--cell", "other").returncode == 0


def test_missing_file_is_an_error(tmp_path):
    done = run(tmp_path / "absent.gds")
    assert done.returncode == 2
    assert "pass" not in done.stdout


def test_random_bytes_are_an_error(tmp_path):
    path = tmp_path / "core.gds"
    path.write_bytes(random.Random(5).randbytes(4096))
    done = run(path)
    assert done.returncode == 2
    assert "pass" not in done.stdout


def test_truncated_gds_is_an_error(tmp_path):
    path = write(tmp_path / "core.gds", tie(0, 0, 2, 2) + n_active(4, 0, 10, 2))
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(rules.LayoutError):
        rules.load(path)
    assert run(path).returncode == 2


def test_missing_cell_is_an_error(tmp_path):
    done = run(write(tmp_path / "core.gds", tie(0, 0, 2, 2) + n_active(4, 0, 10, 2), name="posxtal_top"))
    assert done.returncode == 2
    assert "pass" not in done.stdout


def test_layout_without_n_active_is_an_error(tmp_path):
    done = run(write(tmp_path / "core.gds", tie(0, 0, 2, 2) + pair(rules.METAL1, 0.5, 0.2, 0.23, 2.0)))
    assert done.returncode == 2
    assert "pass" not in done.stdout
