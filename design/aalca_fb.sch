v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aalca_fb: the feedback network of the gain -4 stage. Cin = 4 x 0.5 pF (VIN to INN), Cf = 1 x 0.5 pF (INN to OUT),
the reset transmission gate INN-OUT closed while RST is high, with its dummy on INN. Four inverters sharpen RST;
a fifth, on the quiet rail VQ, drives the gate PMOS and the dummy, so that in hold neither ties INN to VDD.} 0 -720 0 0 0.3 0.3 {}
T {C1-C5: cap_cmim unit, w = l = 18.205u -- 500.0 fF measured at tt (549.8 wcs, 450.3 bcs); five separate equal
units, so the 4:1 ratio rests on unit count alone. Plates: c0 (PLUS, top plate) on INN in all five. The bottom
plate lies nearer the substrate and carries the larger parasitic (the kit model leaves it to extraction): it hangs
on VIN (driven through 5 kOhm) and on OUT (the op-amp output), where it costs no feedback factor and couples no
substrate noise into the summing node.} 0 -600 0 0 0.3 0.3 {}
C {iopin.sym} 0 340 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} 0 200 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} 0 60 0 0 {name=p3 lab=VIN sim_pinnumber=3}
C {iopin.sym} 1850 -120 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {iopin.sym} 1850 60 0 0 {name=p5 lab=OUT sim_pinnumber=5}
C {ipin.sym} 0 480 0 0 {name=p6 lab=RST sim_pinnumber=6}
T {Cin} 540 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 240 -30 0 0 {name=C1 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 450 -30 0 0 {name=C2 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 660 -30 0 0 {name=C3 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 870 -30 0 0 {name=C4 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
T {Cf} 1070 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1090 -30 0 0 {name=C5 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1470 -30 2 1 {name=M1 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1290 -30 2 1 {name=M2 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1610 -240 2 1 {name=M3 l=0.45u w=2.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 240 -120 450 -120 {}
N 450 -120 660 -120 {}
N 660 -120 870 -120 {}
N 870 -120 1090 -120 {}
N 1090 -120 1310 -120 {}
N 1310 -120 1490 -120 {}
N 1490 -120 1630 -120 {}
N 1630 -120 1710 -120 {}
N 1710 -120 1850 -120 {}
N 240 -60 240 -120 {}
N 450 -60 450 -120 {}
N 660 -60 660 -120 {}
N 870 -60 870 -120 {}
N 1090 -60 1090 -120 {}
N 1310 -60 1310 -120 {}
N 1490 -60 1490 -120 {}
C {lab_wire.sym} 1310 -120 0 0 {name=l1 lab=INN}
N 1630 -210 1630 -120 {}
N 1630 -270 1630 -300 {}
N 1630 -300 1710 -300 {}
N 1710 -300 1710 -120 {}
N 0 60 140 60 {}
N 140 60 240 60 {}
N 240 60 450 60 {}
N 450 60 660 60 {}
N 660 60 870 60 {}
N 240 0 240 60 {}
N 450 0 450 60 {}
N 660 0 660 60 {}
N 870 0 870 60 {}
N 1090 60 1310 60 {}
N 1310 60 1490 60 {}
N 1490 60 1750 60 {}
N 1750 60 1850 60 {}
N 1090 0 1090 60 {}
N 1310 0 1310 60 {}
N 1490 0 1490 60 {}
C {lab_pin.sym} 1450 -30 0 0 {name=l2 lab=RSTS}
C {lab_pin.sym} 1270 -30 0 0 {name=l3 lab=RSTQ}
C {lab_pin.sym} 1590 -240 0 0 {name=l4 lab=RSTQ}
C {lab_pin.sym} 1490 -30 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 1310 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 1630 -240 0 1 {name=l7 lab=VSS}
N 0 200 140 200 {}

T {Sharpening chain, RST -> RSTB1 -> RST2 -> RSTB3 -> RSTS, and the quiet inverter RSTS -> RSTQ} 240 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 420 0 0 {name=M5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 540 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 0 340 320 340 {}
N 320 340 320 390 {}
N 320 420 320 390 {}
N 320 540 320 570 {}
N 280 420 240 420 {}
N 240 420 240 480 {}
N 240 480 240 540 {}
N 240 540 280 540 {}
N 0 480 240 480 {}
N 320 450 320 480 {}
N 320 480 320 510 {}
N 320 480 440 480 {}
C {lab_pin.sym} 440 480 0 1 {name=l8 lab=RSTB1}
N 320 570 320 620 {}
C {lab_pin.sym} 320 620 0 1 {name=l9 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 420 0 0 {name=M10 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 540 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 720 360 720 390 {}
C {lab_pin.sym} 720 360 0 1 {name=l23 lab=VDD}
N 720 420 720 390 {}
N 720 540 720 570 {}
N 720 570 720 620 {}
C {lab_pin.sym} 720 620 0 1 {name=l24 lab=VSS}
N 680 420 640 420 {}
N 640 420 640 480 {}
N 640 480 640 540 {}
N 640 540 680 540 {}
N 600 480 640 480 {}
C {lab_pin.sym} 600 480 0 0 {name=l25 lab=RSTB1}
N 720 450 720 480 {}
N 720 480 720 510 {}
N 720 480 840 480 {}
C {lab_pin.sym} 840 480 0 1 {name=l26 lab=RST2}

C {sg13g2_pr/sg13_hv_pmos.sym} 1100 420 0 0 {name=M12 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 540 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1120 360 1120 390 {}
C {lab_pin.sym} 1120 360 0 1 {name=l27 lab=VDD}
N 1120 420 1120 390 {}
N 1120 540 1120 570 {}
N 1120 570 1120 620 {}
C {lab_pin.sym} 1120 620 0 1 {name=l28 lab=VSS}
N 1080 420 1040 420 {}
N 1040 420 1040 480 {}
N 1040 480 1040 540 {}
N 1040 540 1080 540 {}
N 1000 480 1040 480 {}
C {lab_pin.sym} 1000 480 0 0 {name=l29 lab=RST2}
N 1120 450 1120 480 {}
N 1120 480 1120 510 {}
N 1120 480 1240 480 {}
C {lab_pin.sym} 1240 480 0 1 {name=l30 lab=RSTB3}

C {sg13g2_pr/sg13_hv_pmos.sym} 1500 420 0 0 {name=M14 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 540 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1520 360 1520 390 {}
C {lab_pin.sym} 1520 360 0 1 {name=l31 lab=VDD}
N 1520 420 1520 390 {}
N 1520 540 1520 570 {}
N 1520 570 1520 620 {}
C {lab_pin.sym} 1520 620 0 1 {name=l32 lab=VSS}
N 1480 420 1440 420 {}
N 1440 420 1440 480 {}
N 1440 480 1440 540 {}
N 1440 540 1480 540 {}
N 1400 480 1440 480 {}
C {lab_pin.sym} 1400 480 0 0 {name=l33 lab=RSTB3}
N 1520 450 1520 480 {}
N 1520 480 1520 510 {}
N 1520 480 1640 480 {}
C {lab_pin.sym} 1640 480 0 1 {name=l34 lab=RSTS}

C {sg13g2_pr/sg13_hv_pmos.sym} 1900 420 0 0 {name=M16 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 540 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1920 360 1920 390 {}
C {lab_pin.sym} 1920 360 0 1 {name=l35 lab=VQ}
N 1920 420 1920 390 {}
N 1920 540 1920 570 {}
N 1920 570 1920 620 {}
C {lab_pin.sym} 1920 620 0 1 {name=l36 lab=VSS}
N 1880 420 1840 420 {}
N 1840 420 1840 480 {}
N 1840 480 1840 540 {}
N 1840 540 1880 540 {}
N 1800 480 1840 480 {}
C {lab_pin.sym} 1800 480 0 0 {name=l37 lab=RSTS}
N 1920 450 1920 480 {}
N 1920 480 1920 510 {}
N 1920 480 2040 480 {}
C {lab_pin.sym} 2040 480 0 1 {name=l38 lab=RSTQ}

T {Quiet rail VQ} 2240 300 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 2300 420 0 0 {name=R1 w=0.5e-6 l=300e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 390 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 2300 450 0 1 {name=l41 lab=VQ}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 420 0 0 {name=M17 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 390 0 1 {name=l42 lab=VQ}
C {lab_pin.sym} 2480 420 0 0 {name=l43 lab=VQ}
C {lab_pin.sym} 2520 450 0 1 {name=l44 lab=VD2}
C {lab_pin.sym} 2520 420 0 1 {name=l45 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 560 0 0 {name=M18 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 530 0 1 {name=l46 lab=VD2}
C {lab_pin.sym} 2480 560 0 0 {name=l47 lab=VD2}
C {lab_pin.sym} 2520 590 0 1 {name=l48 lab=VD3}
C {lab_pin.sym} 2520 560 0 1 {name=l49 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 700 0 0 {name=M19 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 670 0 1 {name=l50 lab=VD3}
C {lab_pin.sym} 2480 700 0 0 {name=l51 lab=VD3}
C {lab_pin.sym} 2520 730 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 2520 700 0 1 {name=l53 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2700 420 0 0 {name=C6 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 390 0 1 {name=l54 lab=VQ}
C {lab_pin.sym} 2700 450 0 1 {name=l55 lab=VSS}

T {M1: gate NMOS, W=2.5u L=0.45u -- conducts alone at the 1.0 V reset level (DR9). Limit 1.5 kOhm:
Ron 0.83 kOhm at ss_cold, but ss_hot is worst (mobility): 1.31 kOhm there (W=2u gave 1.65 kOhm)} 0 760 0 0 0.3 0.3 {}
T {M2: gate PMOS, W=0.3u L=0.4u, well at VDD -- |VT| 1.36 V at 1.0 V (DR9): off at reset, so the kit's
least width. In hold its gate sits on VQ, 1.3 V above INN, not 2.6 V: its gate-induced drain leakage and
junction put 74 fA into INN at ff_hot, where W=1u with its gate on VDD put 2.06 pA (hand .op runs)} 0 840 0 0 0.3 0.3 {}
T {M3: dummy NMOS, W=2.2u L=0.45u, D = S = INN -- RSTQ turns it on after M1 is off, and it takes back
INN's share of M1's charge. Its gate swings to VQ, not VDD, so it is wider than half of M1: pedestal
-2.9 to +3.5 mV over the five corners, with 2 ns or 200 ns RST edges alike (hand runs)} 0 960 0 0 0.3 0.3 {}
T {M4/M5, M9/M10, M11/M12, M13/M14: inverters, N W=1u L=0.45u, P W=2u L=0.4u -- four stages, so a slow
RST edge reaches M1 and the dummy sharp: two stages let the pedestal move 3.4 mV between 2 and 200 ns edges
M15/M16: the same inverter on VQ: its high level is VQ's, which moves 0.04 to 0.19 V per volt of supply} 0 1080 0 0 0.3 0.3 {}
T {R1: rhigh, w=0.5u l=300u, 0.82 MOhm at tt -- feeds 0.3 to 2.1 uA into the diodes over the corners
M17-M19: NMOS diodes W=4u L=1u in series -- VQ = 2.27 to 2.56 V over the corners: the dummy's VGS is
1.3 V or more, and M2 stays off with OUT at 2 V
C6: cap_cmim 11.5u square, 0.2 pF -- holds VQ while M16 charges the dummy's gate: VQ dips 85 to 100 mV
and is back within 1 mV in 315 to 370 ns; the benches bring VIN's edge 300 ns after RST falls} 0 1200 0 0 0.3 0.3 {}
