v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aalca_ota (VDD VSS INP INN OUT N1 VPB)} 0 -660 0 0 0.4 0.4 {}
T {aalca_ota: two-stage Miller op-amp core (compensation in aalca_comp)
INP up -> I(M1) down, I(M2) up -> the mirror pulls N1 down -> M6 lets OUT rise
Fast mode (VPB from the 10 uA, W=10u L=1u diode): I5 = 50 uA, I7 = 70 uA; slow mode a quarter of each
olgain with bias and comp, wire loads in: A0 79.9 dB and GBW 52.6 MHz at ss_hot fast (81.0 dB, 66.5 MHz tt)} 0 -610 0 0 0.3 0.3 {}
C {iopin.sym} 60 -420 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} 60 160 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} 740 -160 0 1 {name=p3 lab=INP sim_pinnumber=3}
C {ipin.sym} 60 -160 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {opin.sym} 1080 -130 0 0 {name=p5 lab=OUT sim_pinnumber=5}
C {opin.sym} 760 120 0 0 {name=p6 lab=N1 sim_pinnumber=6}
C {ipin.sym} 60 -320 0 0 {name=p7 lab=VPB sim_pinnumber=7}
C {sg13g2_pr/sg13_hv_pmos.sym} 490 -320 0 0 {name=M5 l=1u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -160 0 0 {name=M2 l=1u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -160 0 1 {name=M1 l=1u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 60 0 1 {name=M3 l=3u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 60 0 0 {name=M4 l=3u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 60 0 0 {name=M6 l=0.5u w=30u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -320 0 0 {name=M7 l=1u w=70u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
N 510 -320 510 -350 {}
N 400 -160 400 -190 {}
N 620 -160 620 -190 {}
N 400 60 400 90 {}
N 620 60 620 90 {}
N 920 60 920 90 {}
N 920 -320 920 -350 {}
N 60 -420 510 -420 {}
N 510 -420 920 -420 {}
N 510 -420 510 -350 {}
N 920 -420 920 -350 {}
N 60 -320 450 -320 {}
N 450 -320 470 -320 {}
N 450 -320 450 -380 {}
N 450 -380 880 -380 {}
N 880 -380 880 -320 {}
N 510 -290 510 -240 {}
N 400 -240 510 -240 {}
N 510 -240 620 -240 {}
N 400 -240 400 -190 {}
N 620 -240 620 -190 {}
C {lab_wire.sym} 510 -240 0 0 {name=l1 lab=TAIL}
N 60 -160 360 -160 {}
N 660 -160 740 -160 {}
N 400 -130 400 0 {}
N 400 0 400 30 {}
N 400 0 470 0 {}
N 470 0 470 60 {}
N 440 60 470 60 {}
N 470 60 580 60 {}
C {lab_wire.sym} 400 0 0 0 {name=l2 lab=NMIR}
N 620 -130 620 0 {}
N 620 0 620 30 {}
N 620 0 760 0 {}
N 760 0 840 0 {}
N 840 0 840 60 {}
N 840 60 880 60 {}
N 760 0 760 120 {}
N 920 -290 920 -130 {}
N 920 -130 920 30 {}
N 920 -130 1080 -130 {}
N 60 160 400 160 {}
N 400 160 620 160 {}
N 620 160 920 160 {}
N 400 90 400 160 {}
N 620 90 620 160 {}
N 920 90 920 160 {}
T {M5 tail: W=50u L=1u ng=5 (10u fingers like the VPB diode)
50 uA fast / 12.5 uA slow: VPB contract, 1 uA per um of W
VSD ~1.1 V at ss_cold (TAIL ~1.9 V), VDSsat ~0.2 V} 0 260 0 0 0.25 0.25 {}
T {M1, M2 input pair: W=60u L=1u ng=12 (5u fingers), bulk on TAIL (own n-well)
25 uA each: gm1 = 257 uS (gm/ID 10.3) at tt
W L = 60 um2 -> 0.58 mV delvto sigma each (4.5 mV um)
L = 0.7u measured a third more pair mismatch than delvto alone (the 3 nm dL term), so L stays 1u
72u cost 3 deg of reset-phase PM for 0.1 mV less offset sigma
M2 (INN) on the diode side, M1 (INP) on N1: OUT follows INP} 0 340 0 0 0.25 0.25 {}
T {M1: same as M2 (separate instance: independent mismatch).} 0 460 0 0 0.25 0.25 {}
T {M3, M4 mirror: W=6u L=3u, 25 uA each
gm3 = 102 uS at tt, gm3/gm1 = 0.40 -> mirror share ~1.0 mV of offset sigma (W L = 18 um2, 7 mV um)
18 um2, not 24: the mirror pole-zero pair costs 2.5 deg less in the reset phase
5.3u/2u gave 5 deg more PM but 2.2 mV offset sigma (30 samples)} 720 260 0 0 0.25 0.25 {}
T {M4: same as M3 (separate instance).} 720 340 0 0 0.25 0.25 {}
T {M6 second stage: W=30u L=0.5u ng=12 (2.5u fingers)
70 uA fast: gm6 = 0.95 mS at tt, VGS 0.72 V = V(N1)
L = 0.5u, not 0.8u: 2.6x less gate capacitance on N1 lifts p3 = 1/(Rz C1), +7 deg in the reset phase
A0 stays 79.9 dB at ss_hot (the specification's floor is 66 dB)
120 uA settled no faster than 70 uA (the output slews little): the 50 uA went to the figure of merit
aalca_comp's M11 is one 2.5u finger of it at 70/12 uA} 720 380 0 0 0.25 0.25 {}
T {M7 load: W=70u L=1u ng=10 (7u fingers)
70 uA fast / 17.5 uA slow (VPB contract)
OUT up to 2.015 V at ss_cold leaves VSD 0.98 V against VDSsat ~0.25 V} 720 500 0 0 0.25 0.25 {}
T {WIRING: the drawn cell's C-only extraction replaces the wire-load estimates.
Magic extracts no NWell junction: the pair's well (458 um2, 92 um of edge; about 75 fF to VSS at
0.07 fF/um2 and 0.47 fF/um, zero bias) is missing from that netlist} 0 580 0 0 0.3 0.3 {}
