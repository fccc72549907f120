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
T {aalca_ota: two-stage Miller op-amp core (compensation in aalca_comp).
INP is the non-inverting input: INP up -> I(M1) down, I(M2) up -> the mirror pulls N1 down -> M6 lets OUT rise.
Fast mode (VPB from the 10 uA, W=10u L=1u diode): I5 = 50 uA, I7 = 120 uA; slow mode: a quarter of each.
Block runs (no layout; ideal 10 uA VPB diode): A0 85.5 dB, GBW 26.9 MHz at ss_hot fast (33.9 MHz tt);
op-amp + comp 182 uA fast, 46 uA slow; every device saturated at all four corners, both modes.} 140 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -320 0 0 {name=M5 l=1u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -320 0 0 {name=l1 lab=VPB}
C {lab_pin.sym} 420 -290 0 1 {name=l2 lab=TAIL}
C {lab_pin.sym} 420 -350 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 420 -320 0 1 {name=l4 lab=VDD}
T {M5 tail: W=50u L=1u ng=5 (10u fingers like the VPB diode)
50 uA fast / 12.5 uA slow: VPB contract, 1 uA per um of W.
VSD ~1.1 V at ss_cold (TAIL ~1.9 V), VDSsat ~0.2 V.} 530 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -120 0 0 {name=M2 l=1u w=72u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -120 0 0 {name=l5 lab=INN}
C {lab_pin.sym} 220 -90 0 1 {name=l6 lab=NMIR}
C {lab_pin.sym} 220 -150 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 -120 0 1 {name=l8 lab=TAIL}
T {M1, M2 input pair: W=72u L=1u ng=12, bulk on TAIL (own n-well: no body effect)
25 uA each: gm1 = 275 uS (gm/ID 11) -> GBW ~34 MHz with Cc 1.2 pF (tt);
W L = 72 um2 -> 0.53 mV delvto sigma each (4.5 mV um) and low 1/f
(input noise 55 uV rms 1k-10M in the gain -4 stage, tt);
L = 1u (>= 1 um for DC gain); Cgg ~0.2 pF loads INN (beta 0.5/2.7).
M2 (INN) on the diode side, M1 (INP) on N1: OUT follows INP.} 330 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -120 0 0 {name=M1 l=1u w=72u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -120 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 1220 -90 0 1 {name=l10 lab=N1}
C {lab_pin.sym} 1220 -150 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 1220 -120 0 1 {name=l12 lab=TAIL}
T {M1: same as M2 (separate instance: independent mismatch).} 1330 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 180 0 0 {name=M3 l=3u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 180 0 0 {name=l13 lab=NMIR}
C {lab_pin.sym} 220 150 0 1 {name=l14 lab=NMIR}
C {lab_pin.sym} 220 210 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 180 0 1 {name=l16 lab=VSS}
T {M3, M4 mirror: W=8u L=3u, 25 uA each, VGS 1.04 V (Vov ~0.45 V)
gm3 = 115 uS, gm3/gm1 = 0.42 -> mirror offset share ~0.9 mV
(W L = 24 um2, 7 mV um); pole ~120 MHz (was 6u/4u: 1.8 deg less PM).
VGS3 - VGS6 = 0.23 V gives -0.8 mV systematic offset (A1 ~ 50 dB).} 330 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 180 0 0 {name=M4 l=3u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 180 0 0 {name=l17 lab=NMIR}
C {lab_pin.sym} 1220 150 0 1 {name=l18 lab=N1}
C {lab_pin.sym} 1220 210 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 180 0 1 {name=l20 lab=VSS}
T {M4: same as M3 (separate instance).} 1330 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 180 0 0 {name=M6 l=0.8u w=48u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 180 0 0 {name=l21 lab=N1}
C {lab_pin.sym} 2220 150 0 1 {name=l22 lab=OUT}
C {lab_pin.sym} 2220 210 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2220 180 0 1 {name=l24 lab=VSS}
T {M6 second stage: W=48u L=0.8u ng=12 (4u fingers)
120 uA fast: gm6 = 1.14 mS (gm/ID 9.5), VGS 0.81 V = V(N1);
p2 ~ gm6/CL ~ 130 MHz at 1.4 pF; L = 0.8u (>= 0.8 um) for gain;
a wider M6 (64u) lost 5 deg of reset-phase PM (more N1 cap).
aalca_comp's M11 is one 4u finger of it (1/12 at 10 uA).} 2330 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -120 0 0 {name=M7 l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -120 0 0 {name=l25 lab=VPB}
C {lab_pin.sym} 2220 -90 0 1 {name=l26 lab=OUT}
C {lab_pin.sym} 2220 -150 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 2220 -120 0 1 {name=l28 lab=VDD}
T {M7 load: W=120u L=1u ng=12 (10u fingers)
120 uA fast / 30 uA slow (VPB contract).
OUT up to 2.015 V at ss_cold leaves VSD 0.985 V >> VDSsat ~0.25 V.} 2330 -160 0 0 0.25 0.25 {}
