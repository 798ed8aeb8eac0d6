#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rule_check.py    Substrate-tie distance and wide-metal space
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys

import klayout.db as db

# Kit layers
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
INDUCTOR    = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)

# Wide-line rules: name, width over, run over, space (um)
WIDE_RULES = [
    ("metal1",    (8, 0),   [("M1.e", 0.30, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.60)]),
    ("metal2",    (10, 0),  [("M2.e", 0.39, 1.0, 0.24), ("M2.f", 10.0, 10.0, 0.60)]),
    ("metal3",    (30, 0),  [("M3.e", 0.39, 1.0, 0.24), ("M3.f", 10.0, 10.0, 0.60)]),
    ("metal4",    (50, 0),  [("M4.e", 0.39, 1.0, 0.24), ("M4.f", 10.0, 10.0, 0.60)]),
    ("metal5",    (67, 0),  [("M5.e", 0.39, 1.0, 0.24), ("M5.f", 10.0, 10.0, 0.60)]),
    ("topmetal2", (134, 0), [("TM2.bR", 5.0, 50.0, 5.00)]),
]

# Neighbours farther than this beyond a rule's space are not looked for.
SEARCH_UM = 2.0

DISK_SIDES = 256


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def load(path, cell_name):
    if not os.path.isfile(path):
        raise MeasureError(f"cannot read {path}: not a file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"cannot read {path}: {error}")

    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise MeasureError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise MeasureError(f"{path} holds no cell")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise MeasureError(f"{path} has several top cells ({names}), give --cell")
        top = tops[0]

    top.flatten(True)
    if top.bbox().empty():
        raise MeasureError(f"cell {top.name} in {path} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


# ---------------------------------------------------------------------------
# LU.b substrate-tie distance
# ---------------------------------------------------------------------------

def disk(radius):
    # Vertices lie on the circle, so the grown ties fall short and the
    # distance comes out long by at most radius * (1 - cos(pi / sides)).
    points = []
    for step in range(DISK_SIDES):
        angle = 2 * math.pi * step / DISK_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def tie_distance(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    digisub = region(layout, top, DIGISUB)

    # P-well, N+ active and ptap as the kit's LU.b derives them
    digisub_gap = digisub - digisub.sized(-1)
    pwell = (db.Region(top.bbox()) - region(layout, top, PWELL_BLOCK)
             - region(layout, top, NWELL) - digisub_gap)
    nplus = (activ - (psd + region(layout, top, NSD_BLOCK))) & pwell
    ties = activ & psd & pwell

    if nplus.is_empty():
        raise MeasureError("no N+ active outside an n-well")
    if ties.is_empty():
        raise MeasureError("N+ active outside an n-well but no substrate tie")

    # Bisect on the tie growth that first covers every N+ area
    box = (nplus + ties).bbox()
    low = 0
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / DISK_SIDES)) + 2
    while high - low > 2:
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(disk(middle))).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu


# ---------------------------------------------------------------------------
# Space beside wide lines
# ---------------------------------------------------------------------------

def wide_spaces(layout, top, layer, rules):
    metal = region(layout, top, layer).merged()
    found = False
    spaces = []
    for name, width, run, space in rules:
        if name.startswith("TM2"):
            metal_wide = metal - region(layout, top, INDUCTOR)
        else:
            metal_wide = metal
        half = round(width / 2 / layout.dbu)
        wide = metal_wide.sized(-half).sized(half)
        if wide.is_empty():
            continue
        found = True

        window = round((space + SEARCH_UM) / layout.dbu)
        required = round(space / layout.dbu)

        # Run strictly above the rule's, as in the kit's projection limit
        pairs = metal.separation_check(wide, window, False, db.Region.Euclidian, None,
                                       round(run / layout.dbu) + 1, None)
        for pair in pairs.each():
            distance = pair.distance()
            spaces.append((distance * layout.dbu, (distance - required) * layout.dbu))
    return found, spaces


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def measure(path, cell_name=None):
    layout, top = load(path, cell_name)
    lines = [f"tie_distance_um = {tie_distance(layout, top):.3f}"]

    margins = []
    for name, layer, rules in WIDE_RULES:
        found, spaces = wide_spaces(layout, top, layer, rules)
        _, width, run, space = rules[0]
        if not found:
            lines.append(f"{name}: no line wider than {width:g} um")
        elif not spaces:
            lines.append(f"{name}: no neighbour closer than {space + SEARCH_UM:g} um to a line "
                         f"wider than {width:g} um over a run above {run:g} um")
        else:
            lines.append(f"{name}_wide_space_um = {min(distance for distance, _ in spaces):.3f}")
            lines.append(f"{name}_wide_margin_um = {min(margin for _, margin in spaces):.3f}")
            margins.extend(margin for _, margin in spaces)

    if margins:
        lines.append(f"wide_space_margin_um = {min(margins):.3f}")
    else:
        lines.append("no neighbour beside a wide line on any layer")

    # Printed always, so a layout with no close neighbour still has a figure
    violations = sum(1 for margin in margins if margin < -1e-9)
    lines.append(f"wide_space_violations = {violations}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Substrate-tie distance and wide-metal space")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args()
    try:
        lines = measure(arguments.gds, arguments.cell)
    except MeasureError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
