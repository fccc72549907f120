* olgain: open-loop DC gain and unity-gain frequency of AALCA's op-amp (bias, core and compensation)
* ---------------------------------------------------------------------------
* olgain.sp: open-loop gain of the op-amp core
* ---------------------------------------------------------------------------
.include design/aalca.spice
.param fast=1

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0
VMODE mode 0 {fast*vdd}

* input, bias, core and compensation
VINP inp 0 dc 1.0 ac 1
XB vdd vss mode vpb aalca_bias
XO vdd vss inp inn out n1 vpb aalca_ota
XC vdd vss n1 out vpb aalca_comp

* Follower at DC only: 1 TH and 1 F put the loop's corner near 1.6e-7 Hz. An inductor, not a 1 TOhm
* resistor, since ngspice's gmin (1e-12 S) would fight such a resistor at the operating point.
LDC out inn 1t
CAC inn vss 1
* amplify-phase load: 1 pF plus Cf in series with Cin and the input's parasitics
CL out vss 1.4p

.control
ac dec 20 1 1g

* gain at 10 Hz in dB, unity-gain frequency in MHz
let gain = mag(v(out))
meas ac a0 find gain at=10
meas ac f_unity when gain=1
let a0_db = 20*log10(a0)
let gbw_mhz = f_unity/1e6
print a0_db gbw_mhz
.endc
.end
