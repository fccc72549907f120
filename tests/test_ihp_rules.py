# ---------------------------------------------------------------------------
# test_ihp_rules.py: the LU.b and wide-spacing script on drawn cases
# ---------------------------------------------------------------------------
import pathlib
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "ihp_rules.py"
CASES = tomllib.loads((ROOT / "tests" / "cases" / "ihp_rules.toml").read_text())["case"]
LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]


def draw(path, boxes, tops=1):
    layout = db.Layout()
    layout.dbu = 0.001
    for number in range(tops):
        cell = layout.create_cell(f"case{number}")
        for name, x1, y1, x2, y2 in boxes:
            layer = layout.layer(*LAYERS[name])
            cell.shapes(layer).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def violations(stdout):
    found = {}
    for line in stdout.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[1] in RULES and fields[3] == "violations":
            found[fields[1]] = int(fields[2])
    return found


# drawn cases

@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_case(case, tmp_path):
    result = run(draw(tmp_path / f"{case['name']}.gds", case["boxes"]))
    found = violations(result.stdout)
    failing = sorted(rule for rule, count in found.items() if count)
    assert failing == sorted(case["expect"]), result.stdout + result.stderr
    assert result.returncode == (1 if case["expect"] else 0)


def test_every_rule_has_a_failing_case():
    broken = {rule for case in CASES for rule in case["expect"]}
    assert {"LU.b", "M1.e", "M1.f", "M2.e", "M3.e", "M4.e", "M5.e", "M3.f", "TM2.bR"} <= broken


def test_clean_and_broken_files_together_fail(tmp_path):
    clean = next(case for case in CASES if case["name"] == "tie_near")
    broken = next(case for case in CASES if case["name"] == "m1_wide_close")
    result = run(draw(tmp_path / "a.gds", clean["boxes"]), draw(tmp_path / "b.gds", broken["boxes"]))
    assert result.returncode == 1


# inputs that cannot be measured

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2 and "NOT MEASURED" in result.stdout


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file")
    assert run(path).returncode == 2


def test_empty_cell(tmp_path):
    assert run(draw(tmp_path / "empty.gds", [])).returncode == 2


def test_two_top_cells(tmp_path):
    assert run(draw(tmp_path / "two.gds", [["Metal1", 0, 0, 1, 1]], tops=2)).returncode == 2


def test_no_arguments():
    assert run().returncode == 2
