# ---------------------------------------------------------------------------
# test_extblock.py: EXTBlock added over drawn rppd bodies
# ---------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "extblock.py"
GATPOLY, POLYRES, EXTBLOCK, METAL1 = (5, 0), (128, 0), (111, 0), (8, 0)


def draw(path, boxes, child=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    if child:
        cell = layout.create_cell(child)
        cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    layout.write(str(path))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def extblock(path):
    """Boxes of the merged EXTBlock shapes."""
    layout = db.Layout()
    layout.read(str(path))
    region = db.Region(layout.top_cells()[0].begin_shapes_rec(layout.layer(*EXTBLOCK))).merged()
    return [polygon.bbox() for polygon in region.each()]


# a 1 um wide, 10 um long body with its heads on GatPoly
RESISTOR = [(POLYRES, 0, 0, 1, 10), (GATPOLY, 0, -1, 1, 0), (GATPOLY, 0, 10, 1, 11)]


def test_body_and_heads_covered(tmp_path):
    path = draw(tmp_path / "r.gds", RESISTOR)
    assert run(path).returncode == 0
    assert extblock(path) == [db.Box(-180, -1180, 1180, 11180)]


def test_two_bodies_apart(tmp_path):
    second = [(layer, x1 + 5, y1, x2 + 5, y2) for layer, x1, y1, x2, y2 in RESISTOR]
    path = draw(tmp_path / "r.gds", RESISTOR + second)
    assert run(path).returncode == 0
    assert len(extblock(path)) == 2


def test_cell_without_rppd_unchanged(tmp_path):
    path = draw(tmp_path / "m.gds", [(METAL1, 0, 0, 2, 2), (GATPOLY, 0, 0, 1, 3)])
    before = path.read_bytes()
    assert run(path).returncode == 0
    assert path.read_bytes() == before


# inputs that must fail

def test_rppd_cell_without_body(tmp_path):
    assert run(draw(tmp_path / "r.gds", [], child="rppd_ABCDEF")).returncode != 0


def test_garbled_file(tmp_path):
    path = tmp_path / "g.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    assert run(path).returncode != 0


def test_missing_file(tmp_path):
    assert run(tmp_path / "absent.gds").returncode != 0


def test_no_arguments():
    assert run().returncode != 0
