# ---------------------------------------------------------------------------
# test_well_junction.py: NWell junctions added to an extraction
# ---------------------------------------------------------------------------
import pathlib
import re
import subprocess
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "well_junction.py"
LAYERS = {"NWell": (31, 0), "Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0), "Metal1": (8, 0),
          "Via1": (19, 0), "Metal2": (10, 0)}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25)}
NETLIST = """* cell, extracted by Magic
.subckt cell TAIL OUT VDD VSS
X1 OUT G TAIL TAIL sg13_hv_pmos w=1u l=1u
X2 VDD G VDD VDD sg13_hv_pmos w=1u l=1u
.ends cell
"""


def tap(x, y, metal="Metal1"):
    boxes = [("Activ", x, y, x + 2, y + 2), ("Cont", x + 0.92, y + 0.92, x + 1.08, y + 1.08),
             ("Metal1", x, y, x + 2, y + 2)]
    if metal == "Metal2":
        boxes += [("Via1", x + 0.9, y + 0.9, x + 1.1, y + 1.1), ("Metal2", x, y, x + 2, y + 2)]
    return boxes


def draw(path, boxes, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell")
    for name, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
    for text, layer, x, y in labels:
        cell.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def run(tmp_path, boxes, labels, netlist=NETLIST):
    gds = draw(tmp_path / "cell.gds", boxes, labels)
    source = tmp_path / "cell.spice"
    source.write_text(netlist)
    out = tmp_path / "cell.wells.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), str(source), str(out)],
                            capture_output=True, text=True)
    return result, out


def capacitors(text):
    return {fields[1]: float(fields[3]) for fields in map(str.split, text.splitlines())
            if fields and fields[0].lower().startswith("cwell")}


# A 10 x 20 um well: 200 um2 and 60 um of edge, 0.07013 fF/um2 and 0.4713 fF/um.
PAIR_WELL = [("NWell", 0, 0, 10, 20)] + tap(1, 1)
# a PMOS drain in the same well, on a labelled metal of its own: must not join the well
DRAIN = [("Activ", 5, 5, 8, 15), ("pSD", 4.9, 4.9, 8.1, 15.1), ("Cont", 6.4, 9.9, 6.56, 10.06),
         ("Metal1", 5, 5, 8, 15)]


def test_known_well(tmp_path):
    result, out = run(tmp_path, PAIR_WELL + DRAIN, [("TAIL", "Metal1", 2, 2), ("OUT", "Metal1", 6, 10)])
    assert result.returncode == 0, result.stderr
    found = capacitors(out.read_text())
    assert list(found) == ["TAIL"]
    assert abs(found["TAIL"] - 42.304e-15) < 0.01e-15


def test_two_wells_through_a_via(tmp_path):
    second = [("NWell", 30, 0, 35, 5)] + tap(31, 1, "Metal2")
    result, out = run(tmp_path, PAIR_WELL + second, [("TAIL", "Metal1", 2, 2), ("VDD", "Metal2", 32, 2)])
    assert result.returncode == 0, result.stderr
    found = capacitors(out.read_text())
    assert set(found) == {"TAIL", "VDD"}
    assert abs(found["VDD"] - (0.07013 * 25 + 0.4713 * 20) * 1e-15) < 0.01e-15


def test_junctions_go_inside_the_subcircuit(tmp_path):
    result, out = run(tmp_path, PAIR_WELL, [("TAIL", "Metal1", 2, 2)])
    lines = out.read_text().splitlines()
    ends = next(index for index, line in enumerate(lines) if line.startswith(".ends"))
    assert re.match(r"Cwell1 TAIL VSS ", lines[ends - 1])


# inputs that must fail

def test_well_without_a_label(tmp_path):
    result, out = run(tmp_path, PAIR_WELL, [])
    assert result.returncode == 1 and not out.exists()


def test_pdiff_is_no_tap(tmp_path):
    boxes = [("NWell", 0, 0, 10, 20)] + DRAIN
    result, out = run(tmp_path, boxes, [("OUT", "Metal1", 6, 10)])
    assert result.returncode == 1 and not out.exists()


def test_net_missing_from_netlist(tmp_path):
    result, out = run(tmp_path, PAIR_WELL, [("NWELLNET", "Metal1", 2, 2)])
    assert result.returncode == 1 and not out.exists()


def test_netlist_without_ends(tmp_path):
    result, out = run(tmp_path, PAIR_WELL, [("TAIL", "Metal1", 2, 2)], NETLIST.replace(".ends cell\n", ""))
    assert result.returncode == 1 and not out.exists()


def test_missing_netlist(tmp_path):
    gds = draw(tmp_path / "cell.gds", PAIR_WELL, [("TAIL", "Metal1", 2, 2)])
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), str(tmp_path / "absent.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1


def test_garbled_layout(tmp_path):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), str(source), str(tmp_path / "o.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1


# A product cell: the pair's well inside a placed leaf, which Magic names by GDS property 61. Its net
# stays in the leaf, and the extraction names it after the schematic's path (xamp_xota_tail). Each leaf
# reaches the top cell's VSS rail, as a placed leaf does.
PRODUCT_NETLIST = """* product, extracted by Magic
.subckt product VDD VSS
X1 VDD G xamp_xota_tail xamp_xota_tail sg13_hv_pmos w=1u l=1u
X2 VDD G xamp_xother_tail xamp_xother_tail sg13_hv_pmos w=1u l=1u
.ends product
"""


def product(tmp_path, names, netlist=PRODUCT_NETLIST):
    layout = db.Layout()
    layout.dbu = 0.001
    leaf = layout.create_cell("leaf")
    for name, x1, y1, x2, y2 in PAIR_WELL:
        leaf.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
    leaf.shapes(layout.layer(*LABELS["Metal1"])).insert(db.DText("TAIL", 2, 2))
    leaf.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(12, 0, 14, 20))
    top = layout.create_cell("product")
    top.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(0, -5, 40 * len(names), -3))
    top.shapes(layout.layer(*LABELS["Metal1"])).insert(db.DText("VSS", 1, -4))
    for number, name in enumerate(names):
        instance = top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(db.DVector(40 * number, 0))))
        top.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(40 * number + 12, -4, 40 * number + 14, 1))
        if name:
            instance.set_property(61, name)
    gds = tmp_path / "product.gds"
    layout.write(str(gds))
    source = tmp_path / "product.spice"
    source.write_text(netlist)
    out = tmp_path / "product.wells.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), str(source), str(out)], capture_output=True, text=True)
    return result, out


def test_well_inside_a_placed_leaf(tmp_path):
    result, out = product(tmp_path, ["xota"])
    assert result.returncode == 0, result.stderr
    assert list(capacitors(out.read_text())) == ["xamp_xota_tail"]


def test_two_placements_keep_their_names(tmp_path):
    result, out = product(tmp_path, ["xother", "xota"])
    assert result.returncode == 0, result.stderr
    assert sorted(capacitors(out.read_text())) == ["xamp_xota_tail", "xamp_xother_tail"]


def test_leaf_placed_without_a_name(tmp_path):
    result, out = product(tmp_path, [""])
    assert result.returncode == 1 and not out.exists()


def test_ambiguous_leaf_net(tmp_path):
    netlist = PRODUCT_NETLIST.replace("xamp_xother_tail", "ymp_xota_tail")
    result, out = product(tmp_path, ["xota"], netlist)
    assert result.returncode == 1 and "could be" in result.stderr
