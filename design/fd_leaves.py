#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fd_leaves.py: types out the differential leaves' schematics and symbols
# ---------------------------------------------------------------------------
# design/aalca_fd_ota.sch, aalca_cmfb.sch and their .sym files are this script's output: edit the sizes
# and their reasons here, then run `python3 design/fd_leaves.py` and commit both.
import sys
from pathlib import Path

HEAD = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Sheet:
    def __init__(self):
        self.lines = []
        self.nlab = 0

    def text(self, x, y, s, size=0.25):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def rule(self, x, y, w=2400):
        self.lines.append(f"L 3 {x} {y} {x + w} {y} {{}}")

    def label(self, x, y, net, right):
        self.nlab += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{self.nlab} lab={net}}}")

    def port(self, kind, x, y, name, number, right=False):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 {1 if right else 0} {{name=p{number} lab={name} sim_pinnumber={number}}}")

    def mos(self, kind, x, y, name, d, g, s, b, w, l, ng=1):
        model = f"sg13_hv_{kind}mos"
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 "
                          f"{{name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X}}")
        dy = -30 if kind == "n" else 30
        self.label(x + 20, y + dy, d, True)
        self.label(x + 20, y - dy, s, True)
        self.label(x + 20, y, b, True)
        self.label(x - 20, y, g, False)

    def two(self, sym, x, y, props, top, bottom):
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{{props}}}")
        self.label(x, y - 30, top, True)
        self.label(x, y + 30, bottom, True)

    def write(self, path):
        Path(path).write_text(HEAD + "\n".join(self.lines) + "\n")


