v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aalca_fb: the feedback network of the gain -4 stage. Cin = 4 x 0.5 pF (VIN to INN), Cf = 1 x 0.5 pF (INN to OUT),
reset switch INN-OUT closed while RST is high, with a half-size dummy on INN and the RST -> RSTB inverter.} -400 -420 0 0 0.3 0.3 {}
T {C1-C5: cap_cmim unit, w = l = 18.205u -- 500.0 fF measured at tt (549.8 wcs, 450.3 bcs); five separate equal
units, so the 4:1 ratio rests on unit count alone. Plates: c0 (PLUS, top plate) on INN in all five. The bottom
plate lies nearer the substrate and carries the larger parasitic (the kit model leaves it to extraction): it hangs
on VIN (driven through 5 kOhm) and on OUT (the op-amp output), where it costs no feedback factor and couples no
substrate noise into the summing node.} -400 -360 0 0 0.3 0.3 {}
C {iopin.sym} -380 -160 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -380 -130 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -380 -100 0 0 {name=p3 lab=VIN sim_pinnumber=3}
C {iopin.sym} -380 -70 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {iopin.sym} -380 -40 0 0 {name=p5 lab=OUT sim_pinnumber=5}
C {ipin.sym} -380 -10 0 0 {name=p6 lab=RST sim_pinnumber=6}
T {Cin} 215 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=INN}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 150 0 0 0 {name=C2 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 -30 0 0 {name=l3 lab=INN}
C {lab_pin.sym} 150 30 0 0 {name=l4 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C3 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=INN}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 450 0 0 0 {name=C4 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 -30 0 0 {name=l7 lab=INN}
C {lab_pin.sym} 450 30 0 0 {name=l8 lab=VIN}
T {Cf} 650 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 650 0 0 0 {name=C5 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 650 -30 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 650 30 0 0 {name=l10 lab=OUT}
T {M1: reset NMOS, W=2.5u L=0.45u -- conducts alone at the 1.0 V
reset level (DR9). Limit 1.5 kOhm: Ron 0.83 kOhm at ss_cold, but
ss_hot is worst (mobility): 1.31 kOhm there (W=2u gave 1.65 kOhm)} 850 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M1 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l11 lab=RST}
C {lab_pin.sym} 1020 -30 0 1 {name=l12 lab=OUT}
C {lab_pin.sym} 1020 30 0 1 {name=l13 lab=INN}
C {lab_pin.sym} 1020 0 0 1 {name=l14 lab=VSS}
T {M2: reset PMOS, W=1u L=0.4u -- |VT| 1.36 V at 1.0 V with its
well at VDD (DR9): off at reset, so kept small; its overlap
charge adds only -1.5 mV to the pedestal at ff_cold} 1150 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=M2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l15 lab=RSTB}
C {lab_pin.sym} 1320 -30 0 1 {name=l16 lab=OUT}
C {lab_pin.sym} 1320 30 0 1 {name=l17 lab=INN}
C {lab_pin.sym} 1320 0 0 1 {name=l18 lab=VDD}
T {M3: dummy NMOS, W=1.25u L=0.45u, D = S = INN -- half of M1: takes
back the ~half of M1's channel charge and the overlap charge that
M1 leaves on INN; RSTB turns it on after M1 is off. Pedestal at
ff_cold: +13.2 mV without it, -3.3 mV with it (15 mV limit)} 1450 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M3 l=0.45u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=RSTB}
C {lab_pin.sym} 1620 -30 0 1 {name=l20 lab=INN}
C {lab_pin.sym} 1620 30 0 1 {name=l21 lab=INN}
C {lab_pin.sym} 1620 0 0 1 {name=l22 lab=VSS}
T {M4, M5: RST -> RSTB inverter, N W=1u L=0.45u, P W=2u L=0.4u --
light load (M2, M3 gates): RSTB rises in 55-85 ps, 40-60 ps
after RST falls, so M3 turns on once M1 is off} 1900 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -60 0 0 {name=M5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -60 0 0 {name=l23 lab=RST}
C {lab_pin.sym} 2020 -90 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 2020 -30 0 1 {name=l25 lab=RSTB}
C {lab_pin.sym} 2020 -60 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 60 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 60 0 0 {name=l27 lab=RST}
C {lab_pin.sym} 2020 30 0 1 {name=l28 lab=RSTB}
C {lab_pin.sym} 2020 90 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 2020 60 0 1 {name=l30 lab=VSS}
T {WIRE LOADS (estimates; this cell stays schematic): route 0.15 fF/um of Metal1 or Metal2,
MIM bottom plate (Metal5) 7.1 aF/um2 and 27.5 aF/um of edge: 2.4 + 2.0 = 4.4 fF a unit} -400 300 0 0 0.3 0.3 {}
C {capa.sym} 0 450 0 0 {name=CW1 m=1 value=25f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 420 0 0 {name=l31 lab=VIN}
C {lab_pin.sym} 0 480 0 0 {name=l32 lab=VSS}
T {CW1 VIN: the four Cin bottom plates (17.6 fF) and 50 um of route from the column pin} 40 430 0 0 0.25 0.25 {}
C {capa.sym} 0 600 0 0 {name=CW2 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 570 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 0 630 0 0 {name=l34 lab=VSS}
T {CW2 OUT: Cf's bottom plate (4.4 fF) and 25 um of route} 40 580 0 0 0.25 0.25 {}
