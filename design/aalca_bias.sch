v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=MODE sim_pinnumber=3}
C {opin.sym} -400 -610 0 0 {name=p4 lab=VPB sim_pinnumber=4}
T {aalca_bias: constant-gm NMOS beta-multiplier (K = 4, rppd source resistor), start-up leg,} -420 -900 0 0 0.35 0.35 {}
T {4:1 switched NMOS output mirror into the VPB diode (VPB contract: W=10u L=1u, 10 uA fast, 2.5 uA slow).} -420 -870 0 0 0.35 0.35 {}
T {MODE = VDD: 4 legs (fast). MODE = 0: 1 leg (slow). MODE drives the switch gates directly: no MODEB, no inverter.} -420 -840 0 0 0.35 0.35 {}
T {tt (3.3 V, 27 C): core 5.00 uA a branch, VPB diode 10.0 uA fast / 2.50 uA slow (ratio 4.00 at all four corners),
start-up leg 0.3 nA after start, cell 20.0 uA fast / 12.5 uA slow. Corners: VPB 7.8 (ss_cold) to 10.9 uA (ff_cold) fast.} -420 -810 0 0 0.35 0.35 {}
T {CORE (gm of M1 = 1/R1 in strong inversion; I = 2 / (k'(W/L)1 R1^2) (1 - 1/sqrt(K))^2, K = 4)} -420 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -150 0 0 {name=M3 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -150 0 0 {name=l1 lab=VPG}
C {lab_pin.sym} -280 -120 0 1 {name=l2 lab=VGN}
C {lab_pin.sym} -280 -180 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -280 -150 0 1 {name=l4 lab=VDD}
T {M3: W=10u L=2u  5 uA into M1 (VSD 2.6 V vs 0.9 V on M4:
L=2u keeps the core at 5.6 %/V of VDD)} -230 -195 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -150 0 0 {name=M4 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -150 0 0 {name=l5 lab=VPG}
C {lab_pin.sym} 520 -120 0 1 {name=l6 lab=VPG}
C {lab_pin.sym} 520 -180 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 520 -150 0 1 {name=l8 lab=VDD}
T {M4: W=10u L=2u  diode, 5 uA, VSG 0.91 V:
leaves M2 1.9 V of VDS at ss_cold 3.0 V} 570 -195 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 50 0 0 {name=M1 l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -320 50 0 0 {name=l9 lab=VGN}
C {lab_pin.sym} -280 20 0 1 {name=l10 lab=VGN}
C {lab_pin.sym} -280 80 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -280 50 0 1 {name=l12 lab=VSS}
T {M1: W=12u L=2u  the unit, diode, 5 uA
(0.42 uA/sq, moderate inversion, VGS 0.71 V)} -230 5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 50 0 0 {name=M2A l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 50 0 0 {name=l13 lab=VGN}
C {lab_pin.sym} 520 20 0 1 {name=l14 lab=VPG}
C {lab_pin.sym} 520 80 0 1 {name=l15 lab=RS}
C {lab_pin.sym} 520 50 0 1 {name=l16 lab=VSS}
T {M2A: W=12u L=2u  one of the K = 4 units
(separate instances for the matched array)} 570 5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 50 0 0 {name=M2B l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 50 0 0 {name=l17 lab=VGN}
C {lab_pin.sym} 1320 20 0 1 {name=l18 lab=VPG}
C {lab_pin.sym} 1320 80 0 1 {name=l19 lab=RS}
C {lab_pin.sym} 1320 50 0 1 {name=l20 lab=VSS}
T {M2B: W=12u L=2u  one of the K = 4 units
(separate instances for the matched array)} 1370 5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 50 0 0 {name=M2C l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 50 0 0 {name=l21 lab=VGN}
C {lab_pin.sym} 2120 20 0 1 {name=l22 lab=VPG}
C {lab_pin.sym} 2120 80 0 1 {name=l23 lab=RS}
C {lab_pin.sym} 2120 50 0 1 {name=l24 lab=VSS}
T {M2C: W=12u L=2u  one of the K = 4 units
(separate instances for the matched array)} 2170 5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 50 0 0 {name=M2D l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 50 0 0 {name=l25 lab=VGN}
C {lab_pin.sym} 2920 20 0 1 {name=l26 lab=VPG}
C {lab_pin.sym} 2920 80 0 1 {name=l27 lab=RS}
C {lab_pin.sym} 2920 50 0 1 {name=l28 lab=VSS}
T {M2D: W=12u L=2u  one of the K = 4 units
(separate instances for the matched array)} 2970 5 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=R1 w=1e-6 l=59e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 170 0 0 {name=l29 lab=RS}
C {lab_pin.sym} 520 230 0 0 {name=l30 lab=VSS}
T {R1: rppd w=1u l=59u b=0  15.3 kOhm (260 ohm/sq):
I R1 = 76 mV sets 5.0 uA at tt; w=1u for matching} 560 155 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -150 0 0 {name=CP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -180 0 0 {name=l31 lab=VPG}
C {lab_pin.sym} 1300 -120 0 0 {name=l32 lab=VDD}
T {CP: cap_cmim 18u x 18u  0.49 pF VPG to VDD: a supply step (or a uic start)
leaves M3/M4 off, so only the start-up leg starts the core
(without MS1-MS3 the held zero state stays off 300 us at every corner)} 1340 -195 0 0 0.25 0.25 {}
T {START-UP LEG (MS1A-D, MS2, MS3): SUON high while the core is off; after start MS2 holds SUON low and MS3 is off} -420 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 450 0 0 {name=MS1A l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -320 450 0 0 {name=l33 lab=SU1}
C {lab_pin.sym} -280 480 0 1 {name=l34 lab=SU1}
C {lab_pin.sym} -280 420 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} -280 450 0 1 {name=l36 lab=VDD}
T {MS1A: W=1u L=2u  one of 4 diodes: lifts SUON when the core is off;
4 VSG drops leave < 1 nA after start} -230 405 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 450 0 0 {name=MS1B l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l37 lab=SU2}
C {lab_pin.sym} 520 480 0 1 {name=l38 lab=SU2}
C {lab_pin.sym} 520 420 0 1 {name=l39 lab=SU1}
C {lab_pin.sym} 520 450 0 1 {name=l40 lab=VDD}
T {MS1B: W=1u L=2u  one of 4 diodes: lifts SUON when the core is off;
4 VSG drops leave < 1 nA after start} 570 405 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 450 0 0 {name=MS1C l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 450 0 0 {name=l41 lab=SU3}
C {lab_pin.sym} 1320 480 0 1 {name=l42 lab=SU3}
C {lab_pin.sym} 1320 420 0 1 {name=l43 lab=SU2}
C {lab_pin.sym} 1320 450 0 1 {name=l44 lab=VDD}
T {MS1C: W=1u L=2u  one of 4 diodes: lifts SUON when the core is off;
4 VSG drops leave < 1 nA after start} 1370 405 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 450 0 0 {name=MS1D l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 450 0 0 {name=l45 lab=SUON}
C {lab_pin.sym} 2120 480 0 1 {name=l46 lab=SUON}
C {lab_pin.sym} 2120 420 0 1 {name=l47 lab=SU3}
C {lab_pin.sym} 2120 450 0 1 {name=l48 lab=VDD}
T {MS1D: W=1u L=2u  one of 4 diodes: lifts SUON when the core is off;
4 VSG drops leave < 1 nA after start} 2170 405 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 700 0 0 {name=MS2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -320 700 0 0 {name=l49 lab=VGN}
C {lab_pin.sym} -280 670 0 1 {name=l50 lab=SUON}
C {lab_pin.sym} -280 730 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} -280 700 0 1 {name=l52 lab=VSS}
T {MS2: W=1u L=2u  M1 copy (0.4 uA capacity) against < 1 nA
of the chain: SUON < 0.1 mV once the core runs} -230 655 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 700 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 700 0 0 {name=l53 lab=SUON}
C {lab_pin.sym} 520 670 0 1 {name=l54 lab=VPG}
C {lab_pin.sym} 520 730 0 1 {name=l55 lab=VGN}
C {lab_pin.sym} 520 700 0 1 {name=l56 lab=VSS}
T {MS3: W=1u L=1u  VPG into VGN while SUON is high: starts in < 2 us;
VGS = -0.7 V after start} 570 655 0 0 0.25 0.25 {}
T {OUTPUT MIRROR: 4 unit legs ML1-ML4 (separate instances) copy VGN at 2.5 uA each; MW2-MW4 cut 3 legs when MODE is low} -420 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 1300 0 0 {name=ML1 l=2u w=5.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -320 1300 0 0 {name=l57 lab=VGN}
C {lab_pin.sym} -280 1270 0 1 {name=l58 lab=LEG1}
C {lab_pin.sym} -280 1330 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} -280 1300 0 1 {name=l60 lab=VSS}
T {ML1: W=5.6u L=2u  2.5 uA: 0.47 x M1 (0.5 x less the gain of
1.5 V more VDS); 11 um2: ratio sigma 2 %} -230 1255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 1150 0 0 {name=MW1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -320 1150 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} -280 1120 0 1 {name=l62 lab=VPB}
C {lab_pin.sym} -280 1180 0 1 {name=l63 lab=LEG1}
C {lab_pin.sym} -280 1150 0 1 {name=l64 lab=VSS}
T {MW1: W=2u L=0.5u  always on (gate VDD):
the twin of MW2-4, so that every leg sees one VDS} -230 1105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1300 0 0 {name=ML2 l=2u w=5.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1300 0 0 {name=l65 lab=VGN}
C {lab_pin.sym} 520 1270 0 1 {name=l66 lab=LEG2}
C {lab_pin.sym} 520 1330 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 520 1300 0 1 {name=l68 lab=VSS}
T {ML2: W=5.6u L=2u  2.5 uA: 0.47 x M1 (0.5 x less the gain of
1.5 V more VDS); 11 um2: ratio sigma 2 %} 570 1255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1150 0 0 {name=MW2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1150 0 0 {name=l69 lab=MODE}
C {lab_pin.sym} 520 1120 0 1 {name=l70 lab=VPB}
C {lab_pin.sym} 520 1180 0 1 {name=l71 lab=LEG2}
C {lab_pin.sym} 520 1150 0 1 {name=l72 lab=VSS}
T {MW2: W=2u L=0.5u  leg switch, on at MODE = VDD;
drain side: no MODEB, gate of the leg stays on VGN} 570 1105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1300 0 0 {name=ML3 l=2u w=5.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1300 0 0 {name=l73 lab=VGN}
C {lab_pin.sym} 1320 1270 0 1 {name=l74 lab=LEG3}
C {lab_pin.sym} 1320 1330 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1320 1300 0 1 {name=l76 lab=VSS}
T {ML3: W=5.6u L=2u  2.5 uA: 0.47 x M1 (0.5 x less the gain of
1.5 V more VDS); 11 um2: ratio sigma 2 %} 1370 1255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1150 0 0 {name=MW3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1150 0 0 {name=l77 lab=MODE}
C {lab_pin.sym} 1320 1120 0 1 {name=l78 lab=VPB}
C {lab_pin.sym} 1320 1180 0 1 {name=l79 lab=LEG3}
C {lab_pin.sym} 1320 1150 0 1 {name=l80 lab=VSS}
T {MW3: W=2u L=0.5u  leg switch, on at MODE = VDD;
drain side: no MODEB, gate of the leg stays on VGN} 1370 1105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1300 0 0 {name=ML4 l=2u w=5.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1300 0 0 {name=l81 lab=VGN}
C {lab_pin.sym} 2120 1270 0 1 {name=l82 lab=LEG4}
C {lab_pin.sym} 2120 1330 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2120 1300 0 1 {name=l84 lab=VSS}
T {ML4: W=5.6u L=2u  2.5 uA: 0.47 x M1 (0.5 x less the gain of
1.5 V more VDS); 11 um2: ratio sigma 2 %} 2170 1255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1150 0 0 {name=MW4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1150 0 0 {name=l85 lab=MODE}
C {lab_pin.sym} 2120 1120 0 1 {name=l86 lab=VPB}
C {lab_pin.sym} 2120 1180 0 1 {name=l87 lab=LEG4}
C {lab_pin.sym} 2120 1150 0 1 {name=l88 lab=VSS}
T {MW4: W=2u L=0.5u  leg switch, on at MODE = VDD;
drain side: no MODEB, gate of the leg stays on VGN} 2170 1105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 1000 0 0 {name=MP l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 1000 0 0 {name=l89 lab=VPB}
C {lab_pin.sym} 2920 1030 0 1 {name=l90 lab=VPB}
C {lab_pin.sym} 2920 970 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2920 1000 0 1 {name=l92 lab=VDD}
T {MP: W=10u L=1u  the VPB diode of the contract:
10.0 uA fast, 2.50 uA slow at tt (VSG 0.89 / 0.74 V)} 2970 955 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2900 1300 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 1270 0 0 {name=l93 lab=VPB}
C {lab_pin.sym} 2900 1330 0 0 {name=l94 lab=VDD}
T {C1: cap_cmim 26u x 26u  1.0 pF VPB to VDD: holds the mirrors' VSG
when VDD or a mirror drain moves; VPB settles to 0.1 %
in 0.29 us (tt), 0.33 us (ss_cold) after a MODE change} 2940 1255 0 0 0.25 0.25 {}
T {WIRING: the drawn cell's C-only extraction replaces the wire-load estimate; the route to the op-amp and Mz's replica is estimated where the leaves are joined} -420 1500 0 0 0.3 0.3 {}
