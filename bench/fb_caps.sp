* fb_caps: aalca_fb alone, its gain ratio Cin/Cf and reset switch resistance at 1 MHz
* ---------------------------------------------------------------------------
* fb_caps.sp: feedback network gain ratio and reset switch Ron
* ---------------------------------------------------------------------------
* Each figure is the admittance into the held node INN, the other nodes at amplify-phase levels.
.param freq=1meg

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* Cin: VIN driven, INN and OUT held, reset open
X1 vdd vss vin1 inn1 out1 vss aalca_fb
VIN1  vin1 0 dc 2.0 ac 1
VINN1 inn1 0 dc 1.0
VOUT1 out1 0 dc 1.5

* Cf: OUT driven
X2 vdd vss vin2 inn2 out2 vss aalca_fb
VIN2  vin2 0 dc 2.0
VINN2 inn2 0 dc 1.0
VOUT2 out2 0 dc 1.5 ac 1

* Ron: reset closed, INN and OUT at the reset level, OUT driven
X3 vdd vss vin3 inn3 out3 vdd aalca_fb
VIN3  vin3 0 dc 2.0
VINN3 inn3 0 dc 1.0
VOUT3 out3 0 dc 1.0 ac 1

.csparam freq={freq}
.control
ac lin 1 $&freq $&freq
let w = 2*pi*$&freq

* Cin and Cf in fF, their ratio's error from 4 in %, Ron in kOhm
let cin_ff        = real(1e15*imag(i(vinn1))/w)
let cf_ff         = real(1e15*imag(i(vinn2))/w)
let gain_ratio    = cin_ff/cf_ff
let ratio_err_pct = 100*(gain_ratio/4 - 1)
let ron_kohm      = real(1e-3/real(i(vinn3)))
print cin_ff cf_ff gain_ratio ratio_err_pct ron_kohm
.endc
.end
