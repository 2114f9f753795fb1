#!/usr/bin/env python3
import math
import os
import sys

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# RULES
LATCHUP_REACH = 20.0  # LU.b, um
LATCHUP_STEP = 0.5
WIDE_METAL = [  # name, metal, width above, space, run above (um)
    ("M1.e", "Metal1", 0.3, 0.22, 1.0),
    ("M1.f", "Metal1", 10.0, 0.6, 10.0),
    ("M2.e", "Metal2", 0.39, 0.24, 1.0),
    ("M2.f", "Metal2", 10.0, 0.6, 10.0),
    ("M3.e", "Metal3", 0.39, 0.24, 1.0),
    ("M3.f", "Metal3", 10.0, 0.6, 10.0),
    ("M4.e", "Metal4", 0.39, 0.24, 1.0),
    ("M4.f", "Metal4", 10.0, 0.6, 10.0),
    ("M5.e", "Metal5", 0.39, 0.24, 1.0),
    ("M5.f", "Metal5", 10.0, 0.6, 10.0),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]
RULES = ["LU.b"] + [row[0] for row in WIDE_METAL]


class Unreadable(Exception):
    pass


# INPUT
def load(path):
    if not os.path.isfile(path):
        raise Unreadable("no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Unreadable(f"cannot read: {error}".strip())
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{len(tops)} top cells, expected one")
    top = tops[0]
    if not any(region(top, index).count() for index in layout.layer_indexes()):
        raise Unreadable(f"top cell {top.name} has no shapes")
    return layout, top


def region(top, index):
    return db.Region(top.begin_shapes_rec(index))


def shapes(layout, top, number):
    index = layout.find_layer(*number)
    return db.Region() if index is None else region(top, index)


def units(layout, um):
    return round(um / layout.dbu)


# LATCH-UP
def gap(polygon, other):
    """Closest approach of two polygons that do not touch, in database units."""
    best = math.inf
    for first in polygon.each_edge():
        for second in other.each_edge():
            best = min(best, first.euclidian_distance(second.p1), first.euclidian_distance(second.p2),
                       second.euclidian_distance(first.p1), second.euclidian_distance(first.p2))
    return best


def latchup(layout, top):
    activ, psd = shapes(layout, top, ACTIV), shapes(layout, top, PSD)
    digisub = shapes(layout, top, DIGISUB)
    pwell = db.Region(top.bbox()) - shapes(layout, top, PWELL_BLOCK) - shapes(layout, top, NWELL)
    pwell -= digisub - digisub.sized(-1)
    nplus = (activ - (psd | shapes(layout, top, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell

    # The tie grows in 0.5 um octagonal steps as the kit deck does, which reaches a little beyond a
    # true 20 um radius off the corners. Any part of an N+ region inside the grown tie clears all of it.
    reach = ties
    for _ in range(round(LATCHUP_REACH / LATCHUP_STEP)):
        reach = reach.sized(units(layout, LATCHUP_STEP), 1)  # octagon limit

    found = []
    for polygon in nplus.not_interacting(reach).each():
        distance = min((gap(polygon, tie) for tie in ties.each()), default=math.inf)
        found.append(("LU.b", polygon.bbox().center(), "tie at", distance * layout.dbu))
    return found


# WIDE METAL
def wide_metal(layout, top):
    found = []
    for name, metal, width, space, run in WIDE_METAL:
        lines = shapes(layout, top, METALS[metal])
        core = lines - shapes(layout, top, IND) if metal == "TopMetal2" else lines
        half = units(layout, width / 2)
        wide = core.sized(-half).sized(half)
        limit, projection = units(layout, space), units(layout, run) + 1

        # Wide against wide is a space check of its own because a separation check between the metal and
        # its own wide part is shielded by the coincident edges and reports nothing.
        pairs = list(wide.separation_check(lines - wide, limit, False, db.Region.Euclidian, None, projection,
                                           None).each())
        pairs += wide.space_check(limit, False, db.Region.Euclidian, None, projection, None).each()
        for pair in pairs:
            found.append((name, pair.bbox().center(), "space", pair.distance() * layout.dbu))
    return found


# REPORT
def check(path):
    try:
        layout, top = load(path)
    except Unreadable as error:
        print(f"{path}: {error}")
        return 2
    found = latchup(layout, top) + wide_metal(layout, top)
    for rule, centre, measure, value in found:
        where = f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) um"
        amount = f"{value:.3f} um" if math.isfinite(value) else "none"
        print(f"{rule:<7} {top.name} {where} {measure} {amount}")
    counts = {rule: 0 for rule in RULES}
    for violation in found:
        counts[violation[0]] += 1
    print(f"{path} {top.name}: " + ", ".join(f"{rule} {count}" for rule, count in counts.items()))
    return 1 if found else 0


def main(paths):
    if not paths:
        print("usage: rules.py FILE.gds [FILE.gds ...]")
        return 2
    return max(check(path) for path in paths)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