def ota(path):
    s = Sheet()
    s.text(0, -700, "aalca_fd_ota (VDD VSS INP INN OUTP OUTN N1P N1N VPB VCMC SENSE), typed out by design/fd_leaves.py", 0.4)
    s.text(0, -650, "aalca_fd_ota: fully differential two-stage Miller core (compensation in two aalca_comp, common-mode feedback in aalca_cmfb)\n"
           "INP up -> I(M1) down -> N1P falls -> M6P lets OUTP rise; OUTP returns to INN through the P-side aalca_fb\n"
           "First-stage loads, no mirror: M3P/M3N fixed on VFIX (70% of the half tail), M4P/M4N on VCMC from the CMFB (30%, K = 1)\n"
           "Fast mode (VPB from the 10 uA, W=10u L=1u diode): I5 = 50 uA, I7 = 67 uA a side, VFIX leg 6 uA; slow mode a quarter of each\n"
           "tt, wire loads in: 238 uA fast with bias and CMFB; differential A0 78.8 dB (77.7 dB at ss_hot), settling 137 ns fast, 243 ns slow", 0.3)
    ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "INP"), ("ipin", "INN"), ("opin", "OUTP"), ("opin", "OUTN"),
             ("iopin", "N1P"), ("iopin", "N1N"), ("ipin", "VPB"), ("ipin", "VCMC"), ("ipin", "SENSE")]
    for k, (kind, name) in enumerate(ports, start=1):
        s.port(kind, 0, -320 + 60 * k, name, k)

    # first stage
    s.text(300, -350, "FIRST STAGE", 0.3)
    s.rule(300, -330)
    s.mos("p", 400, -250, "M5", "TAIL", "VPB", "VDD", "VDD", "50u", "1u", 5)
    s.mos("p", 400, -80, "M1", "N1P", "INP", "TAIL", "TAIL", "60u", "1u", 12)
    s.mos("p", 700, -80, "M2", "N1N", "INN", "TAIL", "TAIL", "60u", "1u", 12)
    s.mos("n", 400, 100, "M3P", "N1P", "VFIX", "VSS", "VSS", "4.2u", "3u", 3)
    s.mos("n", 700, 100, "M3N", "N1N", "VFIX", "VSS", "VSS", "4.2u", "3u", 3)
    s.mos("n", 400, 280, "M4P", "N1P", "VCMC", "VSS", "VSS", "1.8u", "3u")
    s.mos("n", 700, 280, "M4N", "N1N", "VCMC", "VSS", "VSS", "1.8u", "3u")
    s.mos("p", 1000, -250, "M9", "VFIX", "VPB", "VDD", "VDD", "5.83u", "1u")
    s.mos("n", 1000, 100, "M10", "VFIX", "VFIX", "VSS", "VSS", "1.4u", "3u")
    x = 1300
    s.text(x, -300, "M5 tail: W=50u L=1u ng=5 (10u fingers like the VPB diode)\n"
           "50 uA fast / 12.7 uA slow: VPB contract, 1 uA per um of W; VSD 1.51 V at tt (TAIL 1.79 V)")
    s.text(x, -230, "M1 (INP), M2 (INN) input pair: W=60u L=1u ng=12 (5u fingers), bulk on TAIL (own n-well)\n"
           "25 uA each: gm1 = 257 uS (gm/ID 10.2) at tt, as in aalca_ota; W L = 60 um2 -> 0.58 mV delvto sigma each\n"
           "Separate instances (independent mismatch); N1P on M1, N1N on M2")
    s.text(x, -140, "M3P, M3N fixed loads: W=4.2u L=3u ng=3 (1.4u fingers) on VFIX, separate instances\n"
           "17.7 uA each (70% of the half tail), gm/ID 3.9: VDS 0.72 V (= VGS6) against VDSsat 0.40 V")
    s.text(x, -70, "M4P, M4N controlled loads: W=1.8u L=3u on VCMC, the size of aalca_cmfb's diode MDC (K = 1)\n"
           "7.5 uA each (30%); loads 6u x 3u a side in all: gm3/gm1 = 0.39, as the mirror in aalca_ota\n"
           "Offset sigma of the whole core 1.54 mV at tt (30 fixed seeds, reset phase)")
    s.text(x, 20, "M9 VFIX source: W=5.83u L=1u, 6.0 uA fast / 1.5 uA slow (VPB contract)\n"
           "W = 5.83u sets the output common mode to VCM + 1.2 mV at tt, so the CMFB works about its balance;\n"
           "each 0.1u of W moves it 7 mV (the loads' VDS is 0.72 V, M10's 1.12 V)")
    s.text(x, 90, "M10 VFIX diode: W=1.4u L=3u, one finger of M3P at its current density")

    # second stages
    s.text(300, 420, "SECOND STAGES", 0.3)
    s.rule(300, 440)
    s.mos("p", 400, 520, "M7P", "OUTP", "VPB", "VDD", "VDD", "66u", "1u", 10)
    s.mos("p", 700, 520, "M7N", "OUTN", "VPB", "VDD", "VDD", "66u", "1u", 10)
    s.mos("n", 400, 700, "M6P", "OUTP", "N1P", "VSS", "VSS", "30u", "0.5u", 12)
    s.mos("n", 700, 700, "M6N", "OUTN", "N1N", "VSS", "VSS", "30u", "0.5u", 12)
    s.text(x, 480, "M6P, M6N second stages: W=30u L=0.5u ng=12 (2.5u fingers), as M6 in aalca_ota\n"
           "67 uA fast: gm6 = 0.92 mS at tt, VGS 0.72 V = V(N1); VDS 0.5 V at the low output end\n"
           "aalca_comp's replica M11 (one 2.5u finger at 5.9 uA) runs 5% denser than M6: gm6 Rz = 3.69 at tt\n"
           "against 1 + CL/Cc = 4.1 for CL 1.6 pF (the sense capacitor included), so the zero sits 10% above p2")
    s.text(x, 570, "M7P, M7N loads: W=66u L=1u ng=10 (6.6u fingers)\n"
           "67 uA fast / 17 uA slow (VPB contract). 66u, not aalca_ota's 70u: the cell stays at 238 uA\n"
           "with bias and CMFB, and the differential step still settles in 164 ns at ss_hot (settle_fd)")

    # clamp
    s.text(300, 840, "COMMON-MODE CLAMP", 0.3)
    s.rule(300, 860)
    s.mos("n", 400, 960, "M11P", "VDD", "SENSE", "N1P", "VSS", "4u", "1u")
    s.mos("n", 700, 960, "M11N", "VDD", "SENSE", "N1N", "VSS", "4u", "1u")
    s.text(x, 890, "M11P, M11N: W=4u L=1u followers from VDD, gate on SENSE, source on N1P/N1N\n"
           "With both outputs at VDD in reset the pair is cut off and the fixed loads hold N1 at 0: the outputs would stay there.\n"
           "The cell has no VCM pin, so the clamp compares SENSE with N1 itself (VGS6, 0.72 V at tt) through its own threshold:\n"
           "it conducts above about 1.5 V and pulls N1 up until M6 wins over M7. At SENSE = 1.0 V its VGS is 0.29 V:\n"
           "at most 4.4 nA in settle_fd at ff_cold (slow mode, 0.07% of the half tail); 112 nA peaks at ff_hot slow")
    s.text(x, 1010, "W=4u, not 1u: in a VDD sweep at ss_cold fast the high state disappears above 2.62 V (2.72 V with 1u);\n"
           "starts from both rails take under 2 us at every corner")

    # layout
    s.text(300, 1100, "LAYOUT", 0.3)
    s.rule(300, 1120)
    s.text(400, 1150, "Drawn in layout/aalca_fd_ota.tcl: its C-only extraction with the NWell junctions replaces\n"
           "the wire-load estimates that this sheet carried while the cell was schematic only")
    s.write(path)


