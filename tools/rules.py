#!/usr/bin/env python3
"""SG13G2 latch-up and wide-metal spacing rules"""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

# SG13G2 layers (GDS layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# The reach of a tie is a polygon inscribed in the circle of this radius, so a
# diagonal distance at most 6 nm under the limit can still be flagged.
TIE_DISTANCE = 20.0
CIRCLE_SIDES = 128

EXIT_PASS = 0
EXIT_VIOLATION = 1
EXIT_UNREADABLE = 2


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width: float
    run: float
    space: float


# Space beside a line wider than `width` over a parallel run longer than `run`
SPACING_RULES = (
    [SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
     SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
    + [SpacingRule(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
    + [SpacingRule(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)]
    + [SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]
)

RULE_NAMES = ["LU.b"] + [rule.name for rule in SPACING_RULES]


@dataclass
class Violation:
    rule: str
    layer: str
    x: float
    y: float
    value: float
    limit: float
    run: float = 0.0

    def __str__(self):
        place = f"at ({self.x:.3f}, {self.y:.3f}) um"
        if self.rule == "LU.b":
            if math.isinf(self.value):
                figure = "no substrate tie in the cell"
            else:
                figure = (f"farthest corner {self.value:.3f} um from a substrate tie"
                          f" (max {self.limit:g})")
        else:
            figure = (f"space {self.value:.3f} um over a run of {self.run:.3f} um"
                      f" (min {self.limit:g})")
        return f"{self.rule:<7} {self.layer:<10} {place}  {figure}"


class UnreadableInput(Exception):
    pass


def log(message):
    print(message, flush=True)


def load(path, top=None):
    # Read the file
    if not os.path.isfile(path):
        raise UnreadableInput(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise UnreadableInput(f"{path}: not a readable layout ({str(error).strip()})")
    if layout.cells() == 0:
        raise UnreadableInput(f"{path}: the layout holds no cell")

    # Pick the top cell
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise UnreadableInput(f"{path}: no cell named {top}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = sorted(cell.name for cell in tops)
        names = ", ".join(names[:8] + (["..."] if len(names) > 8 else []))
        raise UnreadableInput(
            f"{path}: {len(tops)} top cells ({names}); choose one with --top CELL")
    return layout, tops[0]


class Flat:
    """The shapes of one cell, flattened, layer by layer"""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.counts = {}

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            region = db.Region()
        else:
            region = db.Region(self.cell.begin_shapes_rec(index))
        self.counts[layer] = region.count()
        return region

    def to_dbu(self, microns):
        return round(microns / self.dbu)


def circle(radius):
    # Inscribe a polygon in the circle so the reach is never overstated
    points = [db.Point(round(radius * math.cos(2 * math.pi * i / CIRCLE_SIDES)),
                       round(radius * math.sin(2 * math.pi * i / CIRCLE_SIDES)))
              for i in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def check_latchup(flat):
    activ = flat.region(ACTIV)
    psd = flat.region(PSD)
    nsd_block = flat.region(NSD_BLOCK)
    nwell = flat.region(NWELL)
    pwell = flat.region(PWELL)
    pwell_block = flat.region(PWELL_BLOCK)

    # Derive PWell
    # The rule says N+ Activ inside PWell, which the layout rules derive as
    # everything outside NWell and PWell:block, plus PWell:drawing. N+ under
    # PWell:block is therefore not checked.
    def in_pwell(region):
        return (region - nwell - pwell_block) + (region & pwell)

    # Derive N+ Activ
    # nSD:drawing is ignored, because it is only valid where pSD also covers it.
    n_plus = in_pwell(activ - psd - nsd_block).merged()

    # Derive substrate ties
    # A tie counts only where a contact joins its P+ Activ to Metal1. The
    # kit's maximal deck flags tie Activ more than 6 um beyond a contact
    # (LU.d1); the script is stricter and measures the 20 um from the contacts
    # themselves, so an uncontacted P+ area is no tie and a long strip reaches
    # only 20 um beyond its contacts.
    p_plus = in_pwell(activ & psd).merged()
    contacts = flat.region(CONT) & flat.region(METALS["Metal1"])
    ties = (p_plus & contacts).merged()
    contacted = p_plus.interacting(ties)

    log(f"LU.b: read {flat.counts[ACTIV]} Activ, {flat.counts[PSD]} pSD, "
        f"{flat.counts[NWELL]} NWell shapes; {n_plus.count()} N+ areas in PWell, "
        f"{contacted.count()} substrate ties")
    log(f"LU.b: {ties.count()} contacted pieces of tie, "
        f"{p_plus.count() - contacted.count()} P+ areas in PWell without a contact")

    # Find N+ beyond the reach of every tie
    # "Max. space from any portion of N+Activ" can be read as the space from
    # the nearest portion. The script takes the stricter reading, so every part
    # of an N+ area must lie within the distance of a tie, and each part beyond
    # it is a violation of its own.
    reach = ties.minkowski_sum(circle(flat.to_dbu(TIE_DISTANCE))).merged()
    far = (n_plus - reach).merged()

    # Measure the farthest corner of each far piece
    tie_edges = list(ties.edges().each())
    violations = []
    for piece in far.each():
        best_distance, best_point = -1.0, None
        for point in piece.each_point_hull():
            distance = min((edge.euclidian_distance(point) for edge in tie_edges),
                           default=math.inf)
            if distance > best_distance:
                best_distance, best_point = distance, point
        violations.append(Violation(
            "LU.b", "N+Activ", best_point.x * flat.dbu, best_point.y * flat.dbu,
            best_distance * flat.dbu, TIE_DISTANCE))
    return violations


def check_spacing(flat, rule):
    metal = flat.region(METALS[rule.layer])
    count = flat.counts[METALS[rule.layer]]

    # Leave out inductors on TopMetal2
    # TM2.bR is a recommended rule in the layout rules and is not checked
    # inside IND. The script makes it binding everywhere else.
    if rule.layer == "TopMetal2":
        metal = metal - flat.region(IND)

    # Keep the parts wider than the rule's width
    # Opening by half the width keeps exactly the parts wider than it, so a
    # line as wide as the rule's width is not wide.
    half = flat.to_dbu(rule.width / 2)
    wide = metal.sized(-half).sized(half)
    log(f"{rule.name}: read {count} {rule.layer} shapes, "
        f"{wide.count()} wider than {rule.width:g} um")

    # Measure every short space with a long run
    # The rules do not say how a run is measured. The script takes the length
    # over which two edges face each other (projection metrics), counts only
    # the part beside the wide part, and counts a notch in one polygon as a
    # space. Corners that only meet diagonally have no run and pass.
    space = flat.to_dbu(rule.space)
    run = flat.to_dbu(rule.run)
    pairs = metal.space_check(space, metrics=db.Region.Projection, min_projection=run + 1)

    # Keep the spaces beside a wide part over a run longer than the rule's
    # The wide parts are not checked against the whole layer, because their own
    # edges would shield every gap between two wide lines.
    violations = []
    for pair in pairs.each():
        beside, other = max(((wide_part(edge, wide), other)
                             for edge, other in ((pair.first, pair.second),
                                                 (pair.second, pair.first))),
                            key=lambda item: item[0].length())
        if beside.length() <= run:
            continue
        center = gap_center(beside, other)
        violations.append(Violation(
            rule.name, rule.layer, center[0] * flat.dbu, center[1] * flat.dbu,
            pair.distance() * flat.dbu, rule.space, beside.length() * flat.dbu))
    return violations


def wide_part(edge, wide):
    # Take the longest part of an edge that lies on the boundary of a wide part
    parts = list((db.Edges([edge]) & wide).merged().each())
    return max(parts, key=lambda part: part.length(), default=db.Edge(edge.p1, edge.p1))


def gap_center(edge, other):
    # Halve the way from the middle of one edge to the line of the other
    mx, my = (edge.p1.x + edge.p2.x) / 2, (edge.p1.y + edge.p2.y) / 2
    dx, dy = other.dx(), other.dy()
    t = ((mx - other.p1.x) * dx + (my - other.p1.y) * dy) / (dx * dx + dy * dy)
    fx, fy = other.p1.x + t * dx, other.p1.y + t * dy
    return (mx + fx) / 2, (my + fy) / 2


def check(path, top=None):
    """Return the violations of the rules in the top cell of a GDS file"""
    layout, cell = load(path, top)
    log(f"rules: {path}, top cell {cell.name}, dbu {layout.dbu:g} um")
    flat = Flat(layout, cell)

    violations = check_latchup(flat)
    for rule in SPACING_RULES:
        violations += check_spacing(flat, rule)

    # Refuse a cell with nothing to measure
    if sum(flat.counts.values()) == 0:
        raise UnreadableInput(
            f"{path}: cell {cell.name} has no shape on any layer these rules read")
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check LU.b and the wide-metal spacing rules of SG13G2 on a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (needed when the file has several)")
    args = parser.parse_args(argv)

    try:
        violations = check(args.gds, args.top)
    except UnreadableInput as error:
        print(f"rules: error: {error}", file=sys.stderr, flush=True)
        return EXIT_UNREADABLE

    # Print the violations and the counts
    order = {name: i for i, name in enumerate(RULE_NAMES)}
    violations.sort(key=lambda v: (order[v.rule], v.y, v.x))
    for violation in violations:
        log(f"violation {violation}")
    for name in RULE_NAMES:
        log(f"count {name:<7} {sum(v.rule == name for v in violations)}")
    log(f"total {len(violations)} violations")
    return EXIT_VIOLATION if violations else EXIT_PASS


if __name__ == "__main__":
    sys.exit(main())
