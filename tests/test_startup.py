# ---------------------------------------------------------------------------
# test_startup.py: bench/startup.py on generated start-up tables
# ---------------------------------------------------------------------------

import importlib.util
import os
import re
import shutil
import subprocess
import tomllib

import pytest

from spicerun import ROOT

CASE_DIR = ROOT / "tests" / "cases" / "startup"
FIGURES = ("t_ramp_us", "t_held_us", "t_start_us")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

_spec = importlib.util.spec_from_file_location("startup_cases", CASE_DIR / "make_cases.py")
make_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_cases)
STEP_US = round(make_cases.STEP / make_cases.US, 6)
STOP_US = round(make_cases.STOP / make_cases.US, 6)


def post_line():
    config = tomllib.loads((ROOT / "signoff" / "aalca.toml").read_text())
    (bench,) = [bench for bench in config["bench"] if bench["name"] == "startup"]
    return bench["post"]


def run(name, tmp_path, fast=1):
    # the bench's own post line, in a run folder holding the case as startup.dat
    if (CASE_DIR / name).exists():
        shutil.copy(CASE_DIR / name, tmp_path / "startup.dat")
    done = subprocess.run(
        ["bash", "-e", "-o", "pipefail", "-c", post_line()],
        cwd=ROOT, capture_output=True, text=True, check=False,
        env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_FAST=f"{float(fast)}"),
    )
    lines = done.stdout.splitlines()
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, lines) if match}
    return done.returncode, figures, lines, done.stderr


def measured(name, tmp_path, fast=1):
    status, figures, lines, stderr = run(name, tmp_path, fast)
    assert status == 0, stderr
    assert [line.split(" = ")[0] for line in lines if " = " in line] == list(FIGURES)
    assert figures["t_start_us"] == max(figures["t_ramp_us"], figures["t_held_us"])
    return figures, [line for line in lines if " = " not in line]


def near(figure, expected):
    # the figure is the first sample back inside the band, so it lies up to one step late
    return expected - 1e-6 <= figure <= expected + STEP_US + 1e-6


# ---------------------------------------------------------------------------
# Generated cases and the deck
# ---------------------------------------------------------------------------

def test_cases_match_their_generator():
    for name, (text, _) in make_cases.build().items():
        path = CASE_DIR / name
        if text is None:
            assert not path.exists(), f"{name} must not exist"
        else:
            assert path.read_text(encoding="ascii") == text, f"{name}: rerun make_cases.py"


def test_post_line_names_the_decks_stop_time():
    deck = (ROOT / "bench" / "startup.sp").read_text()
    stop = re.search(r"(?m)^\.param tstop=(\d+)u\s*$", deck)
    assert stop, "bench/startup.sp has no .param tstop=...u"
    assert re.search(r"--stop (\S+)", post_line())[1] == f"{stop[1]}e-6"
    assert float(stop[1]) == STOP_US
    assert re.search(r"(?m)^wrdata startup\.dat ia ib\s*$", deck), "the deck no longer writes time, ia, ib"


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_known_ramp(tmp_path):
    figures, messages = measured("known_ramp.dat", tmp_path)
    ramp, held = make_cases.CASES["known_ramp.dat"]
    assert messages == []
    assert near(figures["t_ramp_us"], ramp) and ramp == 90.0
    assert near(figures["t_held_us"], held)
    assert figures["t_start_us"] == figures["t_ramp_us"]


@pytest.mark.parametrize("name, worse", [("ramp_worse.dat", "t_ramp_us"), ("held_worse.dat", "t_held_us")])
def test_the_worse_start_is_taken_in_both_orders(name, worse, tmp_path):
    figures, messages = measured(name, tmp_path)
    ramp, held = make_cases.CASES[name]
    assert messages == []
    assert near(figures["t_ramp_us"], ramp) and near(figures["t_held_us"], held)
    assert figures["t_start_us"] == figures[worse]
    assert near(figures["t_start_us"], max(ramp, held))


def test_late_start_scores_the_run_length(tmp_path):
    figures, messages = measured("late_start.dat", tmp_path)
    ramp, held = make_cases.CASES["late_start.dat"]
    assert near(figures["t_ramp_us"], ramp)
    assert figures["t_held_us"] == figures["t_start_us"] == held == STOP_US
    assert len(messages) == 1 and "held" in messages[0] and "band" in messages[0]


def test_never_starts_scores_the_run_length(tmp_path):
    figures, messages = measured("never_starts.dat", tmp_path)
    assert figures["t_held_us"] == figures["t_start_us"] == STOP_US
    assert len(messages) == 1 and "held" in messages[0] and "half the design current" in messages[0]


def test_design_current_follows_the_mode(tmp_path):
    ramp, held = make_cases.CASES["slow_mode.dat"]
    for mode in ("slow", "fast"):
        (tmp_path / mode).mkdir()
    slow, messages = measured("slow_mode.dat", tmp_path / "slow", fast=0)
    assert messages == []
    assert near(slow["t_ramp_us"], ramp) and near(slow["t_held_us"], held)
    fast, messages = measured("slow_mode.dat", tmp_path / "fast", fast=1)
    assert fast["t_ramp_us"] == fast["t_held_us"] == STOP_US
    assert len(messages) == 2


# ---------------------------------------------------------------------------
# Records that are errors
# ---------------------------------------------------------------------------

@pytest.mark.parametrize(
    "name, reason",
    [
        ("truncated_120us.dat", "short"),
        ("truncated_two_steps.dat", "short"),
        ("garbled_text.dat", "line 151"),
        ("garbled_columns.dat", "line 151"),
        ("garbled_header.dat", "header"),
        ("garbled_names.dat", "header"),
        ("garbled_nan.dat", "line 151"),
        ("garbled_inf.dat", "line 151"),
        ("garbled_cut_line.dat", "partial"),
        ("empty.dat", "empty"),
        ("missing.dat", "cannot read"),
    ],
)
def test_a_missing_truncated_or_garbled_record_is_an_error(name, reason, tmp_path):
    status, figures, lines, stderr = run(name, tmp_path)
    assert status != 0
    assert figures == {} and all(" = " not in line for line in lines)
    assert reason in stderr


def test_a_record_longer_than_the_stop_time_is_an_error(tmp_path):
    shutil.copy(CASE_DIR / "known_ramp.dat", tmp_path / "startup.dat")
    done = subprocess.run(
        ["python3", "bench/startup.py", str(tmp_path), "--fast", "1", "--stop", "120e-6"],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    assert done.returncode != 0 and " = " not in done.stdout
    assert "long" in done.stderr