def cmfb(path):
    s = Sheet()
    s.text(0, -700, "aalca_cmfb (VDD VSS OUTP OUTN VCM VCMC VPB SENSE), typed out by design/fd_leaves.py", 0.4)
    s.text(0, -650, "aalca_cmfb: common-mode feedback. RSP and RSN average OUTP and OUTN at SENSE; the PMOS pair MEP/MEN compares SENSE with VCM.\n"
           "MDC, the diode in the SENSE branch, sets VCMC: the output common mode up -> I(MEP) down -> VCMC down -> M4P/M4N sink less\n"
           "-> N1P/N1N up -> M6P/M6N pull the outputs down. The outputs are sensed past Tian's probes (design review FD1).\n"
           "Loop at tt: CM crossover 9.0 to 9.7 MHz and 70.7 deg fast, 3.7 to 3.9 MHz and 66.3 deg slow (schematic); worst 59.9 deg with the drawn leaves (ff_hot slow, reset)\n"
           "Static error dI/(K gm/2): 24 mV per uA of load-to-pair error, 6 mV per 1% of the half tail; +1.2 mV at tt", 0.3)
    ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "OUTP"), ("ipin", "OUTN"), ("ipin", "VCM"), ("opin", "VCMC"),
             ("ipin", "VPB"), ("opin", "SENSE")]
    for k, (kind, name) in enumerate(ports, start=1):
        s.port(kind, 0, -320 + 60 * k, name, k)

    s.text(300, -350, "SENSE NETWORK", 0.3)
    s.rule(300, -330)
    s.two("sg13g2_pr/rhigh.sym", 400, -220, "name=RSP w=0.5e-6 l=170e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1", "OUTP", "SENSE")
    s.two("sg13g2_pr/rhigh.sym", 600, -220, "name=RSN w=0.5e-6 l=170e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1", "OUTN", "SENSE")
    s.two("sg13g2_pr/cap_cmim.sym", 800, -220, "name=CSP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X", "SENSE", "OUTP")
    s.two("sg13g2_pr/cap_cmim.sym", 1000, -220, "name=CSN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X", "SENSE", "OUTN")
    x = 1300
    s.text(x, -300, "RSP, RSN: rhigh w=0.5u l=170u b=0, 551 kOhm at tt 27 C (688 wcs, 413 bcs; -2300 ppm/K)\n"
           "At least 4 (ro6 // ro7) on each output: differential A0 78.8 dB at tt, 77.7 dB at ss_hot (olgain_fd)")
    s.text(x, -230, "CSP, CSN: cap_cmim 10u x 10u, 152 fF at tt; top plate (PLUS) on SENSE, bottom plate on the output\n"
           "Zero 1.9 MHz against the pole of R/2 with SENSE's own 60 fF at 1.6 MHz: 2 to 4 deg of lag at the CM crossover;\n"
           "each output carries 152 fF more in the differential loop")

    s.text(300, -80, "ERROR AMPLIFIER", 0.3)
    s.rule(300, -60)
    s.mos("p", 600, 20, "MET", "ETAIL", "VPB", "VDD", "VDD", "15u", "1u", 3)
    s.mos("p", 400, 180, "MEP", "VCMC", "SENSE", "ETAIL", "ETAIL", "10u", "0.5u", 2)
    s.mos("p", 800, 180, "MEN", "VCMR", "VCM", "ETAIL", "ETAIL", "10u", "0.5u", 2)
    s.mos("n", 400, 360, "MDC", "VCMC", "VCMC", "VSS", "VSS", "1.8u", "3u")
    s.mos("n", 800, 360, "MDR", "VCMR", "VCMR", "VSS", "VSS", "1.8u", "3u")
    s.text(x, -20, "MET tail: W=15u L=1u ng=3 (5u fingers), 15.3 uA fast / 3.9 uA slow (VPB contract)\n"
           "MDC then carries the 7.5 uA of each controlled load at balance")
    s.text(x, 50, "MEP (SENSE), MEN (VCM) error pair: W=10u L=0.5u ng=2, bulk on ETAIL (own n-well)\n"
           "7.6 uA each: gm = 82 uS at tt. L=0.5u keeps 14 fF on SENSE: 20u/1u (57 fF) put the sense pole\n"
           "at 2 MHz and cost 4 deg. W L = 5 um2: 2 mV delvto sigma, a common-mode error only")
    s.text(x, 150, "MDC VCMC diode: W=1.8u L=3u, the size of each controlled load M4P/M4N (K = 1, design review FD2)\n"
           "VCMC pole gm/C = 30 uS / 71 fF = 67 MHz fast, 31 MHz slow at tt; at least 6x the CM crossover at every corner")
    s.text(x, 230, "MDR: MDC's twin in the VCM branch, so that MEP and MEN see equal VDS")

    s.text(300, 480, "WIRING: the drawn cell's C-only extraction replaces the wire-load estimates; "
           "layout/well_junction.py adds the ETAIL well's junction", 0.3)
    s.write(path)


