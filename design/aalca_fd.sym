v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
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
L 7 -150 -40 -130 -40 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=VINP dir=in sim_pinnumber=3}
T {VINP} -125 -46 0 0 0.2 0.2 {}
L 7 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VINN dir=in sim_pinnumber=4}
T {VINN} -125 -6 0 0 0.2 0.2 {}
L 7 -150 40 -130 40 {}
B 5 -152.5 37.5 -147.5 42.5 {name=VCM dir=in sim_pinnumber=5}
T {VCM} -125 34 0 0 0.2 0.2 {}
L 7 -150 100 -130 100 {}
B 5 -152.5 97.5 -147.5 102.5 {name=RST dir=in sim_pinnumber=8}
T {RST} -125 94 0 0 0.2 0.2 {}
L 7 -150 140 -130 140 {}
B 5 -152.5 137.5 -147.5 142.5 {name=MODE dir=in sim_pinnumber=9}
T {MODE} -125 134 0 0 0.2 0.2 {}
L 7 150 -20 130 -20 {}
B 5 147.5 -22.5 152.5 -17.5 {name=VOUTP dir=out sim_pinnumber=6}
T {VOUTP} 125 -26 0 1 0.2 0.2 {}
L 7 150 20 130 20 {}
B 5 147.5 17.5 152.5 22.5 {name=VOUTN dir=out sim_pinnumber=7}
T {VOUTN} 125 14 0 1 0.2 0.2 {}
T {@symname} -60 165 0 0 0.25 0.25 {}
T {@name} -125 -185 0 0 0.25 0.25 {}
