# ---------------------------------------------------------------------------
# test_mode.py: bench/mode.py on the records in tests/cases/mode
# ---------------------------------------------------------------------------

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "mode.py"
CASE_DIR = ROOT / "tests" / "cases" / "mode"
FIGURE = re.compile(r"^(t_mode_us|dv_mode_mv) = (\S+)$")

_spec = importlib.util.spec_from_file_location("make_mode_cases", CASE_DIR / "make_cases.py")
make_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_cases)


def run(name, fast=None):
    """(exit status, figures, stdout lines, stderr) of mode.py on a case, at the case's direction."""
    case_fast = make_cases.CASES[name][0] if fast is None else fast
    done = subprocess.run(
        [sys.executable, str(SCRIPT), str(CASE_DIR / name), "--fast", str(case_fast)],
        capture_output=True, text=True, check=False,
    )
    lines = done.stdout.splitlines()
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, lines) if match}
    return done.returncode, figures, lines, done.stderr


def measured(name):
    status, figures, lines, stderr = run(name)
    assert status == 0, stderr
    assert [line.split(" = ")[0] for line in lines[-2:]] == ["t_mode_us", "dv_mode_mv"]
    assert all(" = " not in line for line in lines[:-2])
    return figures, lines[:-2]


def test_cases_match_their_generator():
    for name, (_, text, _, _) in make_cases.build().items():
        path = CASE_DIR / name
        if text is None:
            assert not path.exists(), f"{name} must not exist"
        else:
            assert path.read_text(encoding="ascii") == text, f"{name}: rerun make_cases.py"


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
@pytest.mark.parametrize(
    "name",
    ["into_fast_tau100.dat", "into_slow_tau200.dat", "worse_early.dat", "worse_late.dat", "late_relapse.dat"],
)
def test_known_crossing_and_shift(name):
    _, t_mode, dv_mode = make_cases.CASES[name]
    figures, _ = measured(name)
    assert figures["t_mode_us"] == pytest.approx(t_mode, abs=5e-4)
    assert figures["dv_mode_mv"] == pytest.approx(dv_mode, abs=1e-3)


def test_lane_messages_carry_each_reset_length():
    _, messages = measured("into_fast_tau100.dat")
    lengths = [float(re.search(r"reset (\S+) us", line)[1]) for line in messages]
    assert lengths == pytest.approx([0.05, 0.1, 0.2, 0.5, 1.0, 2.0], abs=1e-3)


# ---------------------------------------------------------------------------
# Failing figures, not crashes
# ---------------------------------------------------------------------------
def test_never_settled_prints_the_longest_reset():
    figures, messages = measured("never_settles.dat")
    assert figures["t_mode_us"] == pytest.approx(2.0, abs=1e-3)
    assert any("longest" in line for line in messages)


def test_all_settled_prints_the_shortest_reset():
    figures, messages = measured("all_within.dat")
    assert figures["t_mode_us"] == pytest.approx(0.05, abs=1e-3)
    assert any("shortest" in line for line in messages)


def test_a_dead_reference_prints_the_run_length():
    _, t_mode, _ = make_cases.CASES["dead_reference.dat"]
    figures, messages = measured("dead_reference.dat")
    assert figures["t_mode_us"] == pytest.approx(t_mode, abs=1e-3)
    assert any("reference lane fails" in line for line in messages)


# ---------------------------------------------------------------------------
# Records that cannot be measured
# ---------------------------------------------------------------------------
@pytest.mark.parametrize(
    "name, fast, reason",
    [
        ("missing.dat", None, "cannot read"),
        ("empty.dat", None, "empty"),
        ("cut_before_read.dat", None, "truncated"),
        ("partial_line.dat", None, "no line end"),
        ("garbled.dat", None, "wrdata numbers"),
        ("into_fast_tau100.dat", 0, "not a fast=0 record"),
    ],
)
def test_an_unreadable_record_is_an_error(name, fast, reason):
    status, figures, lines, stderr = run(name, fast)
    assert status != 0
    assert figures == {} and all(" = " not in line for line in lines)
    assert reason in stderr
