"""The leaves' netlists (make netlist) have the ports of the architecture's table, in its order:
design/aalca.spice connects them by position."""

import re

import pytest

from spicerun import ROOT

PORTS = {
    "aalca_bias": "VDD VSS MODE VPB",
    "aalca_ota": "VDD VSS INP INN OUT N1 VPB",
    "aalca_comp": "VDD VSS N1 OUT VPB",
    "aalca_fb": "VDD VSS VIN INN OUT RST",
}


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_port_order(cell):
    text = (ROOT / "build" / f"{cell}.spice").read_text()
    head = re.search(rf"(?m)^\*\*\.subckt {cell} (.*)$", text)
    assert head, f"build/{cell}.spice has no .subckt {cell}"
    assert head[1].split() == PORTS[cell].split()


def named(name, texts):
    """Whether a text element names the device, alone or in a range such as C1-C5 (case aside)."""
    if re.search(rf"\b{name}\b", texts, re.I):
        return True
    prefix, number = re.fullmatch(r"([A-Za-z]+)(\d*)", name).groups() if re.fullmatch(r"[A-Za-z]+\d*", name) else (name, "")
    for low, high in re.findall(rf"\b{prefix}(\d+)\s*-\s*{prefix}?(\d+)\b", texts, re.I):
        if number and int(low) <= int(number) <= int(high):
            return True
    return False


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_sizes_beside_devices(cell):
    """Every device in the schematic has a text element naming it beside it (its reason for its size)."""
    sch = (ROOT / "design" / f"{cell}.sch").read_text()
    devices = re.findall(r"(?m)^C \{sg13g2_pr/\S+\.sym\} .*\{name=(\w+)", sch)
    texts = " ".join(re.findall(r"(?ms)^T \{(.*?)\}", sch))
    assert devices
    missing = [name for name in devices if not named(name, texts)]
    assert not missing, f"no reason written beside {missing}"
