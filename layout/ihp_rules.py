#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ihp_rules.py: latch-up tie distance and wide-line spacing
# ---------------------------------------------------------------------------
"""Measure two of the kit's rules on a GDS: LU.b and the wide-line spacing rules.

    python3 layout/ihp_rules.py build/layout/aalca_ota.gds [...]

Exit 0 when every file is clean, 1 on a violation, 2 when a file cannot be measured.
"""

import math
import sys

import klayout.db as db

from gds_top import LayoutError, read_top

# GDS layers (the kit's layer table)
ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b: every part of N+ Activ outside a well lies within this distance of a substrate tie
TIE_REACH_UM = 20.0

# Wide-line spacing: layer, line wider than, parallel run above, least space, rule name
SPACING_RULES = [
    ("Metal1",    0.30,  1.0, 0.22, "M1.e"),
    ("Metal1",   10.0,  10.0, 0.60, "M1.f"),
    ("Metal2",    0.39,  1.0, 0.24, "M2.e"),
    ("Metal2",   10.0,  10.0, 0.60, "M2.f"),
    ("Metal3",    0.39,  1.0, 0.24, "M3.e"),
    ("Metal3",   10.0,  10.0, 0.60, "M3.f"),
    ("Metal4",    0.39,  1.0, 0.24, "M4.e"),
    ("Metal4",   10.0,  10.0, 0.60, "M4.f"),
    ("Metal5",    0.39,  1.0, 0.24, "M5.e"),
    ("Metal5",   10.0,  10.0, 0.60, "M5.f"),
    ("TopMetal2", 5.0,  50.0, 5.00, "TM2.bR"),
]


# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def um(layout, value):
    return int(round(value / layout.dbu))


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

def disc(radius):
    """A 64-gon inscribed in a circle, so the reach it gives never exceeds the radius."""
    points = [db.Point(int(radius * math.cos(2 * math.pi * k / 64)),
                       int(radius * math.sin(2 * math.pi * k / 64))) for k in range(64)]
    return db.Polygon(points)


def tie_distance(layout, top):
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    nwell = flat(layout, top, NWELL)
    extent = db.Region(top.bbox().enlarged(um(layout, 1.0), um(layout, 1.0)))
    pwell = extent - nwell - flat(layout, top, PWELL_BLOCK)

    nplus = (activ - (psd + flat(layout, top, NSD_BLOCK))) & pwell
    ties = ((activ & psd) & pwell).interacting(flat(layout, top, CONT))
    reach = ties.minkowski_sum(disc(um(layout, TIE_REACH_UM))) if not ties.is_empty() else db.Region()
    far = nplus - reach
    far.merge()
    area = nplus.area() * layout.dbu ** 2
    return far, f"N+ outside wells {area:.1f} um2, {ties.count()} ties"


# ---------------------------------------------------------------------------
# Wide-line spacing
# ---------------------------------------------------------------------------

def wide_spacing(layout, top, metal, width, run, space):
    region = flat(layout, top, METALS[metal])
    half = um(layout, width / 2)
    wide = region.sized(-half).sized(half)
    if wide.is_empty():
        return db.EdgePairs(), 0
    # Unshielded: shielded, a wide line's own edge in `wide` hides its twin in `region`, and two wide
    # lines side by side then read clean.
    pairs = region.separation_check(wide, um(layout, space), False, db.Region.Euclidian, None,
                                    um(layout, run) + 1, None, False)
    return pairs, wide.count()


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def measure(path):
    layout, top = read_top(path)
    layers = [ACTIV] + list(METALS.values())
    if all(flat(layout, top, layer).is_empty() for layer in layers):
        raise LayoutError(f"{path}: no Activ and no metal in {top.name}")

    failed = 0
    far, note = tie_distance(layout, top)
    print(f"{top.name:12s} LU.b    {far.count():4d} violations  ({note})")
    for box in far.each():
        print(f"{'':12s}   N+ beyond {TIE_REACH_UM:g} um of a tie: {box.bbox().to_dtype(layout.dbu)}")
    failed += far.count()

    for metal, width, run, space, name in SPACING_RULES:
        pairs, lines = wide_spacing(layout, top, metal, width, run, space)
        if lines == 0:
            continue
        print(f"{top.name:12s} {name:7s} {pairs.count():4d} violations  "
              f"({lines} {metal} lines wider than {width:g} um; space {space:g} um over runs above {run:g} um)")
        for pair in pairs.each():
            print(f"{'':12s}   {pair.to_dtype(layout.dbu)}")
        failed += pairs.count()
    return failed


def main(paths):
    if not paths:
        print("usage: ihp_rules.py LAYOUT.gds [...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            if measure(path):
                status = max(status, 1)
        except LayoutError as error:
            print(f"ihp_rules: {error}", file=sys.stderr)
            status = 2
    print("ihp_rules:", {0: "clean", 1: "VIOLATIONS", 2: "NOT MEASURED"}[status])
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
