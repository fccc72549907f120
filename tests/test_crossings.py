# ---------------------------------------------------------------------------
# test_crossings.py: doc/crossings.py on the logs in tests/cases/crossings
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "crossings.py"
CASE_DIR = ROOT / "tests" / "cases" / "crossings"
CORNERS = ["ss_cold", "ff_hot_low"]


def run(folder, out, corners=CORNERS):
    done = subprocess.run(
        [sys.executable, str(SCRIPT), "--config", "bench/crossings.toml", "--logs", str(CASE_DIR / folder),
         "--benches", "startup", "settle", "--out", str(out), *corners],
        capture_output=True, text=True, check=False, cwd=ROOT,
    )
    return done.returncode, done.stderr


def test_clean_logs_give_every_row_met(tmp_path):
    out = tmp_path / "crossings.md"
    status, stderr = run("clean", out)
    assert status == 0, stderr
    text = out.read_text()
    assert "| settle_fast | at most 400 ns | 248.771 ns, met on the schematic | 186.125 ns, met on the schematic |" in text
    assert "| bias_startup | at most 150 us | 82.39 us, met on the schematic | 65.85 us, met on the schematic |" in text
    assert "| ff_hot_low | fast and hot at low supply | ff | 3 V | 85 C | bcs |" in text
    assert "Every row that ran was met" in text


def test_a_miss_and_a_failed_bench_are_recorded_and_fail(tmp_path):
    out = tmp_path / "crossings.md"
    status, stderr = run("faulty", out)
    assert status != 0
    text = out.read_text()
    assert "- ss_cold: row settle_fast missed on the schematic" in text
    assert "- ff_hot_low: bench startup at fast=0 failed: ngspice: Error" in text
    assert "- ff_hot_low: row bias_startup not measured" in text
    assert "- ff_hot_low: bench settle printed nothing" in text
    assert "| settle_fast | at most 400 ns | 448.771 ns, missed on the schematic | not judged |" in text
    assert "row settle_fast missed" in stderr


def test_an_unparsed_line_fails(tmp_path):
    out = tmp_path / "crossings.md"
    status, _ = run("garbled", out)
    assert status != 0
    assert "- ss_cold: unexpected line in the log: row settle_fast met" in out.read_text()


def test_a_missing_log_or_corner_writes_nothing(tmp_path):
    for corners in (["ss_cold", "ss_hot_bcs"], ["ss_cold", "no_such_corner"]):
        out = tmp_path / "crossings.md"
        status, stderr = run("clean", out, corners)
        assert status != 0 and "error" in stderr
        assert not out.exists()
