# ---------------------------------------------------------------------------
# test_assemble.py: product schematics assembled for LVS
# ---------------------------------------------------------------------------
import re
import subprocess
import sys

import pytest

from spicerun import ROOT

SCRIPT = ROOT / "design" / "assemble.py"

LEAF = """** sch_path: /somewhere/design/{name}.sch
**.subckt {name} A B
*.iopin A
XM1 A B A A sg13_hv_nmos w=1u l=1u ng=1 m=1
**.ends
.end
"""

PRODUCT = """* product.spice: two leaves and a wrapper
.subckt inner VDD A B
x1 A B leafa
x2 B A leafb
* routes between the leaves
* estimates
CR1 A VDD 5f     $ 30 um
CR2 B VDD 8f
.ends inner

.subckt product VDD A B
xamp VDD A B inner
.ends product
"""


def assemble(tmp_path, product=PRODUCT, leaves=("leafa", "leafb")):
    for name in leaves:
        (tmp_path / f"{name}.spice").write_text(LEAF.format(name=name))
    source = tmp_path / "product.spice"
    source.write_text(product)
    out = tmp_path / "product.cell.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(out), str(tmp_path)],
                            capture_output=True, text=True)
    return result, out


def test_leaves_before_the_product(tmp_path):
    result, out = assemble(tmp_path)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    heads = re.findall(r"(?m)^\.subckt (\S+)", text)
    assert heads == ["leafa", "leafb", "inner", "product"]
    assert re.findall(r"(?m)^\.ends (\S+)", text) == heads
    assert "**.subckt" not in text and "sch_path" not in text
    assert text.rstrip().endswith(".end") and text.count("\n.end\n") == 1


def test_route_estimates_and_their_heading_left_out(tmp_path):
    result, out = assemble(tmp_path)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert not re.search(r"(?m)^\s*C", text)
    assert "routes between" not in text and "estimates\n" not in text
    assert "x2 B A leafb" in text


# inputs that must fail

def test_missing_leaf(tmp_path):
    result, out = assemble(tmp_path, leaves=("leafa",))
    assert result.returncode == 1 and not out.exists()
    assert "leafb" in result.stderr


def test_leaf_without_its_subckt(tmp_path):
    (tmp_path / "leafb.spice").write_text("* cut off\nXM1 A B A A sg13_hv_nmos w=1u l=1u\n")
    result, out = assemble(tmp_path, leaves=("leafa",))
    assert result.returncode == 1 and not out.exists()


def test_product_without_a_subckt(tmp_path):
    result, out = assemble(tmp_path, product="* nothing here\n")
    assert result.returncode == 1 and not out.exists()


# the project's products, over the leaves that make netlist wrote

@pytest.mark.parametrize("cell", ["aalca", "aalca_fd"])
def test_products_assemble_whole(tmp_path, cell):
    out = tmp_path / f"{cell}.cell.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(ROOT / "design" / f"{cell}.spice"), str(out),
                             str(ROOT / "build")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    defined = set(re.findall(r"(?m)^\.subckt (\S+)", text))
    placed = {line.split()[-1] for line in text.splitlines() if re.match(r"(?i)x\S*\s", line)
              and "=" not in line.split()[-1]}
    assert {cell, "aalca_bias", "aalca_comp", "aalca_fb"} <= defined
    assert placed - {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd", "rhigh"} <= defined
    assert not re.search(r"(?m)^C", text)
