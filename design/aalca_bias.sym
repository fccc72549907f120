v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 100 0 120 0 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -122.5 -2.5 -117.5 2.5 {name=MODE dir=in sim_pinnumber=3}
B 5 117.5 -2.5 122.5 2.5 {name=VPB dir=out sim_pinnumber=4}
T {VDD} -95 -46 0 0 0.2 0.2 {}
T {VSS} -95 -26 0 0 0.2 0.2 {}
T {MODE} -95 -6 0 0 0.2 0.2 {}
T {VPB} 95 -6 0 1 0.2 0.2 {}
T {@symname} -50 30 0 0 0.25 0.25 {}
T {@name} -100 -80 0 0 0.25 0.25 {}
