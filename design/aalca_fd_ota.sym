v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -160 130 -160 {}
L 4 -130 160 130 160 {}
L 4 -130 -160 -130 160 {}
L 4 130 -160 130 160 {}
L 7 -150 -140 -130 -140 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=VDD dir=inout sim_pinnumber=1}
T {VDD} -125 -146 0 0 0.2 0.2 {}
L 7 -150 -100 -130 -100 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=VSS dir=inout sim_pinnumber=2}
T {VSS} -125 -106 0 0 0.2 0.2 {}
L 7 -150 -60 -130 -60 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=INP dir=in sim_pinnumber=3}
T {INP} -125 -66 0 0 0.2 0.2 {}
L 7 -150 -20 -130 -20 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=INN dir=in sim_pinnumber=4}
T {INN} -125 -26 0 0 0.2 0.2 {}
L 7 -150 20 -130 20 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VPB dir=in sim_pinnumber=9}
T {VPB} -125 14 0 0 0.2 0.2 {}
L 7 -150 60 -130 60 {}
B 5 -152.5 57.5 -147.5 62.5 {name=VCMC dir=in sim_pinnumber=10}
T {VCMC} -125 54 0 0 0.2 0.2 {}
L 7 -150 100 -130 100 {}
B 5 -152.5 97.5 -147.5 102.5 {name=SENSE dir=in sim_pinnumber=11}
T {SENSE} -125 94 0 0 0.2 0.2 {}
L 7 150 -140 130 -140 {}
B 5 147.5 -142.5 152.5 -137.5 {name=OUTP dir=out sim_pinnumber=5}
T {OUTP} 125 -146 0 1 0.2 0.2 {}
L 7 150 -100 130 -100 {}
B 5 147.5 -102.5 152.5 -97.5 {name=OUTN dir=out sim_pinnumber=6}
T {OUTN} 125 -106 0 1 0.2 0.2 {}
L 7 150 -60 130 -60 {}
B 5 147.5 -62.5 152.5 -57.5 {name=N1P dir=inout sim_pinnumber=7}
T {N1P} 125 -66 0 1 0.2 0.2 {}
L 7 150 -20 130 -20 {}
B 5 147.5 -22.5 152.5 -17.5 {name=N1N dir=inout sim_pinnumber=8}
T {N1N} 125 -26 0 1 0.2 0.2 {}
T {@symname} -60 165 0 0 0.25 0.25 {}
T {@name} -125 -185 0 0 0.25 0.25 {}
