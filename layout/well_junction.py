#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# well_junction.py: NWell junction capacitance added to an extraction
# ---------------------------------------------------------------------------
"""Add each NWell's junction to the substrate to Magic's C-only netlist of a drawn cell.

    python3 layout/well_junction.py CELL.gds MAGIC.spice OUT.spice

Magic's extraction on this kit leaves the NWell-to-substrate junction out, so an isolated well (the input
pair's, on TAIL) loses its capacitance. Each well's net is found from its taps up through the metal to the
top cell's labels; its area and edge give a capacitor to the substrate net at zero bias, the most that the
junction holds. In a product cell, a well whose net stays inside a placed leaf is named by the leaf's
label after the instance's name, as the extraction names that net (xota_TAIL as xamp_xota_tail).
"""

import re
import sys

import klayout.db as db

from gds_top import LayoutError, read_top

# the kit's NWell-to-substrate junction (diode model doutcaparea_mod), zero bias
AREA_FF_PER_UM2 = 0.07013
EDGE_FF_PER_UM  = 0.4713
SUBSTRATE       = "VSS"

WELL, ACTIV, PSD, GATPOLY, CONT = (31, 0), (1, 0), (14, 0), (5, 0), (6, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS   = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
INSTANCE_NAME = 61
LABEL_DATATYPE = 25


class Unusable(Exception):
    pass


# ---------------------------------------------------------------------------
# Wells and their nets
# ---------------------------------------------------------------------------

def well_nets(path):
    try:
        layout, top = read_top(path)
    except LayoutError as error:
        raise Unusable(str(error))

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(number, datatype=0):
        return l2n.make_layer(layout.layer(number, datatype))

    well = layer(*WELL)
    activ = layer(*ACTIV)
    psd = layer(*PSD)
    gatpoly = layer(*GATPOLY)
    cont = layer(*CONT)
    metals = [layer(*metal) for metal in METALS]
    vias = [layer(*via) for via in VIAS]
    labels = [l2n.make_text_layer(layout.layer(number, LABEL_DATATYPE)) for number, _ in METALS]

    # Only the taps join a well: diffusion and poly are left out, so no transistor shorts its terminals.
    tap = ((activ & well) - psd) - gatpoly
    l2n.register(tap, "tap")
    for conductor in [well, tap, cont] + metals + vias:
        l2n.connect(conductor)
    l2n.connect(well, tap)
    l2n.connect(tap, cont)
    l2n.connect(cont, metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    for metal, text in zip(metals, labels):
        l2n.connect(metal, text)
    l2n.extract_netlist()

    wells = db.Region(top.begin_shapes_rec(layout.layer(*WELL)))
    wells.merge()
    names = instance_names(layout, top)
    found = []
    for polygon in wells.each():
        probe = interior_point(polygon)
        path = []
        net = l2n.probe_net(well, probe, path)
        name = net.name if net is not None else None
        if not name:
            raise Unusable(f"{path}: the NWell at {polygon.bbox().to_dtype(layout.dbu)} reaches no label")
        if path:
            name = "_".join([instance_name(names, one, polygon, layout) for one in path] + [name])
        area = polygon.area() * layout.dbu ** 2
        edge = polygon.perimeter() * layout.dbu
        found.append((name, area, edge))
    return found


def instance_names(layout, top):
    """{(cell name, placement): name} of the top cell's instances, from the names that Magic writes."""
    names = {}
    for instance in top.each_inst():
        name = instance.property(INSTANCE_NAME)
        if name:
            names[instance.cell.name, str(instance.dcplx_trans)] = str(name)
    return names


def instance_name(names, subcircuit, polygon, layout):
    if subcircuit is None:
        raise Unusable(f"the NWell at {polygon.bbox().to_dtype(layout.dbu)} lies in a placed cell that no wire of the top cell reaches")
    key = (subcircuit.circuit_ref().name, str(subcircuit.trans))
    if key not in names:
        raise Unusable(f"the NWell at {polygon.bbox().to_dtype(layout.dbu)} lies in a cell placed without a name")
    return names[key]


def interior_point(polygon):
    """A point inside the polygon (its box centre if that is inside, else a point just inside an edge)."""
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    for edge in polygon.each_edge():
        middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
        for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            candidate = db.Point(middle.x + dx, middle.y + dy)
            if polygon.inside(candidate):
                return candidate
    raise Unusable(f"no interior point in the NWell at {polygon.bbox()}")


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def add_junctions(netlist, wells):
    lines = netlist.splitlines()
    ends = [index for index, line in enumerate(lines) if re.match(r"\.ends\b", line, re.I)]
    if len(ends) != 1:
        raise Unusable(f"the netlist holds {len(ends)} .ends lines, not one")
    nets = {word.lower() for line in lines if line[:1] not in "*." for word in line.split()[1:]}
    nets |= {word.lower() for line in lines if re.match(r"\.subckt\b", line, re.I) for word in line.split()[2:]}
    added = ["* NWell junctions to the substrate, zero bias (layout/well_junction.py)"]
    for number, (name, area, edge) in enumerate(wells, 1):
        name = netlist_name(name, nets)
        farads = (AREA_FF_PER_UM2 * area + EDGE_FF_PER_UM * edge) * 1e-15
        added.append(f"Cwell{number} {name} {SUBSTRATE} {farads:.6g}  $ {area:.1f} um2, {edge:.1f} um of edge")
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


def netlist_name(name, nets):
    """The netlist's name of a well's net: the same, or the one net whose name ends with _NAME."""
    if name.lower() in nets:
        return name
    endings = sorted(net for net in nets if net.endswith("_" + name.lower()))
    if len(endings) != 1:
        raise Unusable(f"the well's net {name} is not in the netlist" + (f" (it could be {', '.join(endings)})" if endings else ""))
    return endings[0]


def main(argv):
    if len(argv) != 3:
        print("usage: well_junction.py CELL.gds MAGIC.spice OUT.spice", file=sys.stderr)
        return 2
    layout_path, netlist_path, out_path = argv
    try:
        wells = well_nets(layout_path)
        try:
            netlist = open(netlist_path).read()
        except OSError as error:
            raise Unusable(f"cannot read {netlist_path}: {error}")
        text = add_junctions(netlist, wells)
    except Unusable as error:
        print(f"well_junction: {error}", file=sys.stderr)
        return 1
    with open(out_path, "w") as out:
        out.write(text)
    for name, area, edge in wells:
        print(f"well_junction: NWell on {name}: {area:.1f} um2, {edge:.1f} um of edge")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
