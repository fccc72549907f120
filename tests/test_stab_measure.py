# ---------------------------------------------------------------------------
# test_stab_measure.py: bench/loopgain.py on known and garbled loops
# ---------------------------------------------------------------------------

import importlib.util
import re
import subprocess
import sys

import numpy as np
import pytest

from spicerun import ROOT, run

SCRIPT = ROOT / "bench" / "loopgain.py"
CASE_DIR = ROOT / "tests" / "cases" / "loopgain"
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")

_spec = importlib.util.spec_from_file_location("loopgain_cases", CASE_DIR / "make_cases.py")
make_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_cases)


def loopgain(folder, *options):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder), *options], capture_output=True, text=True,
                          check=False)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    return done.returncode, figures, done.stdout, done.stderr


def exact_pm(a2):
    # T = (1000 a2 / 3) / ((1 + s/p1)(1 + s/p2)), p1 = 100 Hz, p2 = 10 MHz
    f = np.logspace(0, 9, 200001)
    loop = (1000 * a2 / 3) / ((1 + 1j * f / 100) * (1 + 1j * f / 1e7))
    k = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[k]))


# ---------------------------------------------------------------------------
# The bench's own control section on a macromodel (design review DR1)
# ---------------------------------------------------------------------------

def test_two_pole_macromodel(tmp_path):
    bench = (ROOT / "bench/stab.sp").read_text()
    control = re.search(r"(?ms)^\.control\b.*?^\.endc\b", bench)[0]
    case = (ROOT / "tests/cases/stab_two_pole.sp").read_text()
    run(case + "\n" + control + "\n", tmp_path, with_leaves=False)
    status, figures, stdout, stderr = loopgain(tmp_path)
    assert status == 0, stderr
    assert abs(figures["pm_amp_deg"] - 45.0) <= 2, stdout
    assert abs(exact_pm(424.264) - 45.0) < 0.01
    assert abs(figures["pm_rst_deg"] - exact_pm(212.132)) <= 2, stdout
    assert figures["pm_deg"] == figures["pm_amp_deg"]
    assert abs(figures["fc_mhz"] - 10.0) < 0.5, stdout


def test_differential_macromodel(tmp_path):
    # design review FD1: stab_fd's own control section on a differential macromodel reads its DM and CM loops
    bench = (ROOT / "bench/stab_fd.sp").read_text()
    control = re.search(r"(?ms)^\.control\b.*?^\.endc\b", bench)[0]
    case = (ROOT / "tests/cases/stab_fd_macromodel.sp").read_text()
    run(case + "\n" + control + "\n", tmp_path, with_leaves=False)
    status, figures, stdout, stderr = loopgain(tmp_path, "--cm")
    assert status == 0, stderr
    assert abs(figures["pm_amp_deg"] - 45.0) <= 2 and abs(figures["pm_rst_deg"] - 45.0) <= 2, stdout
    assert abs(figures["pm_cm_amp_deg"] - exact_pm(212.132)) <= 2, stdout
    assert abs(figures["pm_cm_rst_deg"] - exact_pm(212.132)) <= 2, stdout
    assert abs(figures["fc_mhz"] - 10.0) < 0.5, stdout


# ---------------------------------------------------------------------------
# Generated tables
# ---------------------------------------------------------------------------

def test_cases_match_their_generator():
    for name, (files, _) in make_cases.build().items():
        for file, text in files.items():
            path = CASE_DIR / name / file
            if text is None:
                assert not path.exists(), f"{name}/{file} must not exist"
            else:
                assert path.read_text(encoding="ascii") == text, f"{name}/{file}: rerun make_cases.py"


@pytest.mark.parametrize("name, worse", [("rst_worse", "pm_rst_deg"), ("amp_worse", "pm_amp_deg")])
def test_the_worse_phase_is_taken_in_both_orders(name, worse):
    status, figures, stdout, stderr = loopgain(CASE_DIR / name)
    amp, rst = make_cases.CASES[name]
    assert status == 0, stderr
    assert figures["pm_amp_deg"] == pytest.approx(amp, abs=0.3)
    assert figures["pm_rst_deg"] == pytest.approx(rst, abs=0.3)
    assert figures["pm_deg"] == figures[worse] == min(figures["pm_amp_deg"], figures["pm_rst_deg"])
    assert f"the worse loop is the {worse.split('_')[1]} phase" in stdout


@pytest.mark.parametrize(
    "name, reason",
    [
        ("garbled_text", "line 61"),
        ("garbled_columns", "line 61"),
        ("garbled_cut_line", "partial"),
        ("garbled_nan", "line 61"),
        ("garbled_inf", "line 61"),
        ("garbled_header", "header"),
        ("garbled_names", "header"),
        ("empty", "empty"),
        ("missing", "cannot read"),
    ],
)
def test_a_missing_or_garbled_table_is_an_error(name, reason):
    status, figures, stdout, stderr = loopgain(CASE_DIR / name)
    assert status != 0
    assert figures == {} and " = " not in stdout
    assert "stab_rst.dat" in stderr and reason in stderr


@pytest.mark.parametrize("name, worse", [("cm_amp_worse", "pm_cm_amp_deg"), ("cm_rst_worse", "pm_cm_rst_deg")])
def test_the_worse_common_mode_phase_is_taken_in_both_orders(name, worse):
    status, figures, stdout, stderr = loopgain(CASE_DIR / name, "--cm")
    amp, rst, cm_amp, cm_rst = make_cases.CASES[name]
    assert status == 0, stderr
    assert figures["pm_amp_deg"] == pytest.approx(amp, abs=0.3)
    assert figures["pm_rst_deg"] == pytest.approx(rst, abs=0.3)
    assert figures["pm_cm_amp_deg"] == pytest.approx(cm_amp, abs=0.3)
    assert figures["pm_cm_rst_deg"] == pytest.approx(cm_rst, abs=0.3)
    assert figures["pm_cm_deg"] == figures[worse] == min(figures["pm_cm_amp_deg"], figures["pm_cm_rst_deg"])
    assert figures["pm_deg"] == min(figures["pm_amp_deg"], figures["pm_rst_deg"])


def test_common_mode_tables_are_read_only_when_asked(tmp_path):
    status, figures, stdout, stderr = loopgain(CASE_DIR / "cm_amp_worse")
    assert status == 0, stderr
    assert "pm_cm_deg" not in figures and "pm_deg" in figures
    status, figures, stdout, stderr = loopgain(CASE_DIR / "cm_missing", "--cm")
    assert status != 0
    assert figures == {} and " = " not in stdout
    assert "stab_cm_rst.dat" in stderr and "cannot read" in stderr
