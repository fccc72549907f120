v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {aalca_comp (VDD VSS N1 OUT VPB)} 0 -600 0 0 0.4 0.4 {}
T {aalca_comp: lead compensation, Cc in series with Mz (triode) from OUT to N1 (Mz's source on N1)
Replica: M8 (VPB) -> M10 diode on M11 diode; M11 runs at M6's current density, so V(VRS) = VGS6 = V(N1)
and Mz's VGS = VGS10: Rz = 1/(k'(W/L)z Vov10) = ((W/L)10/(W/L)z)/gm10
Sized for Rz = (1/gm6)(1 + CL/Cc) = 3.9/gm6 with Cc 0.52 pF and CL 1.5 pF, the amplify-phase load
(1 pF, Cf in series with Cin and INN's parasitics 0.4 pF, OUT's wires and drains 0.1 pF): zero at p2 = gm6/CL
M5, M7 and M8 all mirror VPB, so slow mode scales I6 and I10 alike
gm6 Rz = 3.48 to 4.10 over tt, ss_hot and ff_cold in both modes (hand runs of an .op deck, wire loads in)} 0 -550 0 0 0.3 0.3 {}
C {iopin.sym} 100 -300 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} 100 200 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {iopin.sym} 580 40 0 1 {name=p3 lab=N1 sim_pinnumber=3}
C {iopin.sym} 980 40 0 0 {name=p4 lab=OUT sim_pinnumber=4}
C {ipin.sym} 100 -220 0 0 {name=p5 lab=VPB sim_pinnumber=5}
C {sg13g2_pr/cap_cmim.sym} 860 40 3 0 {name=CC model=cap_cmim w=18.5e-6 l=18.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 20 1 0 {name=MZ l=1u w=5.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -220 0 0 {name=M8 l=1u w=5.83u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -60 0 0 {name=M10 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M11 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 100 -300 420 -300 {}
N 420 -300 420 -250 {}
N 420 -220 420 -250 {}
N 100 -220 380 -220 {}
N 420 -190 420 -160 {}
N 420 -160 420 -130 {}
N 420 -130 420 -90 {}
N 420 -130 380 -130 {}
N 380 -130 380 -60 {}
N 420 -160 720 -160 {}
N 720 -160 720 0 {}
C {lab_wire.sym} 600 -160 0 0 {name=l1 lab=VGZ}
C {lab_pin.sym} 420 -60 0 1 {name=l2 lab=VSS}
N 420 -30 420 40 {}
N 420 40 420 70 {}
N 420 40 380 40 {}
N 380 40 380 100 {}
C {lab_wire.sym} 420 40 0 0 {name=l3 lab=VRS}
N 420 100 420 130 {}
N 420 130 420 200 {}
N 100 200 420 200 {}
N 420 200 720 200 {}
N 580 40 690 40 {}
N 750 40 780 40 {}
N 780 40 830 40 {}
C {lab_wire.sym} 780 40 0 0 {name=l4 lab=NZ}
N 890 40 980 40 {}
N 720 40 720 200 {}
T {Cc: cap_cmim 18.5u x 18.5u, 0.52 pF at tt
GBW = gm1/(2 pi Cc) ~ 67 MHz tt; slew I5/Cc ~ 97 V/us fast
The reset phase (feedback factor ~1) sets it: 18.5u leaves 64 deg at ff_cold fast, the worst corner
Top plate (PLUS) on NZ; bottom plate, the larger substrate parasitic, on OUT} 0 300 0 0 0.25 0.25 {}
T {Mz nulling device, triode (VDS ~0): W=5.6u L=1u
(W/L)z = 5.6 x (W/L)10 with I10 = I6/12 -> Rz = 3.9/gm6 at tt fast
Rz 4.1 kOhm fast, 10.0 kOhm slow at tt
Gate area 5.8 um2 keeps its channel capacitance on N1 small (p3 = 1/(Rz C1) high)} 0 400 0 0 0.25 0.25 {}
T {M8 replica source: W=5.83u L=1u, 5.83 uA fast / 1.46 uA slow = I6/12 (VPB contract)
V(VGZ) ~2.2 V at ss_cold: VSD 0.8 V, saturated} 700 300 0 0 0.25 0.25 {}
T {M10 replica diode: W=2u L=2u at 5.83 uA
so Rz and 1/gm6 track over corners and the 4:1 mode step
its VGS sets Mz's VGS (same source level and bulk)} 700 370 0 0 0.25 0.25 {}
T {M11 = one 2.5u/0.5u finger of M6 (M6: 12 of them at 70 uA)
5.83 uA -> M6's current density, so V(VRS) = VGS6 = V(N1)} 700 460 0 0 0.25 0.25 {}
T {WIRING: the drawn cell's C-only extraction replaces the wire-load estimates} 0 540 0 0 0.3 0.3 {}
