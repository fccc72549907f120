# ---------------------------------------------------------------------------
# test_bias_start.py: bench/bias_start.py on generated start-up tables
# ---------------------------------------------------------------------------

import importlib.util
import os
import re
import shutil
import subprocess
import tomllib

import pytest

from spicerun import ROOT

CASE_DIR = ROOT / "tests" / "cases" / "bias_start"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

_spec = importlib.util.spec_from_file_location("bias_start_cases", CASE_DIR / "make_cases.py")
make_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_cases)
STEP_US = round(make_cases.STEP / make_cases.US, 6)


def post_line():
    config = tomllib.loads((ROOT / "signoff" / "aalca_bias.toml").read_text())
    (bench,) = [bench for bench in config["bench"] if bench["name"] == "bias_start"]
    return bench["post"]


def run(name, tmp_path, fast):
    # the bench's own post line, in a run folder holding the case as bias_start.dat
    if (CASE_DIR / name).exists():
        shutil.copy(CASE_DIR / name, tmp_path / "bias_start.dat")
    done = subprocess.run(
        ["bash", "-e", "-o", "pipefail", "-c", post_line()],
        cwd=ROOT, capture_output=True, text=True, check=False,
        env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_FAST=f"{float(fast)}"),
    )
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match}
    return done.returncode, figures, done.stderr


MEASURED = [(name, fast, value) for name, expected in make_cases.CASES.items() if expected
            for fast, value in expected.items()]
ERRORS = [name for name, expected in make_cases.CASES.items() if expected is None]


@pytest.mark.parametrize("name, fast, expected", MEASURED, ids=[f"{n}-fast{f}" for n, f, _ in MEASURED])
def test_start_time(name, fast, expected, tmp_path):
    status, figures, stderr = run(name, tmp_path, fast)
    assert status == 0, stderr
    assert list(figures) == ["i7_final_ua", "t_start_us"]
    # the figure is the first sample back inside the band, so it lies up to one step late
    assert expected - 1e-6 <= figures["t_start_us"] <= expected + STEP_US + 0.01


def test_final_current(tmp_path):
    status, figures, _ = run("known_fast.dat", tmp_path, 1)
    assert status == 0 and abs(figures["i7_final_ua"] - 70.0) < 0.01


@pytest.mark.parametrize("name", ERRORS)
def test_bad_record(name, tmp_path):
    status, figures, stderr = run(name, tmp_path, 1)
    assert status != 0 and not figures and stderr
