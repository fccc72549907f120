v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aalca_ota (VDD VSS INP INN OUT N1 VPB)} -40 -760 0 0 0.4 0.4 {}
C {iopin.sym} 0 -670 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} 0 -640 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} 0 -610 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {ipin.sym} 0 -580 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {opin.sym} 0 -550 0 0 {name=p5 lab=OUT sim_pinnumber=5}
C {opin.sym} 0 -520 0 0 {name=p6 lab=N1 sim_pinnumber=6}
C {ipin.sym} 0 -490 0 0 {name=p7 lab=VPB sim_pinnumber=7}
T {aalca_ota: two-stage Miller op-amp core (compensation in aalca_comp)
INP up -> I(M1) down, I(M2) up -> the mirror pulls N1 down -> M6 lets OUT rise
Fast mode (VPB from the 10 uA, W=10u L=1u diode): I5 = 50 uA, I7 = 70 uA; slow mode a quarter of each
olgain with bias and comp, wire loads in: A0 79.9 dB and GBW 52.6 MHz at ss_hot fast (81.0 dB, 66.5 MHz tt)} 140 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -320 0 0 {name=M5 l=1u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -320 0 0 {name=l1 lab=VPB}
C {lab_pin.sym} 420 -290 0 1 {name=l2 lab=TAIL}
C {lab_pin.sym} 420 -350 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 420 -320 0 1 {name=l4 lab=VDD}
T {M5 tail: W=50u L=1u ng=5 (10u fingers like the VPB diode)
50 uA fast / 12.5 uA slow: VPB contract, 1 uA per um of W
VSD ~1.1 V at ss_cold (TAIL ~1.9 V), VDSsat ~0.2 V} 530 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -120 0 0 {name=M2 l=1u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -120 0 0 {name=l5 lab=INN}
C {lab_pin.sym} 220 -90 0 1 {name=l6 lab=NMIR}
C {lab_pin.sym} 220 -150 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 -120 0 1 {name=l8 lab=TAIL}
T {M1, M2 input pair: W=60u L=1u ng=12 (5u fingers), bulk on TAIL (own n-well)
25 uA each: gm1 = 257 uS (gm/ID 10.3) at tt
W L = 60 um2 -> 0.58 mV delvto sigma each (4.5 mV um)
L = 0.7u measured a third more pair mismatch than delvto alone (the 3 nm dL term), so L stays 1u
72u cost 3 deg of reset-phase PM for 0.1 mV less offset sigma
M2 (INN) on the diode side, M1 (INP) on N1: OUT follows INP} 330 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -120 0 0 {name=M1 l=1u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -120 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 1220 -90 0 1 {name=l10 lab=N1}
C {lab_pin.sym} 1220 -150 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 1220 -120 0 1 {name=l12 lab=TAIL}
T {M1: same as M2 (separate instance: independent mismatch).} 1330 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 180 0 0 {name=M3 l=3u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 180 0 0 {name=l13 lab=NMIR}
C {lab_pin.sym} 220 150 0 1 {name=l14 lab=NMIR}
C {lab_pin.sym} 220 210 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 180 0 1 {name=l16 lab=VSS}
T {M3, M4 mirror: W=6u L=3u, 25 uA each
gm3 = 102 uS at tt, gm3/gm1 = 0.40 -> mirror share ~1.0 mV of offset sigma (W L = 18 um2, 7 mV um)
18 um2, not 24: the mirror pole-zero pair costs 2.5 deg less in the reset phase
5.3u/2u gave 5 deg more PM but 2.2 mV offset sigma (30 samples)} 330 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 180 0 0 {name=M4 l=3u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 180 0 0 {name=l17 lab=NMIR}
C {lab_pin.sym} 1220 150 0 1 {name=l18 lab=N1}
C {lab_pin.sym} 1220 210 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 180 0 1 {name=l20 lab=VSS}
T {M4: same as M3 (separate instance).} 1330 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 180 0 0 {name=M6 l=0.5u w=30u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 180 0 0 {name=l21 lab=N1}
C {lab_pin.sym} 2220 150 0 1 {name=l22 lab=OUT}
C {lab_pin.sym} 2220 210 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2220 180 0 1 {name=l24 lab=VSS}
T {M6 second stage: W=30u L=0.5u ng=12 (2.5u fingers)
70 uA fast: gm6 = 0.95 mS at tt, VGS 0.72 V = V(N1)
L = 0.5u, not 0.8u: 2.6x less gate capacitance on N1 lifts p3 = 1/(Rz C1), +7 deg in the reset phase
A0 stays 79.9 dB at ss_hot (the specification's floor is 66 dB)
120 uA settled no faster than 70 uA (the output slews little): the 50 uA went to the figure of merit
aalca_comp's M11 is one 2.5u finger of it at 70/12 uA} 2330 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -120 0 0 {name=M7 l=1u w=70u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -120 0 0 {name=l25 lab=VPB}
C {lab_pin.sym} 2220 -90 0 1 {name=l26 lab=OUT}
C {lab_pin.sym} 2220 -150 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 2220 -120 0 1 {name=l28 lab=VDD}
T {M7 load: W=70u L=1u ng=10 (7u fingers)
70 uA fast / 17.5 uA slow (VPB contract)
OUT up to 2.015 V at ss_cold leaves VSD 0.98 V against VDSsat ~0.25 V} 2330 -160 0 0 0.25 0.25 {}
T {WIRING: the drawn cell's C-only extraction replaces the wire-load estimates.
Magic extracts no NWell junction: the pair's well (458 um2, 92 um of edge; about 75 fF to VSS at
0.07 fF/um2 and 0.47 fF/um, zero bias) is missing from that netlist} -40 420 0 0 0.3 0.3 {}
