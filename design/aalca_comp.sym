v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -100 130 -100 {}
L 4 -130 100 130 100 {}
L 4 -130 -100 -130 100 {}
L 4 130 -100 130 100 {}
L 7 -150 -80 -130 -80 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=VDD dir=inout sim_pinnumber=1}
T {VDD} -125 -86 0 0 0.2 0.2 {}
L 7 -150 -40 -130 -40 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=VSS dir=inout sim_pinnumber=2}
T {VSS} -125 -46 0 0 0.2 0.2 {}
L 7 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=N1 dir=inout sim_pinnumber=3}
T {N1} -125 -6 0 0 0.2 0.2 {}
L 7 -150 40 -130 40 {}
B 5 -152.5 37.5 -147.5 42.5 {name=VPB dir=in sim_pinnumber=5}
T {VPB} -125 34 0 0 0.2 0.2 {}
L 7 150 -80 130 -80 {}
B 5 147.5 -82.5 152.5 -77.5 {name=OUT dir=inout sim_pinnumber=4}
T {OUT} 125 -86 0 1 0.2 0.2 {}
T {@symname} -60 105 0 0 0.25 0.25 {}
T {@name} -125 -125 0 0 0.25 0.25 {}
