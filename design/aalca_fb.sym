v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 30 -80 30 {}
L 4 80 -30 100 -30 {}
L 4 80 30 100 30 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VIN dir=in sim_pinnumber=3}
B 5 97.5 -32.5 102.5 -27.5 {name=INN dir=inout sim_pinnumber=4}
B 5 97.5 27.5 102.5 32.5 {name=OUT dir=inout sim_pinnumber=5}
B 5 -102.5 27.5 -97.5 32.5 {name=RST dir=in sim_pinnumber=6}
T {@symname} -45 -10 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
T {VDD} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 42 0 0 0.2 0.2 {}
T {VIN} -75 -38 0 0 0.2 0.2 {}
T {RST} -75 22 0 0 0.2 0.2 {}
T {INN} 75 -38 0 1 0.2 0.2 {}
T {OUT} 75 22 0 1 0.2 0.2 {}
