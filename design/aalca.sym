v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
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
L 7 -150 -20 -130 -20 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=VIN dir=in sim_pinnumber=3}
T {VIN} -125 -26 0 0 0.2 0.2 {}
L 7 -150 20 -130 20 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VREF dir=in sim_pinnumber=4}
T {VREF} -125 14 0 0 0.2 0.2 {}
L 7 -150 80 -130 80 {}
B 5 -152.5 77.5 -147.5 82.5 {name=RST dir=in sim_pinnumber=6}
T {RST} -125 74 0 0 0.2 0.2 {}
L 7 -150 120 -130 120 {}
B 5 -152.5 117.5 -147.5 122.5 {name=MODE dir=in sim_pinnumber=7}
T {MODE} -125 114 0 0 0.2 0.2 {}
L 7 150 0 130 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=VOUT dir=out sim_pinnumber=5}
T {VOUT} 125 -6 0 1 0.2 0.2 {}
T {@symname} -60 145 0 0 0.25 0.25 {}
T {@name} -125 -165 0 0 0.25 0.25 {}
