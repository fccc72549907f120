v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aalca_fb: the feedback network of the gain -4 stage. Cin = 4 x 0.5 pF (VIN to INN), Cf = 1 x 0.5 pF (INN to OUT),
reset switch INN-OUT closed while RST is high, with a half-size dummy on INN and the RST -> RSTB inverter.} 0 -560 0 0 0.3 0.3 {}
T {C1-C5: cap_cmim unit, w = l = 18.205u -- 500.0 fF measured at tt (549.8 wcs, 450.3 bcs); five separate equal
units, so the 4:1 ratio rests on unit count alone. Plates: c0 (PLUS, top plate) on INN in all five. The bottom
plate lies nearer the substrate and carries the larger parasitic (the kit model leaves it to extraction): it hangs
on VIN (driven through 5 kOhm) and on OUT (the op-amp output), where it costs no feedback factor and couples no
substrate noise into the summing node.} 0 -480 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1290 -30 2 1 {name=M2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1610 -240 2 1 {name=M3 l=0.45u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 420 0 0 {name=M5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 540 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {capa.sym} 140 120 0 0 {name=CW1 m=1 value=25f footprint=1206 device="wire load"}
C {capa.sym} 1750 120 0 0 {name=CW2 m=1 value=8f footprint=1206 device="wire load"}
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
N 140 60 140 90 {}
N 1090 60 1310 60 {}
N 1310 60 1490 60 {}
N 1490 60 1750 60 {}
N 1750 60 1850 60 {}
N 1090 0 1090 60 {}
N 1310 0 1310 60 {}
N 1490 0 1490 60 {}
N 1750 60 1750 90 {}
C {lab_pin.sym} 1450 -30 0 0 {name=l2 lab=RST}
C {lab_pin.sym} 1270 -30 0 0 {name=l3 lab=RSTB}
C {lab_pin.sym} 1590 -240 0 0 {name=l4 lab=RSTB}
C {lab_pin.sym} 1490 -30 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 1310 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 1630 -240 0 1 {name=l7 lab=VSS}
N 0 200 140 200 {}
N 140 200 1750 200 {}
N 140 150 140 200 {}
N 1750 150 1750 200 {}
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
T {M1: reset NMOS, W=2.5u L=0.45u -- conducts alone at the 1.0 V
reset level (DR9). Limit 1.5 kOhm: Ron 0.83 kOhm at ss_cold, but
ss_hot is worst (mobility): 1.31 kOhm there (W=2u gave 1.65 kOhm)} 600 300 0 0 0.3 0.3 {}
T {M2: reset PMOS, W=1u L=0.4u -- |VT| 1.36 V at 1.0 V with its
well at VDD (DR9): off at reset, so kept small; its overlap
charge adds only -1.5 mV to the pedestal at ff_cold} 600 400 0 0 0.3 0.3 {}
T {M3: dummy NMOS, W=1.25u L=0.45u, D = S = INN -- half of M1: takes
back the ~half of M1's channel charge and the overlap charge that
M1 leaves on INN; RSTB turns it on after M1 is off. Pedestal at
ff_cold: +13.2 mV without it, -3.3 mV with it (15 mV limit)} 1250 300 0 0 0.3 0.3 {}
T {M4, M5: RST -> RSTB inverter, N W=1u L=0.45u, P W=2u L=0.4u --
light load (M2, M3 gates): RSTB rises in 55-85 ps, 40-60 ps
after RST falls, so M3 turns on once M1 is off} 600 500 0 0 0.3 0.3 {}
T {WIRE LOADS (estimates; this cell stays schematic): route 0.15 fF/um of Metal1 or Metal2,
MIM bottom plate (Metal5) 7.1 aF/um2 and 27.5 aF/um of edge: 2.4 + 2.0 = 4.4 fF a unit} 0 720 0 0 0.3 0.3 {}
T {CW1 VIN: the four Cin bottom plates (17.6 fF) and 50 um of route from the column pin} 0 800 0 0 0.25 0.25 {}
T {CW2 OUT: Cf's bottom plate (4.4 fF) and 25 um of route} 0 840 0 0 0.25 0.25 {}
