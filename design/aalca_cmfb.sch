v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aalca_cmfb (VDD VSS OUTP OUTN VCM VCMC VPB SENSE), typed out by design/fd_leaves.py} 0 -700 0 0 0.4 0.4 {}
T {aalca_cmfb: common-mode feedback. RSP and RSN average OUTP and OUTN at SENSE; the PMOS pair MEP/MEN compares SENSE with VCM.
MDC, the diode in the SENSE branch, sets VCMC: the output common mode up -> I(MEP) down -> VCMC down -> M4P/M4N sink less
-> N1P/N1N up -> M6P/M6N pull the outputs down. The outputs are sensed past Tian's probes (design review FD1).
Loop at tt: CM crossover 9.0 to 9.7 MHz and 70.7 deg fast, 3.7 to 3.9 MHz and 66.3 deg slow (schematic); worst 59.9 deg with the drawn leaves (ff_hot slow, reset)
Static error dI/(K gm/2): 24 mV per uA of load-to-pair error, 6 mV per 1% of the half tail; +1.2 mV at tt} 0 -650 0 0 0.3 0.3 {}
C {iopin.sym} 0 -260 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} 0 -200 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} 0 -140 0 0 {name=p3 lab=OUTP sim_pinnumber=3}
C {ipin.sym} 0 -80 0 0 {name=p4 lab=OUTN sim_pinnumber=4}
C {ipin.sym} 0 -20 0 0 {name=p5 lab=VCM sim_pinnumber=5}
C {opin.sym} 0 40 0 0 {name=p6 lab=VCMC sim_pinnumber=6}
C {ipin.sym} 0 100 0 0 {name=p7 lab=VPB sim_pinnumber=7}
C {opin.sym} 0 160 0 0 {name=p8 lab=SENSE sim_pinnumber=8}
T {SENSE NETWORK} 300 -350 0 0 0.3 0.3 {}
L 3 300 -330 2700 -330 {}
C {sg13g2_pr/rhigh.sym} 400 -220 0 0 {name=RSP w=0.5e-6 l=170e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -250 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} 400 -190 0 1 {name=l2 lab=SENSE}
C {sg13g2_pr/rhigh.sym} 600 -220 0 0 {name=RSN w=0.5e-6 l=170e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -250 0 1 {name=l3 lab=OUTN}
C {lab_pin.sym} 600 -190 0 1 {name=l4 lab=SENSE}
C {sg13g2_pr/cap_cmim.sym} 800 -220 0 0 {name=CSP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -250 0 1 {name=l5 lab=SENSE}
C {lab_pin.sym} 800 -190 0 1 {name=l6 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1000 -220 0 0 {name=CSN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -250 0 1 {name=l7 lab=SENSE}
C {lab_pin.sym} 1000 -190 0 1 {name=l8 lab=OUTN}
T {RSP, RSN: rhigh w=0.5u l=170u b=0, 551 kOhm at tt 27 C (688 wcs, 413 bcs; -2300 ppm/K)
At least 4 (ro6 // ro7) on each output: differential A0 78.8 dB at tt, 77.7 dB at ss_hot (olgain_fd)} 1300 -300 0 0 0.25 0.25 {}
T {CSP, CSN: cap_cmim 10u x 10u, 152 fF at tt; top plate (PLUS) on SENSE, bottom plate on the output
Zero 1.9 MHz against the pole of R/2 with SENSE's own 60 fF at 1.6 MHz: 2 to 4 deg of lag at the CM crossover;
each output carries 152 fF more in the differential loop} 1300 -230 0 0 0.25 0.25 {}
T {ERROR AMPLIFIER} 300 -80 0 0 0.3 0.3 {}
L 3 300 -60 2700 -60 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 20 0 0 {name=MET l=1u w=15u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 50 0 1 {name=l9 lab=ETAIL}
C {lab_pin.sym} 620 -10 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 620 20 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 580 20 0 0 {name=l12 lab=VPB}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 180 0 0 {name=MEP l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l13 lab=VCMC}
C {lab_pin.sym} 420 150 0 1 {name=l14 lab=ETAIL}
C {lab_pin.sym} 420 180 0 1 {name=l15 lab=ETAIL}
C {lab_pin.sym} 380 180 0 0 {name=l16 lab=SENSE}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 180 0 0 {name=MEN l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l17 lab=VCMR}
C {lab_pin.sym} 820 150 0 1 {name=l18 lab=ETAIL}
C {lab_pin.sym} 820 180 0 1 {name=l19 lab=ETAIL}
C {lab_pin.sym} 780 180 0 0 {name=l20 lab=VCM}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 360 0 0 {name=MDC l=3u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l21 lab=VCMC}
C {lab_pin.sym} 420 390 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 420 360 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 380 360 0 0 {name=l24 lab=VCMC}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 360 0 0 {name=MDR l=3u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l25 lab=VCMR}
C {lab_pin.sym} 820 390 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 820 360 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 780 360 0 0 {name=l28 lab=VCMR}
T {MET tail: W=15u L=1u ng=3 (5u fingers), 15.3 uA fast / 3.9 uA slow (VPB contract)
MDC then carries the 7.5 uA of each controlled load at balance} 1300 -20 0 0 0.25 0.25 {}
T {MEP (SENSE), MEN (VCM) error pair: W=10u L=0.5u ng=2, bulk on ETAIL (own n-well)
7.6 uA each: gm = 82 uS at tt. L=0.5u keeps 14 fF on SENSE: 20u/1u (57 fF) put the sense pole
at 2 MHz and cost 4 deg. W L = 5 um2: 2 mV delvto sigma, a common-mode error only} 1300 50 0 0 0.25 0.25 {}
T {MDC VCMC diode: W=1.8u L=3u, the size of each controlled load M4P/M4N (K = 1, design review FD2)
VCMC pole gm/C = 30 uS / 71 fF = 67 MHz fast, 31 MHz slow at tt; at least 6x the CM crossover at every corner} 1300 150 0 0 0.25 0.25 {}
T {MDR: MDC's twin in the VCM branch, so that MEP and MEN see equal VDS} 1300 230 0 0 0.25 0.25 {}
T {WIRING: the drawn cell's C-only extraction replaces the wire-load estimates; layout/well_junction.py adds the ETAIL well's junction} 300 480 0 0 0.3 0.3 {}
