# ---------------------------------------------------------------------------
# test_lef.py: LEF abstracts written from a drawn block
# ---------------------------------------------------------------------------
import re
import subprocess
import sys

import klayout.db as db

from spicerun import ROOT

SCRIPT = ROOT / "layout" / "lef.py"
METAL5, METAL5_LABEL = (67, 0), (67, 25)
TOPMETAL1, TOPMETAL1_LABEL = (126, 0), (126, 25)
METAL4 = (50, 0)

SYMBOL = """v {xschem version=3.4.7 file_version=1.2}
K {type=primitive}
B 5 -152.5 -2.5 -147.5 2.5 {name=IN dir=in sim_pinnumber=2}
B 5 -152.5 -42.5 -147.5 -37.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 147.5 -2.5 152.5 2.5 {name=OUT dir=out sim_pinnumber=3}
"""


def block(tmp_path, labels=("VDD", "IN", "OUT"), out_reaches_edge=True):
    """A 40 x 30 um block: a leaf's Metal4, a TopMetal1 rail, Metal5 pins at the edges."""
    layout = db.Layout()
    layout.dbu = 0.001
    leaf = layout.create_cell("leaf")
    leaf.shapes(layout.layer(*METAL4)).insert(db.DBox(5, 5, 35, 25))
    top = layout.create_cell("block")
    top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans()))
    shapes = {
        "VDD": (TOPMETAL1, db.DBox(0, 26, 40, 28)),
        "IN": (METAL5, db.DBox(0, 10, 6, 10.6)),
        "OUT": (METAL5, db.DBox(30 if out_reaches_edge else 20, 14, 40 if out_reaches_edge else 30, 14.6)),
    }
    for name, (layer, box) in shapes.items():
        top.shapes(layout.layer(*layer)).insert(box)
        if name in labels:
            label = TOPMETAL1_LABEL if layer == TOPMETAL1 else METAL5_LABEL
            top.shapes(layout.layer(*label)).insert(db.DText(name, box.center().x, box.center().y))
    # an inner Metal5 wire of no port
    top.shapes(layout.layer(*METAL5)).insert(db.DBox(10, 20, 20, 20.5))
    # the outline reaches y = 0 and y = 30
    top.shapes(layout.layer(*METAL4)).insert(db.DBox(39, 0, 40, 30))
    gds = tmp_path / "block.gds"
    layout.write(str(gds))
    return gds


def write(tmp_path, gds, symbol=SYMBOL):
    sym = tmp_path / "block.sym"
    sym.write_text(symbol)
    out = tmp_path / "block.lef"
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), str(sym), str(out)], capture_output=True, text=True)
    return result, out


def pins(text):
    return {name: body for name, body in re.findall(r"(?s)\n  PIN (\S+)\n(.*?)\n  END \1", text)}


def rects(body, layer):
    found = re.search(rf"(?s)LAYER {layer} ;(.*?)(?:LAYER|END)", body)
    return [tuple(map(float, rect)) for rect in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", found[1])] if found else []


def test_pins_in_symbol_order_with_directions(tmp_path):
    result, out = write(tmp_path, block(tmp_path))
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    found = pins(text)
    assert list(found) == ["VDD", "IN", "OUT"]
    assert "USE POWER" in found["VDD"] and "DIRECTION INPUT" in found["IN"] and "DIRECTION OUTPUT" in found["OUT"]
    assert rects(found["VDD"], "TopMetal1") == [(0, 26, 40, 28)]
    assert rects(found["IN"], "Metal5") == [(0, 10, 6, 10.6)]
    assert "SIZE 40.000 BY 30.000" in text and "ORIGIN 0.000 0.000" in text


def test_obstructions_clear_of_pins_and_cover_the_rest(tmp_path):
    result, out = write(tmp_path, block(tmp_path))
    assert result.returncode == 0, result.stderr
    obstruction = out.read_text().split("\n  OBS\n")[1]
    blocked = db.Region([db.Box(*[round(v * 1000) for v in rect]) for rect in rects(obstruction, "Metal5")])
    pin = db.Region(db.Box(0, 10000, 6000, 10600))
    assert (blocked & pin.sized(200)).is_empty()
    assert blocked.interacting(db.Region(db.Box(10000, 20000, 20000, 20500))).count() == 1
    assert rects(obstruction, "Metal4") == [(0, 0, 40, 30)]
    assert "TopMetal2" not in obstruction


# inputs that must fail

def test_port_without_a_label(tmp_path):
    result, out = write(tmp_path, block(tmp_path, labels=("VDD", "IN")))
    assert result.returncode == 1 and not out.exists() and "OUT" in result.stderr


def test_pin_inside_the_block(tmp_path):
    result, out = write(tmp_path, block(tmp_path, out_reaches_edge=False))
    assert result.returncode == 1 and not out.exists()


def test_symbol_pin_numbers_with_a_gap(tmp_path):
    result, out = write(tmp_path, block(tmp_path), SYMBOL.replace("sim_pinnumber=3", "sim_pinnumber=4"))
    assert result.returncode == 1 and not out.exists()


def test_garbled_layout(tmp_path):
    gds = tmp_path / "block.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    result, out = write(tmp_path, gds)
    assert result.returncode == 1 and not out.exists()
