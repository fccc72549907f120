v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aalca_fb: the feedback network of the gain -4 stage. Cin = 4 x 0.5 pF (VIN to INN), Cf = 1 x 0.5 pF (INN to OUT),
and the reset switch across Cf: two transmission gates in series (OUT - TG1 - X - TG2 - INN), with X held at VREF in hold
so that TG2 leaks nothing into INN. A chain of four inverters orders the edges: TG2 opens first, then the dummy takes
back its charge, then TG1 opens and M8 holds X.} 0 -720 0 0 0.3 0.3 {}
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
C {ipin.sym} 0 -300 0 0 {name=p7 lab=VREF sim_pinnumber=7}
T {Cin} 540 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 240 -30 0 0 {name=C1 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 450 -30 0 0 {name=C2 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 660 -30 0 0 {name=C3 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 870 -30 0 0 {name=C4 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
T {Cf} 1070 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1090 -30 0 0 {name=C5 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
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
C {lab_wire.sym} 1200 -120 0 0 {name=l1 lab=INN}
N 0 60 140 60 {}
N 140 60 240 60 {}
N 240 60 450 60 {}
N 450 60 660 60 {}
N 660 60 870 60 {}
N 240 0 240 60 {}
N 450 0 450 60 {}
N 660 0 660 60 {}
N 870 0 870 60 {}
N 140 60 140 90 {}
N 1090 60 1310 60 {}
N 1310 60 1490 60 {}
N 1490 60 1750 60 {}
N 1750 60 1850 60 {}
N 1090 0 1090 60 {}
N 1310 0 1310 60 {}
N 1490 0 1490 60 {}
N 1750 60 1750 90 {}
N 0 200 140 200 {}
N 140 200 1750 200 {}
N 140 150 140 200 {}
N 1750 150 1750 200 {}
C {capa.sym} 140 120 0 0 {name=CW1 m=1 value=25f footprint=1206 device="wire load"}
C {capa.sym} 1750 120 0 0 {name=CW2 m=1 value=8f footprint=1206 device="wire load"}

T {TG1, OUT to X} 1290 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1470 -30 2 1 {name=M1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1290 -30 2 1 {name=M2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1310 -60 1490 -60 {}
C {lab_wire.sym} 1400 -60 0 0 {name=l10 lab=X}
C {lab_pin.sym} 1450 -30 0 0 {name=l2 lab=RSTD}
C {lab_pin.sym} 1270 -30 0 0 {name=l3 lab=RSTAB}
C {lab_pin.sym} 1490 -30 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 1310 -30 0 1 {name=l6 lab=VDD}

T {TG2, X to INN} 1290 -370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1470 -250 0 0 {name=M6 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1290 -250 0 0 {name=M7 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1310 -220 1310 -120 {}
N 1490 -220 1490 -120 {}
N 1310 -280 1310 -310 {}
N 1310 -310 1490 -310 {}
N 1490 -310 1490 -280 {}
C {lab_wire.sym} 1400 -310 0 0 {name=l11 lab=X}
C {lab_pin.sym} 1450 -250 0 0 {name=l12 lab=RSTA}
C {lab_pin.sym} 1270 -250 0 0 {name=l13 lab=RSTAB}
C {lab_pin.sym} 1490 -250 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1310 -250 0 1 {name=l15 lab=X}

T {Dummy} 1590 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1610 -240 2 1 {name=M3 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1630 -210 1630 -120 {}
N 1630 -270 1630 -300 {}
N 1630 -300 1710 -300 {}
N 1710 -300 1710 -120 {}
C {lab_pin.sym} 1590 -240 0 0 {name=l4 lab=RSTAB}
C {lab_pin.sym} 1630 -240 0 1 {name=l7 lab=VSS}

T {Hold, X to VREF} 1010 -370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1070 -250 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1090 -280 1090 -310 {}
N 1090 -310 1150 -310 {}
C {lab_pin.sym} 1150 -310 0 1 {name=l16 lab=X}
N 1090 -220 1090 -190 {}
C {lab_pin.sym} 1090 -190 0 0 {name=l17 lab=VREF}
C {lab_pin.sym} 1050 -250 0 0 {name=l18 lab=RSTAB}
C {lab_pin.sym} 1090 -250 0 1 {name=l19 lab=VSS}
N 0 -300 80 -300 {}
C {lab_pin.sym} 80 -300 0 1 {name=l20 lab=VREF}
C {capa.sym} 1000 -130 0 0 {name=CW3 m=1 value=10f footprint=1206 device="wire load"}
N 1000 -160 1000 -190 {}
C {lab_pin.sym} 1000 -190 0 0 {name=l21 lab=X}
N 1000 -100 1000 -80 {}
C {lab_pin.sym} 1000 -80 0 0 {name=l22 lab=VSS}

T {Edge order: RST -> RSTB -> RSTA -> RSTAB -> RSTD} 240 300 0 0 0.3 0.3 {}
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
C {lab_pin.sym} 440 480 0 1 {name=l8 lab=RSTB}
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
N 580 480 640 480 {}
C {lab_pin.sym} 580 480 0 0 {name=l25 lab=RSTB}
N 720 450 720 480 {}
N 720 480 720 510 {}
N 720 480 840 480 {}
C {lab_pin.sym} 840 480 0 1 {name=l26 lab=RSTA}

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
N 980 480 1040 480 {}
C {lab_pin.sym} 980 480 0 0 {name=l29 lab=RSTA}
N 1120 450 1120 480 {}
N 1120 480 1120 510 {}
N 1120 480 1240 480 {}
C {lab_pin.sym} 1240 480 0 1 {name=l30 lab=RSTAB}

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
N 1380 480 1440 480 {}
C {lab_pin.sym} 1380 480 0 0 {name=l33 lab=RSTAB}
N 1520 450 1520 480 {}
N 1520 480 1520 510 {}
N 1520 480 1640 480 {}
C {lab_pin.sym} 1640 480 0 1 {name=l34 lab=RSTD}

T {M1: TG1 NMOS, W=10u L=0.45u -- TG1's charge goes to OUT and X, never to INN,
so it is wide: 0.33 kOhm of the series Ron at ss_hot. Opens last (RSTD).
M2: TG1 PMOS, W=1u L=0.4u, well at VDD -- off at the 1.0 V reset level (DR9);
its leakage lands on X and OUT, where M8 and the op-amp absorb it} 0 720 0 0 0.3 0.3 {}
T {M6: TG2 NMOS, W=3u L=0.45u -- 1.09 kOhm at ss_hot, so TG1 + TG2 stay under 1.5 kOhm.
Opens first (RSTA), while TG1 still ties X to OUT, so its channel charge splits
half to INN, half to X as in a single switch.
M7: TG2 PMOS, W=1u L=0.4u, well at X -- in hold X = VREF, so its INN junction and
gate-induced drain leakage see about 0 V: the droop at ff_hot fell from 4.40 to
0.16 mV/ms (hand runs, slow mode). Conducts a little at reset (no body effect)} 0 900 0 0 0.3 0.3 {}
T {M3: dummy NMOS, W=1.5u L=0.45u, D = S = INN -- half of M6: RSTAB turns it on after M6
is off and takes back INN's half of M6's charge. Pedestal -0.28 mV at ff_cold, -1.0 mV
at worst with a 20 ns RST edge (hand runs; the single switch read -3.3 and -6.5 mV)
M8: hold NMOS, W=0.5u L=0.45u -- ties X to VREF in hold; it only carries TG1's leakage} 0 1130 0 0 0.3 0.3 {}
T {M4/M5, M9/M10, M11/M12, M13/M14: inverters, N W=1u L=0.45u, P W=2u L=0.4u -- each stage
restores a sharp edge, so the order M6, M3, M1 holds for a slow RST edge too} 0 1300 0 0 0.3 0.3 {}
T {WIRE LOADS (estimates; this cell stays schematic): route 0.15 fF/um of Metal1 or Metal2,
MIM bottom plate (Metal5) 7.1 aF/um2 and 27.5 aF/um of edge: 2.4 + 2.0 = 4.4 fF a unit} 0 1400 0 0 0.3 0.3 {}
T {CW1 VIN: the four Cin bottom plates (17.6 fF) and 50 um of route from the column pin} 0 1480 0 0 0.25 0.25 {}
T {CW2 OUT: Cf's bottom plate (4.4 fF) and 25 um of route} 0 1520 0 0 0.25 0.25 {}
T {CW3 X: M7's own NWell (about 12 um2 and 14 um of edge, 7.4 fF) and 20 um of route} 0 1560 0 0 0.25 0.25 {}
