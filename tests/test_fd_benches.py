# ---------------------------------------------------------------------------
# test_fd_benches.py: the differential version's benches and post steps
# ---------------------------------------------------------------------------

import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from spicerun import ROOT, leaves, run

FIGURE = re.compile(r"^(\w+) = (\S+)$")
AMP = (ROOT / "design" / "aalca_fd.spice").read_text()
INCLUDE = ".include design/aalca_fd.spice"

_spec = importlib.util.spec_from_file_location("startup_fd_cases", ROOT / "tests/cases/startup_fd/make_cases.py")
startup_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(startup_cases)
STEP_US = round(startup_cases.STEP / startup_cases.US, 6)


def post_line(bench):
    config = tomllib.loads((ROOT / "signoff" / "aalca_fd.toml").read_text())
    (entry,) = [entry for entry in config["bench"] if entry["name"] == bench]
    return entry["post"]


def post(bench, folder, fast=1):
    """The bench's own post line on a run folder; (exit status, figures, stdout lines, stderr)."""
    done = subprocess.run(
        ["bash", "-e", "-o", "pipefail", "-c", post_line(bench)],
        cwd=ROOT, capture_output=True, text=True, check=False,
        env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_FAST=f"{float(fast)}"),
    )
    lines = done.stdout.splitlines()
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, lines) if match}
    return done.returncode, figures, lines, done.stderr


def with_amplifier(bench, old=None, new=None):
    """The bench with design/aalca_fd.spice written in, one line of it changed."""
    deck = (ROOT / "bench" / bench).read_text()
    assert INCLUDE in deck
    amp = AMP
    if old is not None:
        assert amp.count(old) == 1, old
        amp = amp.replace(old, new)
    return deck.replace(INCLUDE, amp)


# ---------------------------------------------------------------------------
# settling.py on a differential record
# ---------------------------------------------------------------------------

def test_differential_record_reads_as_the_single_ended_one(tmp_path):
    # the exponential case moved to a rest of 0 V and written as the differential column
    rows = (ROOT / "tests/cases/settling/exp_tau30.dat").read_text().splitlines()
    lines = ["".join(f" {name:<17s}" for name in ("time", "v(vsrc)", "vout_diff"))]
    for row in rows[1:]:
        time, vsrc, vout = map(float, row.split())
        lines.append("".join(f"{value: .10e} " for value in (time, vsrc, vout - 1.0)))
    (tmp_path / "settle.dat").write_text("\n".join(lines) + "\n")
    (tmp_path / "run.log").write_text("Circuit: * settle_fd\n")
    status, figures, _, stderr = post("settle_fd", tmp_path)
    assert status == 0, stderr
    single = subprocess.run([sys.executable, "bench/settling.py", "tests/cases/settling/exp_tau30.dat"],
                            cwd=ROOT, capture_output=True, text=True, check=True).stdout
    assert f"t_settle_ns = {figures['t_settle_ns']:.3f}" in single
    done = subprocess.run([sys.executable, "bench/settling.py", str(tmp_path / "settle.dat")],
                          cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode != 0 and "header" in done.stderr


# ---------------------------------------------------------------------------
# startup_fd.py on generated tables
# ---------------------------------------------------------------------------

def start(name, tmp_path, fast=1):
    if (ROOT / "tests/cases/startup_fd" / name).exists():
        shutil.copy(ROOT / "tests/cases/startup_fd" / name, tmp_path / "startup.dat")
    return post("startup_fd", tmp_path, fast)


def near(figure, expected):
    # the figure is the first sample back inside its band, so it lies up to one step late
    return expected - 1e-6 <= figure <= expected + STEP_US + 1e-6


def test_startup_cases_match_their_generator():
    for name, (text, _) in startup_cases.build().items():
        path = ROOT / "tests/cases/startup_fd" / name
        if text is None:
            assert not path.exists(), f"{name} must not exist"
        else:
            assert path.read_text(encoding="ascii") == text, f"{name}: rerun make_cases.py"


@pytest.mark.parametrize("name, worst", [("known.dat", "t_ramp_us"), ("high_worst.dat", "t_high_us"),
                                         ("low_worst.dat", "t_low_us")])
def test_each_start_is_timed_by_the_later_of_current_and_common_mode(name, worst, tmp_path):
    status, figures, lines, stderr = start(name, tmp_path)
    assert status == 0, stderr
    for figure, expected in zip(("t_ramp_us", "t_held_us", "t_high_us", "t_low_us"), startup_cases.CASES[name]):
        assert near(figures[figure], expected), (figure, figures[figure], expected)
    assert figures["t_start_us"] == figures[worst] == max(figures[k] for k in figures if k != "t_start_us")
    assert all(" = " not in line for line in lines if not FIGURE.match(line))


@pytest.mark.parametrize("name, starts, reason", [("latched.dat", ("high", "low"), "common mode"),
                                                  ("never_starts.dat", ("held",), "half the design current")])
def test_a_latched_or_dead_start_scores_the_run_length(name, starts, reason, tmp_path):
    status, figures, lines, stderr = start(name, tmp_path)
    assert status == 0, stderr
    assert figures["t_start_us"] == 250.0
    for each in starts:
        assert figures[f"t_{each}_us"] == 250.0
    messages = [line for line in lines if not FIGURE.match(line)]
    assert len(messages) == len(starts) and all(reason in line for line in messages)


@pytest.mark.parametrize("name, reason", [("truncated_120us.dat", "short"), ("garbled_text.dat", "line 151"),
                                          ("garbled_columns.dat", "line 151"), ("garbled_header.dat", "header"),
                                          ("garbled_names.dat", "header"), ("garbled_nan.dat", "line 151"),
                                          ("empty.dat", "empty"), ("missing.dat", "cannot read")])
def test_a_missing_truncated_or_garbled_startup_record_is_an_error(name, reason, tmp_path):
    status, figures, lines, stderr = start(name, tmp_path)
    assert status != 0 and figures == {}
    assert reason in stderr


# ---------------------------------------------------------------------------
# offset_fd.py on logs (design review FD4)
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, expected", [("sound.log", 2.46), ("transient_op.log", 1000.0),
                                            ("latched.log", 1000.0), ("one_side_off.log", 1000.0)])
