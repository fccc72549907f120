# ---------------------------------------------------------------------------
# gds_top.py: a GDS file's single top cell, or an error
# ---------------------------------------------------------------------------

import klayout.db as db


class LayoutError(Exception):
    pass


def read_top(path):
    """(layout, top cell) of a GDS file that holds exactly one top cell."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]
