#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# assemble.py: a product cell's schematic for LVS, from its leaves
# ---------------------------------------------------------------------------
"""Write one SPICE file that holds a product subcircuit and every leaf that it places.

    python3 design/assemble.py design/aalca.spice build/aalca.cell.spice

The leaves come from xschem's netlists (build/LEAF.spice), whose .subckt and .ends lines xschem writes as
comments. The route capacitors (CR...) of the product file are estimates of wiring that the layout now
draws, and an ideal capacitor has no device to match in LVS, so they are left out.
"""

import re
import sys
from pathlib import Path

ROUTE = re.compile(r"^\s*CR\w*\s", re.I)
INSTANCE = re.compile(r"^\s*X\S*\s", re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)


class AssemblyError(Exception):
    pass


def product_text(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise AssemblyError(f"cannot read {path}: {error}")
    kept = []
    for line in lines:
        if ROUTE.match(line):
            # the comments that head the route block go with it
            while kept and kept[-1].lstrip().startswith("*"):
                kept.pop()
            continue
        kept.append(line)
    if not SUBCKT.search("\n".join(kept)):
        raise AssemblyError(f"{path} holds no .subckt")
    return kept


def placed_cells(lines):
    """Subcircuits that the file's instances place, in the order first placed."""
    cells = []
    for line in lines:
        if INSTANCE.match(line):
            words = [word for word in line.split() if "=" not in word]
            if words[-1] not in cells:
                cells.append(words[-1])
    return cells


def leaf_text(folder, name):
    path = Path(folder) / f"{name}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise AssemblyError(f"the leaf {name} has no netlist at {path}: {error}")
    text = re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", text)
    if not re.search(rf"(?m)^\.subckt {re.escape(name)}\s", text) or not re.search(r"(?m)^\.ends\b", text):
        raise AssemblyError(f"{path} holds no .subckt {name} with its .ends")
    lines = [line for line in text.splitlines() if not re.match(r"^(\*\* sch_path:|\.end\s*$)", line)]
    return [re.sub(r"^\.ends\s*$", f".ends {name}", line) for line in lines]


def assemble(product, leaves_folder):
    lines = product_text(product)
    defined = set(SUBCKT.findall("\n".join(lines)))
    out = [f"* {Path(product).stem}: the product cell over its leaves, for LVS",
           f"* written by design/assemble.py from {product} and the leaves' netlists; route estimates left out", ""]
    for name in placed_cells(lines):
        if name not in defined:
            out += leaf_text(leaves_folder, name) + [""]
    return "\n".join(out + lines) + "\n.end\n"


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: assemble.py PRODUCT.spice OUT.spice [LEAF_FOLDER]", file=sys.stderr)
        return 2
    product, out = argv[:2]
    folder = argv[2] if len(argv) == 3 else Path(out).parent
    try:
        text = assemble(product, folder)
    except AssemblyError as error:
        print(f"assemble: {error}", file=sys.stderr)
        return 1
    Path(out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
