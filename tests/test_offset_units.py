"""Design review DR6: the offset bench prints millivolts. A 10 mV source inserted at INP, in a copy of
bench/offset.sp, must move vos_mv by 10.0 +- 0.2 against the same run without it (typical corner)."""

from spicerun import ROOT, run

DUT = "XDUT vdd vss vin vref vout vdd mode aalca"


def test_ten_millivolts_read_ten(tmp_path):
    bench = (ROOT / "bench/offset.sp").read_text()
    assert DUT in bench
    copy = bench.replace(DUT, "VTEST vrefp vref 10m\n" + DUT.replace(" vref ", " vrefp "))
    _, plain = run(bench, tmp_path / "plain")
    _, moved = run(copy, tmp_path / "moved")
    assert abs(moved["vos_mv"] - plain["vos_mv"] - 10.0) <= 0.2, (plain["vos_mv"], moved["vos_mv"])
