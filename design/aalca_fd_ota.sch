v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aalca_fd_ota (VDD VSS INP INN OUTP OUTN N1P N1N VPB VCMC SENSE), typed out by design/fd_leaves.py} 0 -700 0 0 0.4 0.4 {}
T {aalca_fd_ota: fully differential two-stage Miller core (compensation in two aalca_comp, common-mode feedback in aalca_cmfb)
INP up -> I(M1) down -> N1P falls -> M6P lets OUTP rise; OUTP returns to INN through the P-side aalca_fb
First-stage loads, no mirror: M3P/M3N fixed on VFIX (70% of the half tail), M4P/M4N on VCMC from the CMFB (30%, K = 1)
Fast mode (VPB from the 10 uA, W=10u L=1u diode): I5 = 50 uA, I7 = 67 uA a side, VFIX leg 6 uA; slow mode a quarter of each
tt, wire loads in: 238 uA fast with bias and CMFB; differential A0 78.8 dB (77.7 dB at ss_hot), settling 137 ns fast, 243 ns slow} 0 -650 0 0 0.3 0.3 {}
C {iopin.sym} 0 -260 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} 0 -200 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} 0 -140 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {ipin.sym} 0 -80 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {opin.sym} 0 -20 0 0 {name=p5 lab=OUTP sim_pinnumber=5}
C {opin.sym} 0 40 0 0 {name=p6 lab=OUTN sim_pinnumber=6}
C {iopin.sym} 0 100 0 0 {name=p7 lab=N1P sim_pinnumber=7}
C {iopin.sym} 0 160 0 0 {name=p8 lab=N1N sim_pinnumber=8}
C {ipin.sym} 0 220 0 0 {name=p9 lab=VPB sim_pinnumber=9}
C {ipin.sym} 0 280 0 0 {name=p10 lab=VCMC sim_pinnumber=10}
C {ipin.sym} 0 340 0 0 {name=p11 lab=SENSE sim_pinnumber=11}
T {FIRST STAGE} 300 -350 0 0 0.3 0.3 {}
L 3 300 -330 2700 -330 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -250 0 0 {name=M5 l=1u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -220 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 420 -280 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 420 -250 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 380 -250 0 0 {name=l4 lab=VPB}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -80 0 0 {name=M1 l=1u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -50 0 1 {name=l5 lab=N1P}
C {lab_pin.sym} 420 -110 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} 420 -80 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 380 -80 0 0 {name=l8 lab=INP}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -80 0 0 {name=M2 l=1u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -50 0 1 {name=l9 lab=N1N}
C {lab_pin.sym} 720 -110 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} 720 -80 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 680 -80 0 0 {name=l12 lab=INN}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M3P l=3u w=4.2u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l13 lab=N1P}
C {lab_pin.sym} 420 130 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 380 100 0 0 {name=l16 lab=VFIX}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=M3N l=3u w=4.2u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l17 lab=N1N}
C {lab_pin.sym} 720 130 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 680 100 0 0 {name=l20 lab=VFIX}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 280 0 0 {name=M4P l=3u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=l21 lab=N1P}
C {lab_pin.sym} 420 310 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 420 280 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 380 280 0 0 {name=l24 lab=VCMC}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 280 0 0 {name=M4N l=3u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 250 0 1 {name=l25 lab=N1N}
C {lab_pin.sym} 720 310 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 720 280 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 680 280 0 0 {name=l28 lab=VCMC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -250 0 0 {name=M9 l=1u w=5.83u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -220 0 1 {name=l29 lab=VFIX}
C {lab_pin.sym} 1020 -280 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1020 -250 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 980 -250 0 0 {name=l32 lab=VPB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=M10 l=3u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l33 lab=VFIX}
C {lab_pin.sym} 1020 130 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 980 100 0 0 {name=l36 lab=VFIX}
T {M5 tail: W=50u L=1u ng=5 (10u fingers like the VPB diode)
50 uA fast / 12.7 uA slow: VPB contract, 1 uA per um of W; VSD 1.51 V at tt (TAIL 1.79 V)} 1300 -300 0 0 0.25 0.25 {}
T {M1 (INP), M2 (INN) input pair: W=60u L=1u ng=12 (5u fingers), bulk on TAIL (own n-well)
25 uA each: gm1 = 257 uS (gm/ID 10.2) at tt, as in aalca_ota; W L = 60 um2 -> 0.58 mV delvto sigma each
Separate instances (independent mismatch); N1P on M1, N1N on M2} 1300 -230 0 0 0.25 0.25 {}
T {M3P, M3N fixed loads: W=4.2u L=3u ng=3 (1.4u fingers) on VFIX, separate instances
17.7 uA each (70% of the half tail), gm/ID 3.9: VDS 0.72 V (= VGS6) against VDSsat 0.40 V} 1300 -140 0 0 0.25 0.25 {}
T {M4P, M4N controlled loads: W=1.8u L=3u on VCMC, the size of aalca_cmfb's diode MDC (K = 1)
7.5 uA each (30%); loads 6u x 3u a side in all: gm3/gm1 = 0.39, as the mirror in aalca_ota
Offset sigma of the whole core 1.54 mV at tt (30 fixed seeds, reset phase)} 1300 -70 0 0 0.25 0.25 {}
T {M9 VFIX source: W=5.83u L=1u, 6.0 uA fast / 1.5 uA slow (VPB contract)
W = 5.83u sets the output common mode to VCM + 1.2 mV at tt, so the CMFB works about its balance;
each 0.1u of W moves it 7 mV (the loads' VDS is 0.72 V, M10's 1.12 V)} 1300 20 0 0 0.25 0.25 {}
T {M10 VFIX diode: W=1.4u L=3u, one finger of M3P at its current density} 1300 90 0 0 0.25 0.25 {}
T {SECOND STAGES} 300 420 0 0 0.3 0.3 {}
L 3 300 440 2700 440 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 520 0 0 {name=M7P l=1u w=66u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 550 0 1 {name=l37 lab=OUTP}
C {lab_pin.sym} 420 490 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 420 520 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 380 520 0 0 {name=l40 lab=VPB}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 520 0 0 {name=M7N l=1u w=66u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 550 0 1 {name=l41 lab=OUTN}
C {lab_pin.sym} 720 490 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 720 520 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 680 520 0 0 {name=l44 lab=VPB}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 700 0 0 {name=M6P l=0.5u w=30u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l45 lab=OUTP}
C {lab_pin.sym} 420 730 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 420 700 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 380 700 0 0 {name=l48 lab=N1P}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 700 0 0 {name=M6N l=0.5u w=30u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l49 lab=OUTN}
C {lab_pin.sym} 720 730 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 720 700 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 680 700 0 0 {name=l52 lab=N1N}
T {M6P, M6N second stages: W=30u L=0.5u ng=12 (2.5u fingers), as M6 in aalca_ota
67 uA fast: gm6 = 0.92 mS at tt, VGS 0.72 V = V(N1); VDS 0.5 V at the low output end
aalca_comp's replica M11 (one 2.5u finger at 5.9 uA) runs 5% denser than M6: gm6 Rz = 3.69 at tt
against 1 + CL/Cc = 4.1 for CL 1.6 pF (the sense capacitor included), so the zero sits 10% above p2} 1300 480 0 0 0.25 0.25 {}
T {M7P, M7N loads: W=66u L=1u ng=10 (6.6u fingers)
67 uA fast / 17 uA slow (VPB contract). 66u, not aalca_ota's 70u: the cell stays at 238 uA
with bias and CMFB, and the differential step still settles in 164 ns at ss_hot (settle_fd)} 1300 570 0 0 0.25 0.25 {}
T {COMMON-MODE CLAMP} 300 840 0 0 0.3 0.3 {}
L 3 300 860 2700 860 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 960 0 0 {name=M11P l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 420 990 0 1 {name=l54 lab=N1P}
C {lab_pin.sym} 420 960 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 380 960 0 0 {name=l56 lab=SENSE}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 960 0 0 {name=M11N l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 930 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 720 990 0 1 {name=l58 lab=N1N}
C {lab_pin.sym} 720 960 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 680 960 0 0 {name=l60 lab=SENSE}
T {M11P, M11N: W=4u L=1u followers from VDD, gate on SENSE, source on N1P/N1N
With both outputs at VDD in reset the pair is cut off and the fixed loads hold N1 at 0: the outputs would stay there.
The cell has no VCM pin, so the clamp compares SENSE with N1 itself (VGS6, 0.72 V at tt) through its own threshold:
it conducts above about 1.5 V and pulls N1 up until M6 wins over M7. At SENSE = 1.0 V its VGS is 0.29 V:
at most 4.4 nA in settle_fd at ff_cold (slow mode, 0.07% of the half tail); 112 nA peaks at ff_hot slow} 1300 890 0 0 0.25 0.25 {}
T {W=4u, not 1u: in a VDD sweep at ss_cold fast the high state disappears above 2.62 V (2.72 V with 1u);
starts from both rails take under 2 us at every corner} 1300 1010 0 0 0.25 0.25 {}
T {LAYOUT} 300 1100 0 0 0.3 0.3 {}
L 3 300 1120 2700 1120 {}
T {Drawn in layout/aalca_fd_ota.tcl: its C-only extraction with the NWell junctions replaces
the wire-load estimates that this sheet carried while the cell was schematic only} 400 1150 0 0 0.25 0.25 {}