def test_offset_log_cases(name, expected, tmp_path):
    shutil.copy(ROOT / "tests/cases/offset_fd" / name, tmp_path / "run.log")
    status, figures, lines, stderr = post("offset_fd", tmp_path)
    assert status == 0, stderr
    assert figures["vos_mv"] == pytest.approx(expected, abs=1e-3)
    assert (expected == 1000.0) == any("printed as 1000 mV" in line for line in lines)
    # the common mode's distance from VCM: 0.0 mV for the sound log, the failing figure where vos fails
    assert figures["vcm_reset_mv"] == pytest.approx(1000.0 if expected == 1000.0 else 0.0, abs=1e-3)


def test_operating_point_check(tmp_path):
    # a run whose operating point was ngspice's transient fallback fails; a sound log passes
    for name, status in (("sound.log", 0), ("transient_op.log", 1)):
        shutil.copy(ROOT / "tests/cases/offset_fd" / name, tmp_path / "run.log")
        done = subprocess.run([sys.executable, "bench/operating_point.py", str(tmp_path)], cwd=ROOT,
                              capture_output=True, text=True, check=False)
        assert done.returncode == status, (name, done.stderr)
        assert done.stdout == ""
    (tmp_path / "run.log").unlink()
    done = subprocess.run([sys.executable, "bench/operating_point.py", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True, check=False)
    assert done.returncode != 0 and "cannot read" in done.stderr


@pytest.mark.parametrize("name, reason", [("no_level.log", "voutn_v"), ("garbled.log", "no number"),
                                          ("missing.log", "cannot read")])
def test_an_offset_log_without_its_levels_is_an_error(name, reason, tmp_path):
    if (ROOT / "tests/cases/offset_fd" / name).exists():
        shutil.copy(ROOT / "tests/cases/offset_fd" / name, tmp_path / "run.log")
    status, figures, _, stderr = post("offset_fd", tmp_path)
    assert status != 0 and figures == {}
    assert reason in stderr


# ---------------------------------------------------------------------------
# The benches on the transistors
# ---------------------------------------------------------------------------

def offset(deck, folder):
    # spicerun writes its log as deck.log; the post step reads the sign-off's name for it
    log, _ = run(deck, folder)
    (folder / "run.log").write_text(log)
    status, figures, _, stderr = post("offset_fd", folder)
    assert status == 0, stderr
    return figures["vos_mv"]


def test_ten_millivolts_at_inp_read_ten(tmp_path):
    # design review FD4: a 10 mV source in series with the op-amp's INP moves vos_mv by 10.0
    plain = offset(with_amplifier("offset_fd.sp"), tmp_path / "plain")
    moved = offset(with_amplifier("offset_fd.sp", "xota   VDD VSS INP INN",
                                  "VTEST  INPT INP 10m\nxota   VDD VSS INPT INN"), tmp_path / "moved")
    assert abs(moved - plain - 10.0) <= 0.2, (plain, moved)


def test_loads_held_off_print_the_failing_offset(tmp_path):
    # design review FD4: VCMC forced to 0 V turns the controlled loads off, and both outputs leave VCM
    forced = with_amplifier("offset_fd.sp", "VPB VCMC SENSE aalca_fd_ota",
                            "VPB VCMCX SENSE aalca_fd_ota\nVFORCE VCMCX VSS 0")
    assert offset(forced, tmp_path) == 1000.0


def stab(deck, folder, corner="tt", fast=1, leaf_text=None):
    run(deck, folder, corner=corner, params={"fast": fast}, leaf_text=leaf_text)
    done = subprocess.run([sys.executable, "bench/loopgain.py", str(folder), "--cm"], cwd=ROOT,
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    return {match[1]: float(match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match}, \
        done.stdout


def test_a_fixed_vcmc_opens_the_common_mode_loop(tmp_path):
    # design review FD1: with VCMC from a fixed source the in-phase probes find no loop to measure
    fixed = with_amplifier("stab_fd.sp", "VPB VCMC SENSE aalca_fd_ota",
                           "VPB VCMCX SENSE aalca_fd_ota\nVFIXED VCMCX VSS 1.1")
    figures, stdout = stab(fixed, tmp_path)
    assert figures["pm_cm_deg"] == 0.0, stdout
    assert "cm_amp phase fails its assertion" in stdout and "cm_rst phase fails its assertion" in stdout


def crossover_ratio(tmp_path, *changes):
    """The CM crossover with the CMFB's netlist lines changed, over the plain one's."""
    plain, _ = stab(with_amplifier("stab_fd.sp"), tmp_path / "plain")
    text = leaves()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    changed, _ = stab(with_amplifier("stab_fd.sp"), tmp_path / "changed", leaf_text=text)
    return changed["fc_cm_mhz"] / plain["fc_cm_mhz"], (plain["fc_cm_mhz"], changed["fc_cm_mhz"])


@pytest.mark.xfail(strict=True, reason="a listed miss (signoff/pending, fd_review_tail_case): the loop keeps the "
                   "error pair's half current at the controlled load's, so twice the tail does not double its gm")
def test_twice_the_error_tail_raises_the_common_mode_crossover(tmp_path):
    # design review FD1: the CM loop's gain goes with the error pair's gm, so twice its tail current
    # moves the crossover up by sqrt(2) to 2
    old = "XMET ETAIL VPB VDD VDD sg13_hv_pmos w=15u l=1u ng=3 m=1"
    ratio, crossovers = crossover_ratio(tmp_path, (old, old.replace("w=15u", "w=30u").replace("ng=3", "ng=6")))
    assert 2**0.5 - 0.05 <= ratio <= 2.05, crossovers


@pytest.mark.xfail(strict=True, reason="a listed miss (signoff/pending, fd_review_width_case): the crossover rises "
                   "1.2 times, the loop's gain being set less by the pair's gm than the review's estimate assumes")
def test_twice_the_error_pair_raises_the_common_mode_crossover(tmp_path):
    # design review FD1, with the pair's currents kept: twice its width raises its gm by sqrt(2) (strong
    # inversion) to 2 (weak), and the crossover with it
    pair = [f"XME{side} {drain} {gate} ETAIL ETAIL sg13_hv_pmos w=10u l=0.5u ng=2 m=1"
            for side, drain, gate in (("P", "VCMC", "SENSE"), ("N", "VCMR", "VCM"))]
    ratio, crossovers = crossover_ratio(tmp_path, *[(line, line.replace("w=10u", "w=20u").replace("ng=2", "ng=4"))
                                                    for line in pair])
    assert 2**0.5 - 0.05 <= ratio <= 2.05, crossovers


def test_twice_the_vcmc_wire_load_holds_the_margin(tmp_path):
    # design review FD2: at the common-mode loop's worst corner and mode, VCMC with twice its estimated
    # wire load (23 fF more: the route, the core's and the CMFB's estimates) still holds 55 deg
    loaded = with_amplifier("stab_fd.sp", "CR8  VCMC  VSS 8f ", "CR8  VCMC  VSS 31f ")
    figures, stdout = stab(loaded, tmp_path, corner="ff_hot", fast=0)
    assert figures["pm_cm_deg"] >= 55.0, stdout
