# ---------------------------------------------------------------------------
# test_product_symbols.py: product symbols netlist with their ports in order
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import time
from pathlib import Path

import pytest

from spicerun import ROOT

XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
HEAD = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def pins(symbol):
    """{pin name: centre} of an xschem symbol."""
    found = {}
    for x1, y1, x2, y2, attributes in re.findall(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", symbol.read_text()):
        name = re.search(r"\bname=(\S+)", attributes)[1]
        found[name] = ((float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
    return found


def subckt_ports(cell):
    text = (ROOT / "design" / f"{cell}.spice").read_text()
    return re.search(rf"(?m)^\.subckt {cell} (.*)$", text)[1].split()


def netlist(tmp_path, cell):
    """xschem's netlist of one instance of the cell's symbol, each pin on a port named P_PIN."""
    symbol = ROOT / "design" / f"{cell}.sym"
    lines = [f"C {{{symbol}}} 0 0 0 0 {{name=x1}}"]
    for number, (name, (x, y)) in enumerate(pins(symbol).items(), 1):
        lines.append(f"C {{iopin.sym}} {x:g} {y:g} 0 0 {{name=p{number} lab=P_{name}}}")
    schematic = tmp_path / f"one_{cell}.sch"
    schematic.write_text(HEAD + "\n".join(lines) + "\n")
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    # xschem runs started within one second of each other can exit 1
    time.sleep(1)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "-o", str(tmp_path),
                    "-N", f"one_{cell}.spice", str(schematic)], check=True, capture_output=True, timeout=120)
    return (tmp_path / f"one_{cell}.spice").read_text()


@pytest.mark.parametrize("cell", ["aalca", "aalca_fd"])
def test_instance_pins_in_subckt_order(tmp_path, cell):
    text = netlist(tmp_path, cell)
    instance = [line.split() for line in text.splitlines() if line.startswith("x1 ")]
    assert len(instance) == 1, text
    assert instance[0][-1] == cell
    assert instance[0][1:-1] == [f"P_{port}" for port in subckt_ports(cell)]


@pytest.mark.parametrize("cell", ["aalca", "aalca_fd"])
def test_no_empty_definition(tmp_path, cell):
    # the symbol is a primitive, as the kit's own cells are: its SPICE comes from the product's netlist
    text = netlist(tmp_path, cell)
    assert not re.search(rf"(?mi)^\.subckt {cell}\b", text)


def test_pins_found_in_the_symbols():
    # a pin the parser missed would leave its node unnamed rather than fail the order test
    for cell in ("aalca", "aalca_fd"):
        assert sorted(pins(ROOT / "design" / f"{cell}.sym")) == sorted(subckt_ports(cell))
