# ---------------------------------------------------------------------------
# extblock.py: EXTBlock and nSD over poly resistor bodies
# ---------------------------------------------------------------------------

import sys

import klayout.db as db

GATPOLY   = (5, 0)
NSD       = (7, 0)
POLYRES   = (128, 0)
EXTBLOCK  = (111, 0)
ENCLOSE   = 0.18          # Rppd.d, Rhi.c and Rhi.e, around the whole poly with its heads
CLOSE_GAP = 0.155         # half of EXTB.b's 0.31 um space, so narrower gaps are filled


def fail(message):
    sys.exit(f"extblock: error: {message}")


def polyres_by_kind(layout, top):
    """PolyRes of the rhigh cells and of everything else (rppd), flattened into the top cell."""
    rhigh, rppd = db.Region(), db.Region()
    shapes = top.begin_shapes_rec(layout.layer(*POLYRES))
    while not shapes.at_end():
        polygon = shapes.shape().polygon.transformed(shapes.trans())
        (rhigh if shapes.cell().name.lower().startswith("rhigh") else rppd).insert(polygon)
        shapes.next()
    return rhigh, rppd


def cover(poly, polyres, dbu):
    """Bodies with their heads, grown by the enclosure, with gaps under EXTB.b filled."""
    bodies = poly.interacting(polyres)
    grow = round(ENCLOSE / dbu)
    close = round(CLOSE_GAP / dbu)
    return bodies.sized(grow).sized(close).sized(-close).merged()


def mark(layout, top):
    """EXTBlock and nSD regions for one top cell, each None where there is nothing to mark."""
    rhigh, rppd = polyres_by_kind(layout, top)
    for kind, found in (("rppd", rppd), ("rhigh", rhigh)):
        cells = [layout.cell(index).name for index in top.called_cells()
                 if layout.cell(index).name.lower().startswith(kind)]
        if cells and found.is_empty():
            fail(f"{top.name} holds {', '.join(sorted(set(cells)))} but no PolyRes {POLYRES} to mark")
    if rhigh.is_empty() and rppd.is_empty():
        return None, None

    # Magic draws a body on PolyRes only and its heads on GatPoly.
    poly = (db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY))) + rhigh + rppd).merged()
    block = (cover(poly, rhigh, layout.dbu) + cover(poly, rppd, layout.dbu)).merged()
    if block.is_empty() or not ((rhigh + rppd) - block).is_empty():
        fail(f"{top.name}: the EXTBlock drawn does not cover every resistor body")

    # The kit's rhigh PCell draws nSD over the same boxes as pSD and EXTBlock.
    implant = None
    if not rhigh.is_empty():
        implant = cover(poly, rhigh, layout.dbu)
        if not (implant & cover(poly, rppd, layout.dbu)).is_empty():
            fail(f"{top.name}: an rhigh and an rppd body lie too close to mark apart")
    return block, implant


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

    marked, implanted = 0, 0
    for top in layout.top_cells():
        block, implant = mark(layout, top)
        if block is not None:
            top.shapes(layout.layer(*EXTBLOCK)).insert(block)
            marked += block.count()
        if implant is not None:
            top.shapes(layout.layer(*NSD)).insert(implant)
            implanted += implant.count()

    # A GDS with no poly resistor is left as Magic wrote it.
    if marked:
        layout.write(path)
        extra = f" and {implanted} nSD shape(s)" if implanted else ""
        print(f"extblock: {marked} EXTBlock shape(s){extra} added to {path}")


if __name__ == "__main__":
    main()
