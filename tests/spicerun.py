# ---------------------------------------------------------------------------
# spicerun.py: ngspice runs for the tests at the specification corners
# ---------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
LEAVES = ("aalca_bias", "aalca_ota", "aalca_comp", "aalca_fb", "aalca_fd_ota", "aalca_cmfb")
# the specification's corners: MOS, rppd and MIM sections, temperature, vdd
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27, 3.3),
    "ss_hot": ("mos_ss", "res_wcs", "cap_wcs", 85, 3.0),
    "ss_cold": ("mos_ss", "res_wcs", "cap_wcs", -20, 3.0),
    "ff_cold": ("mos_ff", "res_bcs", "cap_bcs", -20, 3.6),
    "ff_hot": ("mos_ff", "res_bcs", "cap_bcs", 85, 3.6),
}
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?[0-9.]+(?:e[-+]?\d+)?)\s*$", re.I)


def leaves():
    # xschem comments out a top cell's .subckt and .ends lines, so they are restored here
    texts = []
    for name in LEAVES:
        path = ROOT / "build" / f"{name}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing: run make netlist first")
        text = re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", path.read_text())
        texts.append(re.sub(r"(?m)^\.end\s*$", "", text))
    return "\n".join(texts)


def run(deck, folder, corner="tt", params=None, with_leaves=True, minutes=10, leaf_text=None):
    """Run the deck text in its own folder; return the log and its "name = number" lines as a dict."""
    mos, res, cap, temp, vdd = CORNERS[corner]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(
        ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        + [f"osdi {path}" for path in sorted((KIT / "osdi").glob("*.osdi"))]
        + [f"setcs sourcepath = ( $sourcepath {ROOT} )"]) + "\n")
    title, _, body = deck.partition("\n")
    body = re.sub(r"(?mi)^\.end\s*$", "", body)
    lines = [title,
             f".lib {KIT}/models/cornerMOShv.lib {mos}",
             f".lib {KIT}/models/cornerRES.lib {res}",
             f".lib {KIT}/models/cornerCAP.lib {cap}",
             f".temp {temp}", f".param vdd={vdd}",
             (leaf_text if leaf_text is not None else leaves()) if with_leaves else "",
             body,
             *(f".param {name}={value}" for name, value in (params or {}).items()),
             ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=minutes * 60, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|Timestep too small", log):
        raise RuntimeError(f"ngspice failed in {folder}; see deck.log")
    return log, {m[1].lower(): float(m[2]) for m in map(VALUE.match, log.splitlines()) if m}
