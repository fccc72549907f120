# ---------------------------------------------------------------------------
# test_netlists.py: leaf port order and sizing notes
# ---------------------------------------------------------------------------

import importlib.util
import re

import pytest

from spicerun import ROOT

# design/aalca.spice connects the leaves by position, so the order must be the architecture's
PORTS = {
    "aalca_bias": "VDD VSS MODE VPB",
    "aalca_ota": "VDD VSS INP INN OUT N1 VPB",
    "aalca_comp": "VDD VSS N1 OUT VPB",
    "aalca_fb": "VDD VSS VIN INN OUT RST",
    "aalca_fd_ota": "VDD VSS INP INN OUTP OUTN N1P N1N VPB VCMC SENSE",
    "aalca_cmfb": "VDD VSS OUTP OUTN VCM VCMC VPB SENSE",
}


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_port_order(cell):
    text = (ROOT / "build" / f"{cell}.spice").read_text()
    head = re.search(rf"(?m)^\*\*\.subckt {cell} (.*)$", text)
    assert head, f"build/{cell}.spice has no .subckt {cell}"
    assert head[1].split() == PORTS[cell].split()


def named(name, texts):
    # alone, or in a range such as C1-C5
    if re.search(rf"\b{name}\b", texts, re.I):
        return True
    match = re.fullmatch(r"([A-Za-z]+)(\d*)", name)
    prefix, number = match.groups() if match else (name, "")
    for low, high in re.findall(rf"\b{prefix}(\d+)\s*-\s*{prefix}?(\d+)\b", texts, re.I):
        if number and int(low) <= int(number) <= int(high):
            return True
    return False


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_sizes_beside_devices(cell):
    sch = (ROOT / "design" / f"{cell}.sch").read_text()
    devices = re.findall(r"(?m)^C \{sg13g2_pr/\S+\.sym\} .*\{name=(\w+)", sch)
    texts = " ".join(re.findall(r"(?ms)^T \{(.*?)\}", sch))
    assert devices
    missing = [name for name in devices if not named(name, texts)]
    assert not missing, f"no reason written beside {missing}"


def test_fd_leaves_match_their_generator(tmp_path):
    # design/aalca_fd_ota.sch, aalca_cmfb.sch and their symbols are typed out by design/fd_leaves.py
    spec = importlib.util.spec_from_file_location("fd_leaves", ROOT / "design" / "fd_leaves.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.main(tmp_path)
    for name in ("aalca_fd_ota.sch", "aalca_cmfb.sch", "aalca_fd_ota.sym", "aalca_cmfb.sym"):
        assert (tmp_path / name).read_text() == (ROOT / "design" / name).read_text(), f"rerun design/fd_leaves.py"
