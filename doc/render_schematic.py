#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# render_schematic.py: PNG picture of a leaf's xschem schematic
# ---------------------------------------------------------------------------
"""Write a schematic's picture: render_schematic.py CELL.sch CELL.png [WIDTH].

make schematics writes doc/schematic_CELL.png of each leaf with it."""

import os
import re
import subprocess
import sys
import tempfile

try:
    import cairosvg
except (ImportError, OSError) as missing:
    sys.exit(f"render_schematic: no cairosvg (python3 -m pip install cairosvg; it needs libcairo2): {missing}")

XSCHEMRC = "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc"

# text metrics per unit of text size
EM = 52.0
CHARACTER = 0.52 * EM
LINE = 1.22 * EM

# symbol reach around its origin
SYMBOL_LEFT, SYMBOL_RIGHT, SYMBOL_UP, SYMBOL_DOWN = 50, 110, 45, 45
MARGIN = 40

TEXT = re.compile(r"^T \{(.*?)\} (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) \{.*?\}$", re.S | re.M)
WIRE = re.compile(r"^[NL] (?:\d+ )?(\S+) (\S+) (\S+) (\S+) \{", re.M)
INSTANCE = re.compile(r"^C \{\S+\} (\S+) (\S+) ", re.M)


def extent(text):
    """Bounding box (x1, y1, x2, y2) of everything drawn, from the schematic's records."""
    xs, ys = [], []
    for body, x, y, rotation, flip, size, _ in TEXT.findall(text):
        x, y, size = float(x), float(y), float(size)
        lines = body.split("\n")
        width = max(len(line) for line in lines) * CHARACTER * size
        height = len(lines) * LINE * size
        # flipped texts end at their point
        left = x - width if int(flip) else x
        xs += [left, left + width]
        ys += [y, y + height]
    for x1, y1, x2, y2 in WIRE.findall(text):
        xs += [float(x1), float(x2)]
        ys += [float(y1), float(y2)]
    for x, y in INSTANCE.findall(text):
        xs += [float(x) - SYMBOL_LEFT, float(x) + SYMBOL_RIGHT]
        ys += [float(y) - SYMBOL_UP, float(y) + SYMBOL_DOWN]
    if not xs:
        raise ValueError("the schematic draws nothing")
    return min(xs) - MARGIN, min(ys) - MARGIN, max(xs) + MARGIN, max(ys) + MARGIN


def render(schematic, picture, width):
    x1, y1, x2, y2 = extent(open(schematic).read())
    height = round(width * (y2 - y1) / (x2 - x1))
    # the kit's xschemrc takes its model and library paths from PDK
    environment = dict(os.environ, PDK="ihp-sg13g2")
    os.makedirs(os.path.join(environment.get("HOME", "/tmp"), ".xschem"), exist_ok=True)

    with tempfile.TemporaryDirectory() as scratch:
        vector = os.path.join(scratch, "schematic.svg")
        # xschem's own full zoom leaves texts out of its box, so the area to print is given
        command = ["xschem", "-x", "-q", "-r", "--pipe",
                   "--rcfile", os.path.expandvars(XSCHEMRC),
                   "--tcl", "set dark_colorscheme 0",
                   "--command", f"xschem print svg {{{vector}}} {width} {height} {x1} {y1} {x2} {y2}",
                   os.path.abspath(schematic)]
        run = subprocess.run(command, cwd=scratch, env=environment, stdin=subprocess.DEVNULL,
                             capture_output=True, text=True, timeout=120)
        if run.returncode != 0 or not os.path.isfile(vector) or os.path.getsize(vector) == 0:
            sys.stderr.write(run.stdout + run.stderr)
            raise RuntimeError(f"xschem wrote no picture of {schematic} (exit {run.returncode})")
        cairosvg.svg2png(url=vector, write_to=picture, output_width=width, output_height=height,
                         background_color="white")
    return width, height


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: render_schematic.py CELL.sch CELL.png [WIDTH]", file=sys.stderr)
        return 2
    schematic, picture = argv[0], argv[1]
    width = int(argv[2]) if len(argv) == 3 else 1400
    if not os.path.isfile(schematic):
        print(f"render_schematic: no file {schematic}", file=sys.stderr)
        return 2
    try:
        width, height = render(schematic, picture, width)
    except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"render_schematic: {error}", file=sys.stderr)
        return 1
    print(f"render_schematic: wrote {picture} ({width} x {height})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
