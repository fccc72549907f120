# ---------------------------------------------------------------------------
# test_settling.py: bench/settling.py on generated waveforms
# ---------------------------------------------------------------------------

import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "settling.py"
CASE_DIR = ROOT / "tests" / "cases" / "settling"
FIGURE = re.compile(r"^(t_rise_ns|t_fall_ns|t_settle_ns) = (\S+)$")

_spec = importlib.util.spec_from_file_location("make_cases", CASE_DIR / "make_cases.py")
make_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_cases)
HOLD_NS = make_cases.HOLD_NS


def run(path, *options):
    """Run settling.py on path; return (exit status, figures by name, stdout lines, stderr)."""
    done = subprocess.run(
        [sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True, check=False
    )
    lines = done.stdout.splitlines()
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return done.returncode, figures, lines, done.stderr


def measured(name):
    """Figures of a case that must measure: exit 0, the three figure lines last and in order."""
    status, figures, lines, stderr = run(CASE_DIR / name)
    assert status == 0, stderr
    assert [line.split(" = ")[0] for line in lines[-3:]] == ["t_rise_ns", "t_fall_ns", "t_settle_ns"]
    assert all(" = " not in line for line in lines[:-3]), "a message line holds ' = '"
    assert figures["t_settle_ns"] == max(figures["t_rise_ns"], figures["t_fall_ns"])
    return figures, lines[:-3]


def test_cases_match_their_generator():
    for name, (text, _) in make_cases.build().items():
        path = CASE_DIR / name
        if text is None:
            assert not path.exists(), f"{name} must not exist"
        else:
            assert path.read_text(encoding="ascii") == text, f"{name}: rerun make_cases.py"


def test_exponential_known_answer():
    # one pole, tau = 30 ns, both edges: 0.1% of a 1 V step is reached at tau ln(1000) = 207.23 ns
    figures, messages = measured("exp_tau30.dat")
    known = 30 * math.log(1000)
    assert messages == []
    for name in ("t_rise_ns", "t_fall_ns", "t_settle_ns"):
        assert figures[name] == pytest.approx(known, rel=0.01)


@pytest.mark.parametrize(
    "name, slower",
    [("rise_slower.dat", "t_rise_ns"), ("fall_slower.dat", "t_fall_ns")],
)
def test_worst_of_unequal_edges_in_both_orders(name, slower):
    figures, _ = measured(name)
    rise, fall = make_cases.CASES[name]
    assert figures["t_rise_ns"] == pytest.approx(rise, rel=0.01)
    assert figures["t_fall_ns"] == pytest.approx(fall, rel=0.01)
    assert figures["t_settle_ns"] == figures[slower]
    assert figures["t_settle_ns"] == pytest.approx(max(rise, fall), rel=0.01)


def test_ringing_counts_the_last_exit_from_the_band():
    figures, _ = measured("ring_rise.dat")
    rise, fall = make_cases.CASES["ring_rise.dat"]
    assert figures["t_rise_ns"] == pytest.approx(rise, rel=0.01)
    assert figures["t_fall_ns"] == pytest.approx(fall, rel=0.01)


@pytest.mark.parametrize("name", ["flat.dat", "step_075.dat", "clipped.dat"])
def test_an_output_that_misses_the_step_scores_its_hold(name):
    figures, messages = measured(name)
    assert figures == {"t_rise_ns": HOLD_NS, "t_fall_ns": HOLD_NS, "t_settle_ns": HOLD_NS}
    assert len(messages) == 2 and all("expected" in line for line in messages)


def test_a_start_off_the_rest_level_voids_the_first_edge_only():
    figures, messages = measured("off_rest.dat")
    assert figures["t_rise_ns"] == HOLD_NS
    assert figures["t_fall_ns"] == pytest.approx(30 * math.log(1000), rel=0.01)
    assert len(messages) == 1 and "rest level" in messages[0]


@pytest.mark.parametrize(
    "name, reason",
    [
        ("missing.dat", "cannot read"),
        ("empty.dat", "empty"),
        ("trunc_partial_line.dat", "partial"),
        ("trunc_short_hold.dat", "last hold"),
        ("trunc_one_edge.dat", "input edges"),
    ],
)
def test_a_missing_empty_or_truncated_record_is_an_error(name, reason):
    status, figures, lines, stderr = run(CASE_DIR / name)
    assert status != 0
    assert figures == {} and all(" = " not in line for line in lines)
    assert reason in stderr


def test_a_record_written_by_ngspice_wrdata(tmp_path):
    # the deck's stimulus into a one-pole stand-in (gain -4, tau = R C = 30 ns); a 10 ns ramp through one
    # pole leaves the error (tau / T)(exp(T / tau) - 1) exp(-(t - t0) / tau) after the ramp's start t0
    deck = tmp_path / "onepole.sp"
    deck.write_text(
        "one-pole stand-in written the way the settle deck writes\n"
        "vsrc vsrc 0 pwl(0 1.5 200n 1.5 210n 1.25 1800n 1.25 1810n 1.5)\n"
        "vmid mid 0 1.5\n"
        "vrest rest 0 1.0\n"
        "e1 drive rest vsrc mid -4\n"
        "r1 drive vout 1k\n"
        "c1 vout 0 30p\n"
        ".control\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "tran 1n 3405n 0 1n\n"
        "wrdata settle.dat v(vsrc) v(vout)\n"
        ".endc\n"
        ".end\n"
    )
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True)
    status, figures, _, stderr = run(tmp_path / "settle.dat")
    assert status == 0, stderr
    tau, ramp = 30.0, 10.0
    known = tau * math.log(1000 * (tau / ramp) * (math.exp(ramp / tau) - 1)) - ramp / 2
    for name in ("t_rise_ns", "t_fall_ns", "t_settle_ns"):
        assert figures[name] == pytest.approx(known, rel=0.01)
