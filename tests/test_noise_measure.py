"""Design review DR2: the noise bench's measurement reads a known resistor's noise as sqrt(4kTRB) in uV.

A copy of bench/noise.sp has its amplifier replaced by tests/cases/noise_resistor_stub.spice (a 10 kOhm
resistor before an ideal gain of -4); everything else, the sources, the noiseless bench resistors, the
control section and the post step bench/noise_sum.py, is the bench's own.
"""

import math
import re
import subprocess
import sys

from spicerun import ROOT, run

BOLTZMANN, KELVIN = 1.380649e-23, 300.15


def test_known_resistor(tmp_path):
    bench = (ROOT / "bench/noise.sp").read_text()
    copy = bench.replace(".include design/aalca.spice", f".include {ROOT}/tests/cases/noise_resistor_stub.spice")
    assert copy != bench
    run(copy, tmp_path, with_leaves=False)
    done = subprocess.run([sys.executable, str(ROOT / "bench/noise_sum.py"), str(tmp_path)],
                          capture_output=True, text=True, check=True)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    for name, band in (("vn_in_uv", 1e7 - 1e3), ("vn_in_slow_uv", 2.5e6 - 1e3)):
        expected = 1e6 * math.sqrt(4 * BOLTZMANN * KELVIN * 1e4 * band)
        assert abs(figures[name] - expected) <= 0.01 * expected, (name, figures[name], expected)
    assert abs(figures["vn_out_div4_uv"] - figures["vn_in_uv"]) <= 0.01 * figures["vn_in_uv"]
    assert "rknown_thermal" in done.stdout