def sym(path, left, right):
    rows = max(len(left), len(right))
    half = 20 * rows + 20
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {type=subcircuit", 'format="@name @pinlist @symname"',
           'template="name=x1"', "}", "V {}", "S {}", "E {}",
           f"L 4 -130 -{half} 130 -{half} {{}}", f"L 4 -130 {half} 130 {half} {{}}",
           f"L 4 -130 -{half} -130 {half} {{}}", f"L 4 130 -{half} 130 {half} {{}}"]
    for side, pins in ((-1, left), (1, right)):
        for k, (name, direction, number) in enumerate(pins):
            y = -half + 20 + 40 * k
            x0, x1 = 150 * side, 130 * side
            out.append(f"L 7 {x0} {y} {x1} {y} {{}}")
            out.append(f"B 5 {x0 - 2.5} {y - 2.5} {x0 + 2.5} {y + 2.5} {{name={name} dir={direction} sim_pinnumber={number}}}")
            if side < 0:
                out.append(f"T {{{name}}} -125 {y - 6} 0 0 0.2 0.2 {{}}")
            else:
                out.append(f"T {{{name}}} 125 {y - 6} 0 1 0.2 0.2 {{}}")
    out.append(f"T {{@symname}} -60 {half + 5} 0 0 0.25 0.25 {{}}")
    out.append(f"T {{@name}} -125 {-half - 25} 0 0 0.25 0.25 {{}}")
    Path(path).write_text("\n".join(out) + "\n")


def main(folder):
    folder = Path(folder)
    ota(folder / "aalca_fd_ota.sch")
    cmfb(folder / "aalca_cmfb.sch")
    sym(folder / "aalca_fd_ota.sym",
        [("VDD", "inout", 1), ("VSS", "inout", 2), ("INP", "in", 3), ("INN", "in", 4), ("VPB", "in", 9), ("VCMC", "in", 10), ("SENSE", "in", 11)],
        [("OUTP", "out", 5), ("OUTN", "out", 6), ("N1P", "inout", 7), ("N1N", "inout", 8)])
    sym(folder / "aalca_cmfb.sym",
        [("VDD", "inout", 1), ("VSS", "inout", 2), ("OUTP", "in", 3), ("OUTN", "in", 4), ("VCM", "in", 5), ("VPB", "in", 7)],
        [("VCMC", "out", 6), ("SENSE", "out", 8)])


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent)
