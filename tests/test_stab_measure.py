"""Design review DR1: the stab bench's measurement on a two-pole macromodel of known phase margin.

The case deck (tests/cases/stab_two_pole.sp) wires a macromodel as the stab bench wires AALCA; this test puts
the stab bench's own .control section under it, runs ngspice, and runs bench/loopgain.py on what it wrote.
The amplify copy has 45.0 deg by construction and must read 45 +- 2 deg; the reset copy's margin is
computed here from the same element values and must read within 2 deg of it.
"""

import re
import subprocess
import sys

import numpy as np

from spicerun import ROOT, run


def exact_pm(a2):
    """Phase margin of T = (1000 a2 / 3) / ((1 + s/p1)(1 + s/p2)), p1 = 100 Hz, p2 = 10 MHz."""
    f = np.logspace(0, 9, 200001)
    loop = (1000 * a2 / 3) / ((1 + 1j * f / 100) * (1 + 1j * f / 1e7))
    k = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[k]))


def test_two_pole_macromodel(tmp_path):
    bench = (ROOT / "bench/stab.sp").read_text()
    control = re.search(r"(?ms)^\.control\b.*?^\.endc\b", bench)[0]
    case = (ROOT / "tests/cases/stab_two_pole.sp").read_text()
    run(case + "\n" + control + "\n", tmp_path, with_leaves=False)
    done = subprocess.run([sys.executable, str(ROOT / "bench/loopgain.py"), str(tmp_path)],
                          capture_output=True, text=True, check=True)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert abs(float(figures["pm_amp_deg"]) - 45.0) <= 2, done.stdout
    assert abs(exact_pm(424.264) - 45.0) < 0.01
    assert abs(float(figures["pm_rst_deg"]) - exact_pm(212.132)) <= 2, done.stdout
    assert float(figures["pm_deg"]) == float(figures["pm_amp_deg"])
    assert abs(float(figures["fc_mhz"]) - 10.0) < 0.5, done.stdout
