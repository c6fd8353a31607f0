#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH_UM = 20.0

# rule, layer, line wider than, parallel run above, least space (all um)
WIDE_SPACE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[("Mn.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[("Mn.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class KitRulesError(Exception):
    pass


def load_top_cell(gds, top_name):
    path = Path(gds)
    if not path.is_file():
        raise KitRulesError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitRulesError(f"cannot read {gds}: {error}") from None

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise KitRulesError(f"{gds} has no cell {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops) or "none"
        raise KitRulesError(f"{gds} needs a top cell named, it has {len(tops)} top cells ({names})")
    return layout, tops[0]


def flat_layers(layout, cell):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        regions[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return regions


def place(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def tie_distance_violations(regions, dbu):
    # n+ active as the kit's deck derives it: Activ not under pSD or nSD:block, so an Activ
    # that carries no implant layer at all counts as n+ as well
    outside_well = regions["NWell"] + regions["PWell.block"]
    n_active = regions["Activ"] - regions["pSD"] - regions["nSD.block"] - outside_well
    ties = (regions["Activ"] & regions["pSD"]) - outside_well
    if n_active.is_empty():
        return []

    # the 512-gon circumscribes the 20 um circle and its corners are rounded outwards, so the
    # reach is never short and at most 2 nm long; the kit's deck grows in 0.5 um octagon steps
    radius = TIE_REACH_UM / dbu / math.cos(math.pi / 512)
    corners = []
    for k in range(512):
        x = radius * math.cos(2 * math.pi * k / 512)
        y = radius * math.sin(2 * math.pi * k / 512)
        corners.append(db.Point(math.copysign(math.ceil(abs(x)), x), math.copysign(math.ceil(abs(y)), y)))
    circle = db.Polygon(corners)
    reach = db.Region()
    for tie in ties.each_merged():
        reach.insert(db.Region(tie).minkowski_sum(circle))
    beyond = (n_active - reach).merged()

    lines = []
    for part in beyond.each():
        lines.append(f"LU.b n+ active farther than {TIE_REACH_UM:g} um from a substrate tie, "
                     f"{part.area() * dbu * dbu:.3f} um2 at {place(part.bbox(), dbu)}")
    return lines


def wide_space_violations(regions, dbu):
    lines = []
    for rule, layer, width, run, space in WIDE_SPACE_RULES:
        metal = regions[layer]
        if metal.is_empty():
            continue

        # an opening by half the width keeps the parts of a line wider than the width
        half = round(width / dbu) // 2
        candidates = metal - regions["IND"] if layer == "TopMetal2" else metal
        wide = candidates.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # two wide lines facing each other need their own check: each line's wide edge lies on its
        # metal edge, and that coincident edge shields the pair from a check of metal against wide
        limits = dict(metrics=db.Metrics.Projection, min_projection=round(run / dbu) + 1)
        pairs = metal.separation_check(wide, round(space / dbu), **limits)
        pairs += wide.space_check(round(space / dbu), **limits)
        seen = set()
        for pair in pairs.each():
            key = frozenset(tuple(sorted([(e.p1.x, e.p1.y), (e.p2.x, e.p2.y)])) for e in (pair.first, pair.second))
            if key in seen:
                continue
            seen.add(key)
            length = min(pair.first.length(), pair.second.length()) * dbu
            lines.append(f"{rule} {layer} space {pair.distance() * dbu:.3f} um beside a line wider than "
                         f"{width:g} um over a run of {length:.3f} um, at least {space:g} um, "
                         f"at {place(pair.bbox(), dbu)}")
    return lines


def check(gds, top_name=None):
    layout, cell = load_top_cell(gds, top_name)
    regions = flat_layers(layout, cell)
    if all(region.is_empty() for region in regions.values()):
        raise KitRulesError(f"cell {cell.name} of {gds} has no shapes on the checked layers")
    return tie_distance_violations(regions, layout.dbu) + wide_space_violations(regions, layout.dbu)


def main():
    parser = argparse.ArgumentParser(description="LU.b and the wide-line spacing rules of IHP SG13G2")
    parser.add_argument("gds")
    parser.add_argument("top_cell", nargs="?")
    arguments = parser.parse_args()

    try:
        violations = check(arguments.gds, arguments.top_cell)
    except KitRulesError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1

    for line in violations:
        print(line)
    print(f"kit_rules: {len(violations)} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
