v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -140 130 -140 {}
L 4 -130 140 130 140 {}
L 4 -130 -140 -130 140 {}
L 4 130 -140 130 140 {}
L 7 -150 -120 -130 -120 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=VDD dir=inout sim_pinnumber=1}
T {VDD} -125 -126 0 0 0.2 0.2 {}
L 7 -150 -80 -130 -80 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=VSS dir=inout sim_pinnumber=2}
T {VSS} -125 -86 0 0 0.2 0.2 {}
L 7 -150 -40 -130 -40 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=OUTP dir=in sim_pinnumber=3}
T {OUTP} -125 -46 0 0 0.2 0.2 {}
L 7 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=OUTN dir=in sim_pinnumber=4}
T {OUTN} -125 -6 0 0 0.2 0.2 {}
L 7 -150 40 -130 40 {}
B 5 -152.5 37.5 -147.5 42.5 {name=VCM dir=in sim_pinnumber=5}
T {VCM} -125 34 0 0 0.2 0.2 {}
L 7 -150 80 -130 80 {}
B 5 -152.5 77.5 -147.5 82.5 {name=VPB dir=in sim_pinnumber=7}
T {VPB} -125 74 0 0 0.2 0.2 {}
L 7 150 -120 130 -120 {}
B 5 147.5 -122.5 152.5 -117.5 {name=VCMC dir=out sim_pinnumber=6}
T {VCMC} 125 -126 0 1 0.2 0.2 {}
L 7 150 -80 130 -80 {}
B 5 147.5 -82.5 152.5 -77.5 {name=SENSE dir=out sim_pinnumber=8}
T {SENSE} 125 -86 0 1 0.2 0.2 {}
T {@symname} -60 145 0 0 0.25 0.25 {}
T {@name} -125 -165 0 0 0.25 0.25 {}
