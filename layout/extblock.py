# ---------------------------------------------------------------------------
# extblock.py: EXTBlock over the rppd bodies of a GDS
# ---------------------------------------------------------------------------

import sys

import klayout.db as db

GATPOLY   = (5, 0)
POLYRES   = (128, 0)
EXTBLOCK  = (111, 0)
ENCLOSE   = 0.18          # Rppd.d, around the whole poly with its heads
CLOSE_GAP = 0.155         # half of EXTB.b's 0.31 um space, so narrower gaps are filled


def fail(message):
    sys.exit(f"extblock: error: {message}")


def mark(layout, top):
    """EXTBlock region for one top cell, or None when it holds no rppd."""
    dbu = layout.dbu
    polyres = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    rppd_cells = [layout.cell(index).name for index in top.called_cells()
                  if layout.cell(index).name.lower().startswith("rppd")]
    if polyres.is_empty():
        if rppd_cells:
            fail(f"{top.name} holds {', '.join(sorted(set(rppd_cells)))} but no PolyRes {POLYRES} to mark")
        return None

    # Magic draws the rppd body on PolyRes only and its heads on GatPoly.
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY))) + polyres
    bodies = poly.merged().interacting(polyres)
    grow = round(ENCLOSE / dbu)
    close = round(CLOSE_GAP / dbu)
    block = bodies.sized(grow).sized(close).sized(-close).merged()
    if block.is_empty() or not (polyres - block).is_empty():
        fail(f"{top.name}: the EXTBlock drawn does not cover every rppd body")
    return block


def main():
    if len(sys.argv) != 2:
        fail("usage: extblock.py CELL.gds")
    path = sys.argv[1]
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read {path}: {error}")
    if not layout.top_cells():
        fail(f"{path} holds no cell")

    marked = 0
    for top in layout.top_cells():
        block = mark(layout, top)
        if block is not None:
            top.shapes(layout.layer(*EXTBLOCK)).insert(block)
            marked += block.count()

    # A GDS with no rppd is left as Magic wrote it.
    if marked:
        layout.write(path)
        print(f"extblock: {marked} EXTBlock shape(s) added to {path}")


if __name__ == "__main__":
    main()
