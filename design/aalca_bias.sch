v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -240 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} 0 280 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} 0 1560 0 0 {name=p3 lab=MODE sim_pinnumber=3}
C {opin.sym} 1360 1420 0 0 {name=p4 lab=VPB sim_pinnumber=4}
T {aalca_bias: constant-gm NMOS beta-multiplier (K = 4, rppd source resistor), start-up leg,} 0 -560 0 0 0.35 0.35 {}
T {4:1 switched NMOS output mirror into the VPB diode (VPB contract: W=10u L=1u, 10 uA fast, 2.5 uA slow).} 0 -530 0 0 0.35 0.35 {}
T {MODE = VDD: 4 legs (fast). MODE = 0: 1 leg (slow). MODE drives the switch gates directly: no MODEB, no inverter.} 0 -500 0 0 0.35 0.35 {}
T {tt (3.3 V, 27 C): core 5.00 uA a branch, VPB diode 10.0 uA fast / 2.50 uA slow (ratio 4.00 at all four corners),
start-up leg 0.3 nA after start, cell 20.0 uA fast / 12.5 uA slow. Corners: VPB 7.8 (ss_cold) to 10.9 uA (ff_cold) fast.} 0 -470 0 0 0.35 0.35 {}
T {CORE (gm of M1 = 1/R1 in strong inversion; I = 2 / (k'(W/L)1 R1^2) (1 - 1/sqrt(K))^2, K = 4)} 0 -340 0 0 0.3 0.3 {}
L 3 0 -356 1800 -356 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -160 0 1 {name=M3 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -160 0 0 {name=M4 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 40 0 1 {name=M1 l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 40 0 0 {name=M2A l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 40 0 0 {name=M2B l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 40 0 0 {name=M2C l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 40 0 0 {name=M2D l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 640 200 0 0 {name=R1 w=1e-6 l=59e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1040 -160 2 0 {name=CP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
N 0 -240 200 -240 {}
N 200 -240 400 -240 {}
N 400 -240 1040 -240 {}
N 200 -240 200 -190 {}
N 400 -240 400 -190 {}
N 1040 -240 1040 -190 {}
N 200 -160 200 -190 {}
N 400 -160 400 -190 {}
N 240 -160 300 -160 {}
N 300 -160 360 -160 {}
N 400 -130 400 -100 {}
N 300 -160 300 -100 {}
N 300 -100 400 -100 {}
N 400 -100 560 -100 {}
N 560 -100 720 -100 {}
N 720 -100 880 -100 {}
N 880 -100 1040 -100 {}
N 1040 -100 1040 -130 {}
N 400 -100 400 10 {}
N 560 -100 560 10 {}
N 720 -100 720 10 {}
N 880 -100 880 10 {}
C {lab_wire.sym} 1040 -100 0 0 {name=l1 lab=VPG}
N 200 -130 200 -20 {}
N 200 -20 200 10 {}
N 200 -20 300 -20 {}
N 300 -20 300 40 {}
N 240 40 300 40 {}
N 300 40 330 40 {}
N 330 40 360 40 {}
N 330 40 330 100 {}
N 330 100 520 100 {}
N 520 100 680 100 {}
N 680 100 840 100 {}
N 520 40 520 100 {}
N 680 40 680 100 {}
N 840 40 840 100 {}
C {lab_wire.sym} 200 -20 0 0 {name=l2 lab=VGN}
N 200 40 200 70 {}
C {lab_pin.sym} 400 40 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 560 40 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 720 40 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 880 40 0 1 {name=l6 lab=VSS}
N 400 140 560 140 {}
N 560 140 640 140 {}
N 640 140 720 140 {}
N 720 140 880 140 {}
N 400 70 400 140 {}
N 560 70 560 140 {}
N 720 70 720 140 {}
N 880 70 880 140 {}
N 640 140 640 170 {}
C {lab_wire.sym} 880 140 0 0 {name=l7 lab=RS}
N 0 280 200 280 {}
N 200 280 640 280 {}
N 200 70 200 280 {}
N 640 230 640 280 {}
T {M3: W=10u L=2u  5 uA into M1 (VSD 2.6 V vs 0.9 V on M4:
L=2u keeps the core at 5.6 %/V of VDD)} 1250 -260 0 0 0.25 0.25 {}
T {M4: W=10u L=2u  diode, 5 uA, VSG 0.91 V:
leaves M2 1.9 V of VDS at ss_cold 3.0 V} 1250 -200 0 0 0.25 0.25 {}
T {CP: cap_cmim 18u x 18u  0.49 pF VPG to VDD: a supply step (or a uic start)
leaves M3/M4 off, so only the start-up leg starts the core
(without MS1-MS3 the held zero state stays off 300 us at every corner)} 1250 -140 0 0 0.25 0.25 {}
T {M1: W=12u L=2u  the unit, diode, 5 uA
(0.42 uA/sq, moderate inversion, VGS 0.71 V)} 1250 -40 0 0 0.25 0.25 {}
T {M2A, M2B, M2C, M2D: W=12u L=2u  one of the K = 4 units
(separate instances for the matched array)} 1250 20 0 0 0.25 0.25 {}
T {R1: rppd w=1u l=59u b=0  15.3 kOhm (260 ohm/sq):
I R1 = 76 mV sets 5.0 uA at tt; w=1u for matching} 1250 80 0 0 0.25 0.25 {}
T {START-UP LEG (MS1A-D, MS2, MS3): SUON high while the core is off; after start MS2 holds SUON low and MS3 is off} 0 420 0 0 0.3 0.3 {}
L 3 0 404 1800 404 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 580 0 0 {name=MS1A l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 700 0 0 {name=MS1B l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 820 0 0 {name=MS1C l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 940 0 0 {name=MS1D l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 1080 0 0 {name=MS2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1020 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 0 500 200 500 {}
N 200 500 200 550 {}
C {lab_pin.sym} 0 500 0 0 {name=l8 lab=VDD}
N 200 580 200 550 {}
C {lab_pin.sym} 200 700 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 200 820 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 200 940 0 1 {name=l11 lab=VDD}
N 200 610 200 630 {}
N 160 580 160 630 {}
N 160 630 200 630 {}
N 200 630 200 670 {}
C {lab_wire.sym} 200 630 0 0 {name=l12 lab=SU1}
N 200 730 200 750 {}
N 160 700 160 750 {}
N 160 750 200 750 {}
N 200 750 200 790 {}
C {lab_wire.sym} 200 750 0 0 {name=l13 lab=SU2}
N 200 850 200 870 {}
N 160 820 160 870 {}
N 160 870 200 870 {}
N 200 870 200 910 {}
C {lab_wire.sym} 200 870 0 0 {name=l14 lab=SU3}
N 200 970 200 990 {}
N 160 940 160 990 {}
N 160 990 200 990 {}
C {lab_wire.sym} 200 990 0 0 {name=l15 lab=SUON}
N 200 990 200 1020 {}
N 200 1020 200 1050 {}
N 200 1020 420 1020 {}
N 160 1080 100 1080 {}
C {lab_pin.sym} 100 1080 0 0 {name=l16 lab=VGN}
N 200 1080 200 1110 {}
N 200 1110 200 1160 {}
N 0 1160 200 1160 {}
C {lab_pin.sym} 0 1160 0 0 {name=l17 lab=VSS}
N 460 990 460 950 {}
C {lab_pin.sym} 460 950 0 1 {name=l18 lab=VPG}
N 460 1050 460 1090 {}
C {lab_pin.sym} 460 1090 0 1 {name=l19 lab=VGN}
C {lab_pin.sym} 460 1020 0 1 {name=l20 lab=VSS}
T {MS1A, MS1B, MS1C, MS1D: W=1u L=2u  one of 4 diodes: lifts SUON when the core is off;
4 VSG drops leave < 1 nA after start} 700 560 0 0 0.25 0.25 {}
T {MS2: W=1u L=2u  M1 copy (0.4 uA capacity) against < 1 nA
of the chain: SUON < 0.1 mV once the core runs} 700 640 0 0 0.25 0.25 {}
T {MS3: W=1u L=1u  VPG into VGN while SUON is high: starts in < 2 us;
VGS = -0.7 V after start} 700 720 0 0 0.25 0.25 {}
T {OUTPUT MIRROR: 4 unit legs ML1-ML4 (separate instances) copy VGN at 2.5 uA each; MW2-MW4 cut 3 legs when MODE is low} 0 1260 0 0 0.3 0.3 {}
L 3 0 1244 1800 1244 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1640 0 0 {name=ML1 l=2u w=5.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1500 0 0 {name=MW1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1640 0 0 {name=ML2 l=2u w=5.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=MW2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1640 0 0 {name=ML3 l=2u w=5.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1500 0 0 {name=MW3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1640 0 0 {name=ML4 l=2u w=5.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1500 0 0 {name=MW4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1390 0 0 {name=MP l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1240 1390 2 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
N 0 1340 1100 1340 {}
N 1100 1340 1240 1340 {}
C {lab_pin.sym} 0 1340 0 0 {name=l21 lab=VDD}
N 1100 1340 1100 1360 {}
N 1240 1340 1240 1360 {}
N 1100 1390 1100 1360 {}
N 220 1420 420 1420 {}
N 420 1420 620 1420 {}
N 620 1420 820 1420 {}
N 820 1420 1060 1420 {}
N 1060 1420 1100 1420 {}
N 1100 1420 1240 1420 {}
N 1240 1420 1360 1420 {}
N 220 1470 220 1420 {}
N 420 1470 420 1420 {}
N 620 1470 620 1420 {}
N 820 1470 820 1420 {}
N 1060 1390 1060 1420 {}
N 1100 1420 1100 1420 {}
N 1240 1420 1240 1420 {}
N 220 1530 220 1590 {}
N 220 1590 220 1610 {}
C {lab_wire.sym} 220 1590 0 0 {name=l22 lab=LEG1}
C {lab_pin.sym} 220 1500 0 1 {name=l23 lab=VSS}
N 220 1640 220 1670 {}
N 220 1670 220 1740 {}
N 420 1530 420 1590 {}
N 420 1590 420 1610 {}
C {lab_wire.sym} 420 1590 0 0 {name=l24 lab=LEG2}
C {lab_pin.sym} 420 1500 0 1 {name=l25 lab=VSS}
N 420 1640 420 1670 {}
N 420 1670 420 1740 {}
N 620 1530 620 1590 {}
N 620 1590 620 1610 {}
C {lab_wire.sym} 620 1590 0 0 {name=l26 lab=LEG3}
C {lab_pin.sym} 620 1500 0 1 {name=l27 lab=VSS}
N 620 1640 620 1670 {}
N 620 1670 620 1740 {}
N 820 1530 820 1590 {}
N 820 1590 820 1610 {}
C {lab_wire.sym} 820 1590 0 0 {name=l28 lab=LEG4}
C {lab_pin.sym} 820 1500 0 1 {name=l29 lab=VSS}
N 820 1640 820 1670 {}
N 820 1670 820 1740 {}
C {lab_pin.sym} 180 1500 0 0 {name=l30 lab=VDD}
N 0 1560 380 1560 {}
N 380 1560 580 1560 {}
N 580 1560 780 1560 {}
N 380 1500 380 1560 {}
N 580 1500 580 1560 {}
N 780 1500 780 1560 {}
N 100 1700 180 1700 {}
N 180 1700 380 1700 {}
N 380 1700 580 1700 {}
N 580 1700 780 1700 {}
C {lab_pin.sym} 100 1700 0 0 {name=l31 lab=VGN}
N 180 1640 180 1700 {}
N 380 1640 380 1700 {}
N 580 1640 580 1700 {}
N 780 1640 780 1700 {}
N 0 1740 220 1740 {}
N 220 1740 420 1740 {}
N 420 1740 620 1740 {}
N 620 1740 820 1740 {}
C {lab_pin.sym} 0 1740 0 0 {name=l32 lab=VSS}
T {ML1-ML4: W=5.6u L=2u  2.5 uA: 0.47 x M1 (0.5 x less the gain of
1.5 V more VDS); 11 um2: ratio sigma 2 %} 0 1820 0 0 0.25 0.25 {}
T {MW1: W=2u L=0.5u  always on (gate VDD):
the twin of MW2-4, so that every leg sees one VDS} 0 1880 0 0 0.25 0.25 {}
T {MW2-MW4: W=2u L=0.5u  leg switch, on at MODE = VDD;
drain side: no MODEB, gate of the leg stays on VGN} 0 1940 0 0 0.25 0.25 {}
T {MP: W=10u L=1u  the VPB diode of the contract:
10.0 uA fast, 2.50 uA slow at tt (VSG 0.89 / 0.74 V)} 700 1820 0 0 0.25 0.25 {}
T {C1: cap_cmim 26u x 26u  1.0 pF VPB to VDD: holds the mirrors' VSG
when VDD or a mirror drain moves; VPB settles to 0.1 %
in 0.29 us (tt), 0.33 us (ss_cold) after a MODE change} 700 1880 0 0 0.25 0.25 {}
T {WIRING: the drawn cell's C-only extraction replaces the wire-load estimate; the route to the op-amp and Mz's replica is estimated where the leaves are joined} 0 2020 0 0 0.3 0.3 {}
L 3 0 2004 1800 2004 {}
