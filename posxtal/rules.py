"""Measures the latch-up tie distance (LU.b) and the wide-line spacing rules of the specification on a GDS cell.

Layers are derived as the IHP SG13G2 KLayout deck derives them. LU.b grows the substrate ties until they cover every
part of N+ active, bisecting on the growth radius, where the deck only flags N+ polygons that touch no grown tie.
The spacing checks run unshielded, because the deck's shielded check takes the coincident edges of a line and its
own wide part for a shield and misses two wide lines facing each other.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
DIGISUB = (60, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

TIE_DISTANCE = 20.0
# Ties grow by a polygon inside the circle (vertices truncated towards zero), so a reported distance is an upper
# bound, at most 0.03 % and a few nanometres high.
CIRCLE_POINTS = 128


@dataclass(frozen=True)
class SpacingRule:
    """Minimum space beside a line wider than width over a parallel run longer than run."""

    name: str
    layer: tuple
    width: float
    run: float
    space: float
    exclude: tuple = None

    @property
    def key(self):
        return self.name.lower().replace(".", "_")


SPACING_RULES = {rule.name: rule for rule in [
    SpacingRule("M1.e", METAL1, 0.3, 1.0, 0.22),
    SpacingRule("M1.f", METAL1, 10.0, 10.0, 0.6),
    *[rule for number, layer in [(2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)]
      for rule in (SpacingRule(f"M{number}.e", layer, 0.39, 1.0, 0.24),
                   SpacingRule(f"M{number}.f", layer, 10.0, 10.0, 0.6))],
    SpacingRule("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0, exclude=IND),
]}


class LayoutError(Exception):
    """The layout cannot be measured."""


def load(path, cell_name="posxtal_core"):
    """Read a GDS file. Returns the layout and its named cell; the cell lives only as long as the layout."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        raise LayoutError(f"{path}: unreadable layout ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"{path}: no cell {cell_name}")
    return layout, cell


def _region(cell, layer):
    index = cell.layout().find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def _units(length, dbu):
    return int(round(length / dbu))


def n_active_and_ties(cell):
    """N+ active in the PWell and the substrate ties (P+ active in the PWell), as the kit deck derives them."""
    activ = _region(cell, ACTIV)
    psd = _region(cell, PSD)

    # The deck cuts a 1 nm seam along each DigiSub outline out of the PWell; kept here so both agree.
    digisub = _region(cell, DIGISUB)
    seam = digisub - digisub.sized(-max(1, _units(0.001, cell.layout().dbu)))
    outside = _region(cell, NWELL) + _region(cell, PWELL_BLOCK) + seam

    # N+ active and ties
    n_active = activ - psd - _region(cell, NSD_BLOCK) - outside
    ties = (activ & psd) - outside
    return n_active, ties


def _circle(radius):
    points = [db.Point(math.trunc(radius * math.cos(angle)), math.trunc(radius * math.sin(angle)))
              for angle in (2 * math.pi * step / CIRCLE_POINTS for step in range(CIRCLE_POINTS))]
    return db.Polygon(points)


def tie_distance(cell):
    """Largest distance in um from any part of N+ active to the nearest tie, and the (x, y) in um where it occurs.

    Returns infinity when there is no tie. A cell without N+ active raises LayoutError.
    """
    n_active, ties = n_active_and_ties(cell)
    if n_active.is_empty():
        raise LayoutError(f"no N+ active in the PWell (outside NWell) of {cell.name}")
    dbu = cell.layout().dbu
    farthest = n_active.bbox().center()
    if ties.is_empty():
        return math.inf, (farthest.x * dbu, farthest.y * dbu)

    # Bisection on the tie growth
    extent = n_active.bbox() + ties.bbox()
    low = 0
    high = math.ceil(math.hypot(extent.width(), extent.height()) / math.cos(math.pi / CIRCLE_POINTS)) + 2
    while high - low > 1:
        radius = (low + high) // 2
        uncovered = n_active - ties.minkowski_sum(_circle(radius))
        if uncovered.is_empty():
            high = radius
        else:
            low, farthest = radius, uncovered.bbox().center()
    return round(high * dbu, 6), (round(farthest.x * dbu, 6), round(farthest.y * dbu, 6))


def _to_segment(point, edge):
    dx, dy = edge.dx(), edge.dy()
    length = dx * dx + dy * dy
    along = 0.0 if length == 0 else ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length
    along = min(1.0, max(0.0, along))
    return math.hypot(point.x - edge.p1.x - along * dx, point.y - edge.p1.y - along * dy)


def _gap(pair):
    first, second = pair.first, pair.second
    return min(_to_segment(first.p1, second), _to_segment(first.p2, second),
               _to_segment(second.p1, first), _to_segment(second.p2, first))


def wide_spacing(cell, rule):
    """Number of violation markers and the smallest space in um beside a wide line.

    The smallest space is searched up to twice the rule's limit and is None when nothing lies that close.
    """
    dbu = cell.layout().dbu
    metal = _region(cell, rule.layer)
    lines = metal - _region(cell, rule.exclude) if rule.exclude else metal

    # Wide part of each line
    half = _units(rule.width / 2, dbu)
    wide = lines.sized(-half).sized(half)

    # Facing edges over the run
    run = _units(rule.run, dbu) + 1
    space = _units(rule.space, dbu)
    found = metal.separation_check(wide, space, False, db.Region.Euclidian, None, run, None, False)
    nearby = metal.separation_check(wide, 2 * space, False, db.Region.Euclidian, None, run, None, False)

    # Worst space and markers
    gaps = [_gap(pair) for pair in list(found.each()) + list(nearby.each())]
    worst = round(min(gaps) * dbu, 6) if gaps else None
    # A gap between two wide lines is found from both sides; merged markers count it once.
    markers = found.polygons(1)
    markers.merge()
    return markers.count(), worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m posxtal.rules",
                                     description="Measure LU.b and the wide-line spacing rules on a GDS cell.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="posxtal_core")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = load(arguments.gds, arguments.cell)
        distance, (x, y) = tie_distance(cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # LU.b
    passed = distance <= TIE_DISTANCE
    print(f"lu_b_max_distance_um = {distance:.3f}")
    print(f"lu_b_worst_point_um = {x:.3f}, {y:.3f}")
    print(f"rule LU.b: {'pass' if passed else 'fail'}")
    failed = not passed

    # Wide-line spacing
    for rule in SPACING_RULES.values():
        violations, worst = wide_spacing(cell, rule)
        print(f"{rule.key}_violations = {violations}")
        shown = "none" if worst is None else f"{worst:.3f}"
        print(f"{rule.key}_worst_space_um = {shown}")
        print(f"rule {rule.name}: {'fail' if violations else 'pass'}")
        failed = failed or violations > 0

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
