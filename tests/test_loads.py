# ---------------------------------------------------------------------------
# test_loads.py: doc/loads.py on the logs in tests/cases/loads
# ---------------------------------------------------------------------------

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "loads.py"
CASE_DIR = ROOT / "tests" / "cases" / "loads"

# loads.py imports crossings.py from its own folder
sys.path.append(str(SCRIPT.parent))
_spec = importlib.util.spec_from_file_location("loads", SCRIPT)
loads = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loads)


def run(folder, out):
    done = subprocess.run(
        [sys.executable, str(SCRIPT), "--logs", str(folder), "--corner", "ff_hot", "--corners", "tt,ff_hot",
         "--loads", "0.5p,1p,2p", "--out", str(out)],
        capture_output=True, text=True, check=False, cwd=ROOT,
    )
    return done.returncode, done.stderr


# ---------------------------------------------------------------------------
# Interpolation on known values
# ---------------------------------------------------------------------------

@pytest.mark.parametrize(
    "margins, load",
    [
        ([70, 60, 50], 1.5),       # 55 halfway from 60 to 50
        ([68, 57, 47], 1.2),
        ([66, 58, 46], 1.25),
        ([70, 56, 50], 1 + 1 / 6),
        ([56, 50, 40], 0.5 + 0.5 / 6),
        ([70, 55, 50], 1.0),       # exactly 55 holds
    ],
)
def test_interpolation_between_sweep_points(margins, load):
    found, text = loads.largest_load([0.5, 1.0, 2.0], margins)
    assert found == pytest.approx(load, abs=1e-9)
    assert "interpolated between" in text


def test_beyond_and_below_the_sweep():
    assert loads.largest_load([0.5, 1.0, 2.0], [70, 60, 55]) == (math.inf, "beyond 2 pF")
    assert loads.largest_load([0.5, 1.0, 2.0], [54.9, 50, 45]) == (0.0, "below 0.5 pF")
    assert loads.largest_load([0.5, 1.0, 2.0], [70, None, 50])[0] is None


def test_the_first_crossing_bounds_the_range():
    # a margin that rises above 55 again past a dip does not extend the range
    found, _ = loads.largest_load([0.5, 1.0, 2.0], [60, 50, 58])
    assert found == pytest.approx(0.5 + 0.5 * 5 / 10)


@pytest.mark.parametrize(
    "found, pick",
    [
        ({("DM loop", "slow"): (math.inf, ""), ("CM loop", "slow"): (1.2, "")}, ("CM loop", "slow")),
        ({("DM loop", "slow"): (1.2, ""), ("CM loop", "slow"): (math.inf, "")}, ("DM loop", "slow")),
        ({("loop", "slow"): (1.5, ""), ("loop", "fast"): (1.75, "")}, ("loop", "slow")),
        ({("loop", "slow"): (1.75, ""), ("loop", "fast"): (1.5, "")}, ("loop", "fast")),
        ({("loop", "slow"): (0.0, ""), ("loop", "fast"): (None, "")}, ("loop", "fast")),
    ],
)
def test_the_worst_pick_in_both_orders(found, pick):
    assert loads.worst_pick(found)[0] == pick


# ---------------------------------------------------------------------------
# Whole records
# ---------------------------------------------------------------------------

def test_slow_mode_and_cm_loop_set_the_range(tmp_path):
    out = tmp_path / "loads.md"
    status, stderr = run(CASE_DIR / "slow_cm", out)
    assert status == 0, stderr
    text = out.read_text()
    assert "| aalca | feedback loop | 1.50 pF (interpolated between 1 and 2 pF) | 1.75 pF (interpolated between 1 " \
           "and 2 pF) |" in text
    assert "| aalca_fd | DM loop | beyond 2 pF | beyond 2 pF |" in text
    assert "| aalca_fd | CM loop | 1.20 pF (interpolated between 1 and 2 pF) | 1.64 pF" in text
    assert "- aalca: holds 55 deg up to 1.50 pF (interpolated between 1 and 2 pF), set by its feedback loop in " \
           "slow mode (run sweep)" in text
    assert "- aalca_fd: holds 55 deg up to 1.20 pF (interpolated between 1 and 2 pF), set by its CM loop in " \
           "slow mode (run sweep_fd)" in text
    assert "| 2 | 50.00 | 52.00 | 58.00 | 60.00 | 47.00 | 51.00 |" in text
    assert "| ff_hot | ff, 3.6 V, 85 C | 60.00 | 64.00 | 66.00 | 70.00 | 57.00 | 62.00 |" in text
    assert "`signoff sim bench/loads_fd.toml stab_fd --corner ff_hot --at fast=0,1 --at cload=0.5p,1p,2p" in text
    assert "## 5. Failures\n\nNone:" in text


