# ---------------------------------------------------------------------------
# test_extblock.py: EXTBlock and nSD added over drawn resistor bodies
# ---------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "extblock.py"
GATPOLY, POLYRES, EXTBLOCK, METAL1 = (5, 0), (128, 0), (111, 0), (8, 0)
NSD, PSD = (7, 0), (14, 0)


def draw(path, boxes, child=None, child_boxes=None, offset=(0, 0)):
    """A top cell with boxes, and optionally one child cell placed at offset (um)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    if child:
        cell = layout.create_cell(child)
        for layer, x1, y1, x2, y2 in child_boxes or [(METAL1, 0, 0, 1, 1)]:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(*[round(v * 1000) for v in offset]))))
    layout.write(str(path))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def boxes(path, layer=EXTBLOCK):
    """Boxes of the merged shapes on one layer."""
    layout = db.Layout()
    layout.read(str(path))
    region = db.Region(layout.top_cells()[0].begin_shapes_rec(layout.layer(*layer))).merged()
    return [polygon.bbox() for polygon in region.each()]


def extblock(path):
    return boxes(path, EXTBLOCK)


# a 1 um wide, 10 um long body with its heads on GatPoly
RESISTOR = [(POLYRES, 0, 0, 1, 10), (GATPOLY, 0, -1, 1, 0), (GATPOLY, 0, 10, 1, 11)]

# Magic's rhigh: two 0.5 um segments 0.48 um apart, pSD 0.18 um around the poly
RHIGH = [(POLYRES, 0, 0, 0.5, 10), (GATPOLY, 0, -0.43, 0.5, 0), (GATPOLY, 0, 10, 0.5, 10.43),
         (POLYRES, 0.98, 0, 1.48, 10), (GATPOLY, 0.98, -0.43, 1.48, 0), (GATPOLY, 0.98, 10, 1.48, 10.43),
         (PSD, -0.18, -0.61, 1.66, 10.61)]
RHIGH_COVER = db.Box(-180, -610, 1660, 10610)


def test_body_and_heads_covered(tmp_path):
    path = draw(tmp_path / "r.gds", RESISTOR)
    assert run(path).returncode == 0
    assert extblock(path) == [db.Box(-180, -1180, 1180, 11180)]


def test_two_bodies_apart(tmp_path):
    second = [(layer, x1 + 5, y1, x2 + 5, y2) for layer, x1, y1, x2, y2 in RESISTOR]
    path = draw(tmp_path / "r.gds", RESISTOR + second)
    assert run(path).returncode == 0
    assert len(extblock(path)) == 2


def test_cell_without_resistor_unchanged(tmp_path):
    path = draw(tmp_path / "m.gds", [(METAL1, 0, 0, 2, 2), (GATPOLY, 0, 0, 1, 3), (PSD, 0, 0, 2, 2)])
    before = path.read_bytes()
    assert run(path).returncode == 0
    assert path.read_bytes() == before


def test_rhigh_body_marked_as_its_psd(tmp_path):
    path = draw(tmp_path / "h.gds", [], child="rhigh_ABCDEF", child_boxes=RHIGH, offset=(3, 4))
    assert run(path).returncode == 0
    moved = RHIGH_COVER.moved(db.Vector(3000, 4000))
    assert extblock(path) == [moved]
    assert boxes(path, NSD) == [moved]
    assert boxes(path, NSD) == boxes(path, PSD)


def test_rppd_body_marked_without_nsd(tmp_path):
    path = draw(tmp_path / "p.gds", [], child="rppd_ABCDEF", child_boxes=RESISTOR)
    assert run(path).returncode == 0
    assert extblock(path) == [db.Box(-180, -1180, 1180, 11180)]
    assert boxes(path, NSD) == []


def test_rhigh_and_rppd_apart(tmp_path):
    path = draw(tmp_path / "b.gds", RESISTOR, child="rhigh_ABCDEF", child_boxes=RHIGH, offset=(10, 0))
    assert run(path).returncode == 0
    assert len(extblock(path)) == 2
    assert boxes(path, NSD) == [RHIGH_COVER.moved(db.Vector(10000, 0))]


# inputs that must fail

def test_rppd_cell_without_body(tmp_path):
    assert run(draw(tmp_path / "r.gds", [], child="rppd_ABCDEF")).returncode != 0


def test_rhigh_cell_without_body(tmp_path):
    assert run(draw(tmp_path / "h.gds", RESISTOR, child="rhigh_ABCDEF")).returncode != 0


def test_rhigh_touching_rppd(tmp_path):
    path = draw(tmp_path / "t.gds", RESISTOR, child="rhigh_ABCDEF", child_boxes=RHIGH, offset=(1.2, 0))
    assert run(path).returncode != 0


def test_garbled_file(tmp_path):
    path = tmp_path / "g.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    assert run(path).returncode != 0


def test_missing_file(tmp_path):
    assert run(tmp_path / "absent.gds").returncode != 0


def test_no_arguments():
    assert run().returncode != 0
