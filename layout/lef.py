#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lef.py: a drawn block's LEF abstract, from its GDS
# ---------------------------------------------------------------------------
"""Write the LEF abstract of a product cell that a chip team places.

    python3 layout/lef.py build/layout/aalca.gds design/aalca.sym build/lef/aalca.lef

The pins are the top cell's own metal of each port's net, on the layer of its label, in the pieces that
reach the cell's outline: the supply rails across the whole width and the signal pins at the edges. Every
metal layer that the cell draws is otherwise obstructed over the whole outline, but for a clearance of
one spacing around its pins. TopMetal2 is left free for the chip's supply grid. The xschem symbol gives
the pins' order (sim_pinnumber) and directions.
"""

import re
import sys
from pathlib import Path

import klayout.db as db

from gds_top import LayoutError, read_top

# LEF name: GDS drawing layer, least spacing in um
METALS = {
    "Metal1":    ((8, 0), 0.18),
    "Metal2":    ((10, 0), 0.21),
    "Metal3":    ((30, 0), 0.21),
    "Metal4":    ((50, 0), 0.21),
    "Metal5":    ((67, 0), 0.21),
    "TopMetal1": ((126, 0), 1.64),
    "TopMetal2": ((134, 0), 2.0),
}
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
LABEL_DATATYPE = 25
FREE_LAYERS = {"TopMetal2"}
DIRECTIONS = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
USES = {"VDD": "POWER", "VSS": "GROUND"}


class AbstractError(Exception):
    pass


# ---------------------------------------------------------------------------
# Ports, from the symbol
# ---------------------------------------------------------------------------

def symbol_ports(path):
    """[(name, LEF direction)] in sim_pinnumber order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AbstractError(f"cannot read {path}: {error}")
    pins = []
    for attributes in re.findall(r"(?m)^B 5 [-\d.\s]+\{([^}]*)\}", text):
        fields = dict(re.findall(r"(\w+)=(\S+)", attributes))
        if "name" not in fields or "sim_pinnumber" not in fields:
            raise AbstractError(f"{path}: a pin without name or sim_pinnumber: {attributes}")
        pins.append((int(fields["sim_pinnumber"]), fields["name"], DIRECTIONS.get(fields.get("dir", "inout"), "INOUT")))
    numbers = sorted(number for number, _, _ in pins)
    if not pins or numbers != list(range(1, len(pins) + 1)):
        raise AbstractError(f"{path}: sim_pinnumber is not 1 to {len(pins)}: {numbers}")
    return [(name, direction) for _, name, direction in sorted(pins)]


# ---------------------------------------------------------------------------
# Nets of the top cell's metal
# ---------------------------------------------------------------------------

def connectivity(layout, top):
    """The extracted metal nets, and {LEF layer: its conductor layer}."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    wires = {name: l2n.make_layer(layout.layer(*drawing), name) for name, (drawing, _) in METALS.items()}
    cuts = [l2n.make_layer(layout.layer(*cut), f"cut{n}") for n, cut in enumerate(VIAS)]
    for conductor in list(wires.values()) + cuts:
        l2n.connect(conductor)
    stack = list(wires.values())
    for lower, cut, upper in zip(stack, cuts, stack[1:]):
        l2n.connect(lower, cut)
        l2n.connect(cut, upper)
    l2n.extract_netlist()
    return l2n, wires


def top_labels(layout, top):
    """{text: [(LEF layer, point)]} of the labels drawn in the top cell itself."""
    found = {}
    for name, ((number, _), _) in METALS.items():
        index = layout.find_layer(number, LABEL_DATATYPE)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((name, shape.text.trans.disp))
    return found


def own_region(layout, top, layer):
    index = layout.find_layer(*layer)
    region = db.Region(top.shapes(index)) if index is not None else db.Region()
    return region.merged()


def pin_shapes(layout, top, l2n, wires, labels, port, outline):
    """{LEF layer: Region} of the port: its net's own top-cell metal on the label's layer, reaching the outline."""
    if port not in labels:
        raise AbstractError(f"the port {port} has no label in {top.name}")
    edge = db.Region(outline) - db.Region(outline.enlarged(-1, -1))
    found = {}
    for layer, point in labels[port]:
        net = l2n.probe_net(wires[layer], point)
        if net is None:
            raise AbstractError(f"the label {port} lies on no {layer}")
        metal = l2n.shapes_of_net(net, wires[layer], True) & own_region(layout, top, METALS[layer][0])
        reaching = metal.merged().interacting(edge)
        if reaching.is_empty():
            raise AbstractError(f"the port {port} has no {layer} of its own at the outline")
        found[layer] = found.get(layer, db.Region()) + reaching
    return found


# ---------------------------------------------------------------------------
# LEF text
# ---------------------------------------------------------------------------

def rectangles(region, dbu):
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = polygon.bbox()
        if polygon.is_box():
            boxes.append(box)
        else:
            raise AbstractError(f"a non-rectilinear shape at {box.to_dtype(dbu)}")
    return sorted(boxes, key=lambda box: (-box.top, box.left))


def rect_lines(region, dbu, indent):
    return [f"{indent}RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f} ;"
            for box in rectangles(region, dbu)]


def abstract(gds, symbol, out_name):
    try:
        layout, top = read_top(gds)
    except LayoutError as error:
        raise AbstractError(str(error))
    dbu = layout.dbu
    outline = top.bbox()
    ports = symbol_ports(symbol)
    l2n, wires = connectivity(layout, top)
    labels = top_labels(layout, top)

    pins = {port: pin_shapes(layout, top, l2n, wires, labels, port, outline) for port, _ in ports}
    lines = [
        "# ---------------------------------------------------------------------------",
        f"# {out_name}: abstract of the product cell {top.name}",
        "# ---------------------------------------------------------------------------",
        "# Written by layout/lef.py from the drawn cell (make lef); not edited by hand.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {top.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {top.name} ;",
        f"  ORIGIN {-outline.left * dbu:.3f} {-outline.bottom * dbu:.3f} ;",
        f"  SIZE {outline.width() * dbu:.3f} BY {outline.height() * dbu:.3f} ;",
    ]
    for port, direction in ports:
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;"]
        if port in USES:
            lines.append(f"    USE {USES[port]} ;")
        lines.append("    PORT")
        for layer, region in pins[port].items():
            lines.append(f"      LAYER {layer} ;")
            lines += rect_lines(region, dbu, "        ")
        lines += ["    END", f"  END {port}"]

    lines.append("  OBS")
    for layer, (drawing, space) in METALS.items():
        index = layout.find_layer(*drawing)
        if layer in FREE_LAYERS or index is None or db.Region(top.begin_shapes_rec(index)).is_empty():
            continue
        clear = sum((pin[layer] for pin in pins.values() if layer in pin), db.Region())
        blocked = db.Region(outline) - clear.sized(round(space / dbu))
        lines.append(f"    LAYER {layer} ;")
        lines += rect_lines(blocked, dbu, "      ")
    lines += ["  END", f"END {top.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: lef.py CELL.gds CELL.sym OUT.lef", file=sys.stderr)
        return 2
    gds, symbol, out = argv
    try:
        text = abstract(gds, symbol, Path(out).name)
    except AbstractError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
