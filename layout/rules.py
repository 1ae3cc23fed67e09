#!/usr/bin/env python3
import argparse
import math
import os
import sys

import klayout.db as db

# layer and datatype as named in the PDK's libs.tech/klayout/tech/sg13g2.lyp, the same
# numbers that its DRC deck reads in drc/rule_decks/layers_def.drc
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_DISTANCE_LIMIT_UM = 20.0

# layer, width above, parallel run above, minimum space (um)
WIDE_SPACE_RULES = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal2", 10.0, 10.0, 0.6),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal3", 10.0, 10.0, 0.6),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal4", 10.0, 10.0, 0.6),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal5", 10.0, 10.0, 0.6),
    ("TopMetal2", 5.0, 50.0, 5.0),
]

CIRCLE_POINTS = 512


class RuleError(Exception):
    pass


def load_cell(path, cell_name):
    if not os.path.isfile(path):
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"no cell {cell_name} in {path}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, name one with --cell")
        cell = layout.cell(tops[0])
    return layout, cell


def read_layers(layout, cell):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


# n+ and substrate ties
# The PCells draw no nSD, so N+ is taken as the kit's deck takes it: Activ under neither pSD
# nor nSD.block. It counts where it sits in the substrate, outside NWell and PWell.block. A
# tie is Activ under pSD in the substrate, and only one with a contact on it counts, which
# is stricter than the kit's deck.

def n_plus_in_substrate(regions):
    blocked = regions["pSD"] + regions["nSD.block"] + regions["NWell"] + regions["PWell.block"]
    return (regions["Activ"] - blocked).merged()


def substrate_ties(regions):
    wells = regions["NWell"] + regions["PWell.block"]
    p_plus = regions["Activ"] & regions["pSD"]
    return (p_plus - wells).merged().overlapping(regions["Cont"])


def circle(radius):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])


def covered_within(n_plus, ties, distance):
    grown = ties.minkowski_sum(circle(distance)).merged() if distance > 0 else ties
    return (n_plus - grown).is_empty()


def tie_distance(regions):
    """Largest Euclidean distance in dbu from any point of N+ to the nearest substrate tie.

    The ties are grown by a circle until they cover every N+ area, and the radius is
    found by bisection to one database unit. The kit's deck flags only an N+ area that
    lies wholly beyond the limit, so a long strip can pass there and fail here.
    """
    n_plus = n_plus_in_substrate(regions)
    if n_plus.is_empty():
        return None
    ties = substrate_ties(regions)
    if ties.is_empty():
        raise RuleError("N+ in the substrate but no contacted substrate tie in the cell")

    extent = (n_plus + ties).bbox()
    low = 0
    high = math.ceil(math.hypot(extent.width(), extent.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if covered_within(n_plus, ties, middle):
            high = middle
        else:
            low = middle
    return high


# wide-line spacing

def unshielded_run(pair, metal):
    """Longest part of a parallel run, in dbu, along which no metal stands between the two edges.

    KLayout's shielding misses metal of the first input and hides a wide line behind its
    own outline, so the check runs unshielded and the blocked stretches are cut out here.
    """
    first, second = pair.first, pair.second
    vertical = first.dx() == 0 and second.dx() == 0
    horizontal = first.dy() == 0 and second.dy() == 0
    if not (vertical or horizontal):
        return math.inf if (db.Region(pair.polygon(0)) & metal).is_empty() else 0

    def along(point):
        return point.y if vertical else point.x

    def across(point):
        return point.x if vertical else point.y

    low = max(min(along(first.p1), along(first.p2)), min(along(second.p1), along(second.p2)))
    high = min(max(along(first.p1), along(first.p2)), max(along(second.p1), along(second.p2)))
    near, far = sorted((across(first.p1), across(second.p1)))
    if high <= low or far <= near:
        return 0
    gap = db.Box(near, low, far, high) if vertical else db.Box(low, near, high, far)

    blocked = []
    for box in (metal & db.Region(gap)).each():
        bounds = box.bbox()
        if vertical:
            blocked.append((bounds.bottom, bounds.top))
        else:
            blocked.append((bounds.left, bounds.right))

    longest = 0
    start = low
    for begin, end in sorted(blocked):
        longest = max(longest, begin - start)
        start = max(start, end)
    return max(longest, high - start)


def wide_space_violations(regions, dbu):
    """Spaces under the wide-line rule, one per merged marker, with their distance and place.

    Wide metal is what survives shrinking and regrowing by half the width limit. Every
    edge of the layer is checked against it over the minimum parallel run, in the
    Euclidean metric.
    """
    found = []
    for layer in dict.fromkeys(rule[0] for rule in WIDE_SPACE_RULES):
        metal = regions[layer]
        if metal.is_empty():
            continue
        markers = []

        for name, width, run, space in WIDE_SPACE_RULES:
            if name != layer:
                continue
            half_width = round(width / dbu / 2)
            wide = metal.sized(-half_width).sized(half_width) & metal
            if wide.is_empty():
                continue

            # one dbu more, since the run must exceed the limit and KLayout accepts an equal one
            minimum_run = round(run / dbu) + 1
            pairs = metal.separation_check(
                wide, round(space / dbu), False, db.Region.Euclidian, None,
                minimum_run, None, False)
            for pair in pairs.each():
                if unshielded_run(pair, metal) >= minimum_run:
                    markers.append((pair.polygon(0), pair.distance()))

        # a space seen from both wide lines, or under both rules of a layer, is one violation
        merged = db.Region()
        for polygon, _ in markers:
            merged.insert(polygon)
        for piece in merged.merged().each():
            distance = min(space for polygon, space in markers if piece.touches(polygon))
            found.append((layer, distance * dbu, piece.bbox().center().to_dtype(dbu)))
    return found


def main():
    parser = argparse.ArgumentParser(description="LU.b tie distance and wide-line spacing of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, when the GDS has more than one")
    parser.add_argument("--check", action="store_true",
                        help="exit 3 where LU.b or the wide-line spacing rule is broken")
    args = parser.parse_args()

    try:
        layout, cell = load_cell(args.gds, args.cell)
        regions = read_layers(layout, cell)
        if all(region.is_empty() for region in regions.values()):
            raise RuleError(f"none of the rule layers has shapes in {cell.name}")

        distance = tie_distance(regions)
        if distance is None:
            print(f"rules: no N+ in the substrate of {cell.name}", file=sys.stderr)
            distance = 0
        elif distance * layout.dbu > TIE_DISTANCE_LIMIT_UM:
            print(f"rules: N+ lies {distance * layout.dbu:.3f} um from a substrate tie, "
                  f"LU.b allows {TIE_DISTANCE_LIMIT_UM:g} um", file=sys.stderr)

        violations = wide_space_violations(regions, layout.dbu)
        for layer, space, place in violations:
            print(f"rules: {layer} space {space:.3f} um beside a wide line at {place}", file=sys.stderr)

        print(f"lu_b_max_um = {distance * layout.dbu:.3f}")
        print(f"wide_space_violations = {len(violations)}")
        if args.check and (distance * layout.dbu > TIE_DISTANCE_LIMIT_UM or violations):
            return 3
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