def test_fast_mode_and_dm_loop_set_the_range(tmp_path):
    out = tmp_path / "loads.md"
    status, stderr = run(CASE_DIR / "fast_dm", out)
    assert status == 0, stderr
    text = out.read_text()
    assert "| aalca | feedback loop | 1.88 pF (interpolated between 1 and 2 pF) | 1.25 pF" in text
    assert "| aalca_fd | DM loop | 1.50 pF (interpolated between 1 and 2 pF) | 1.17 pF" in text
    assert "set by its feedback loop in fast mode (run sweep)" in text
    assert "- aalca_fd: holds 55 deg up to 1.17 pF (interpolated between 1 and 2 pF), set by its DM loop in " \
           "fast mode" in text


def test_beyond_and_below_the_sweep_in_the_record(tmp_path):
    out = tmp_path / "loads.md"
    status, stderr = run(CASE_DIR / "edges", out)
    assert status == 0, stderr
    text = out.read_text()
    assert "| aalca | feedback loop | beyond 2 pF | beyond 2 pF |" in text
    assert "| aalca_fd | DM loop | below 0.5 pF | 1.17 pF" in text
    assert "- aalca: holds 55 deg at every load of the sweep, 0.5 to 2 pF (run sweep)." in text
    assert "- aalca_fd: no load of the sweep holds 55 deg (DM loop, slow mode, run sweep_fd)." in text


def test_garbled_values_are_recorded_and_fail(tmp_path):
    out = tmp_path / "loads.md"
    status, stderr = run(CASE_DIR / "garbled", out)
    assert status != 0
    text = out.read_text()
    assert "- run sweep: stab at ff_hot, fast mode, 2 pF printed pm_deg=nan, not finite" in text
    assert "- run sweep_fd: stab_fd at ff_hot, slow mode, 1 pF printed pm_deg=6x6, not a number" in text
    assert "| aalca | feedback loop | 1.50 pF (interpolated between 1 and 2 pF) | not given: a sweep point failed |" \
        in text
    assert "- aalca: no load range, since a sweep point of run sweep failed." in text
    assert "pm_deg=6x6" in stderr


def test_a_failed_bench_a_missing_point_and_another_worst_corner_fail(tmp_path):
    out = tmp_path / "loads.md"
    status, stderr = run(CASE_DIR / "failed", out)
    assert status != 0
    text = out.read_text()
    assert "- run sweep: stab at ff_hot, fast mode, 1 pF failed: ngspice: Error: timestep too small" in text
    assert "- run sweep_fd: no stab_fd figures at ff_hot, fast mode, 2 pF" in text
    assert "- run corners: aalca's least feedback loop margin at 1 pF is at tt, slow mode (58.50 deg), not at the " \
           "swept corner ff_hot" in text
    assert "- run sweep_fd: aalca_fd's CM loop at 1 pF, slow mode, reads 57.00 deg, run corners_fd 57.50 deg" in text
    assert "no stab figures at ff_hot, fast mode, 1 pF" not in text


@pytest.mark.parametrize("name, reason", [("missing", "cannot read"), ("no_command", "the command that ran")])
def test_a_missing_run_or_command_is_an_error(tmp_path, name, reason):
    out = tmp_path / "loads.md"
    status, stderr = run(CASE_DIR / name, out)
    assert status != 0
    assert reason in stderr
    assert not out.exists()


def test_an_unexpected_line_fails(tmp_path):
    for log in (CASE_DIR / "slow_cm").iterdir():
        (tmp_path / log.name).write_text(log.read_text())
    sweep = tmp_path / "sweep.log"
    sweep.write_text(sweep.read_text() + "Traceback (most recent call last):\n")
    status, stderr = run(tmp_path, tmp_path / "loads.md")
    assert status != 0
    assert "unexpected line in the log: Traceback" in stderr
