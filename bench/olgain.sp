* olgain: open-loop DC gain and unity-gain frequency of AALCA's op-amp (bias, core and compensation)
* The op-amp is a follower at DC through a 1 TH inductor from OUT to INN, and INN is held at AC ground by
* 1 F, so the loop is open at every frequency of the sweep (its corner is near 1.6e-7 Hz); an inductor, not a
* 1 TOhm resistor, since ngspice's gmin (1e-12 S) would fight such a resistor at the operating point. OUT carries the
* amplify-phase load, 1.4 pF (1 pF plus Cf in series with Cin and the input's parasitics).
* a0_db: v(out)/v(inp) at 10 Hz, in dB; gbw_mhz: where that gain crosses 0 dB, in MHz.
.include design/aalca.spice
.param fast=1

VDD vdd 0 {vdd}
VSS vss 0 0
VMODE mode 0 {fast*vdd}
VINP inp 0 dc 1.0 ac 1
XB vdd vss mode vpb aalca_bias
XO vdd vss inp inn out n1 vpb aalca_ota
XC vdd vss n1 out vpb aalca_comp
LDC out inn 1t
CAC inn vss 1
CL out vss 1.4p

.control
ac dec 20 1 1g
let gain = mag(v(out))
meas ac a0 find gain at=10
meas ac f_unity when gain=1
let a0_db = 20*log10(a0)
let gbw_mhz = f_unity/1e6
print a0_db gbw_mhz
.endc
.end
