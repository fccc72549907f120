* ota_gain: open-loop DC gain of the op-amp core alone on a bench bias
* ---------------------------------------------------------------------------
* ota_gain.sp: open-loop gain of the drawn core
* ---------------------------------------------------------------------------
.param fast=1

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* bench bias: a PMOS diode as in aalca_bias, 10 uA in fast mode, a quarter in slow mode
XMB vpb vpb vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=1
IB vpb vss {10u*(0.25 + 0.75*fast)}

* core
VINP inp 0 dc 1.0 ac 1
XO vdd vss inp inn out n1 vpb aalca_ota

* Follower at DC only, as in the amplifier's open-loop bench: 1 TH and 1 F put the loop's corner near
* 1.6e-7 Hz, and an inductor, unlike a 1 TOhm resistor, does not fight ngspice's gmin.
LDC out inn 1t
CAC inn vss 1
CL out vss 1.5p

.control
ac dec 20 1 1g

* gain at 10 Hz in dB
let gain = mag(v(out))
meas ac a0 find gain at=10
let a0_db = 20*log10(a0)
print a0_db
.endc
.end
