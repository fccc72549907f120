* model_caps: AALCA's capacitors and reset switch at 1 MHz, for the model bench
* ---------------------------------------------------------------------------
* model_caps.sp: feedback capacitors, Miller capacitor, INN load, switch
* ---------------------------------------------------------------------------
* Each value is the admittance of one driven node, the other nodes held at their amplify-phase levels.
.include design/aalca.spice
.param fast=1
.param freq=1meg

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0
VMODE mode 0 {fast*vdd}

* Cin and Cw: VIN driven, INN and OUT held, reset open
XF1 vdd vss vin1 inn1 out1 vss aalca_fb
VIN1  vin1 0 dc 2.0 ac 1
VINN1 inn1 0 dc 1.0
VOUT1 out1 0 dc 1.5

* Cf: OUT driven
XF2 vdd vss vin2 inn2 out2 vss aalca_fb
VIN2  vin2 0 dc 2.0
VINN2 inn2 0 dc 1.0
VOUT2 out2 0 dc 1.5 ac 1

* Ron: reset closed at the reset level, OUT driven
XF3 vdd vss vin3 inn3 out3 vdd aalca_fb
VIN3  vin3 0 dc 2.0
VINN3 inn3 0 dc 1.0
VOUT3 out3 0 dc 1.0 ac 1

* Cc: the compensation on its own bias, OUT driven, N1 held near its level
XB4 vdd vss mode vpb4 aalca_bias
XC4 vdd vss n14 out4 vpb4 aalca_comp
VN14  n14  0 dc 0.7
VOUT4 out4 0 dc 1.5 ac 1

* INN's whole load: the amplifier with its op-amp a follower at DC, INN driven through 1 F
XA5 vdd vss vin5 vref5 oa5 vout5 vss mode aalca_amp
VIN5  vin5  0 dc 2.0
VREF5 vref5 0 dc 1.0
VOUT5 vout5 0 dc 1.0
CL5   oa5   vss 1p
LDC5  oa5   xa5.inn 1t
CAC5  xa5.inn drv5 1
VDRV5 drv5  0 dc 0 ac 1

.csparam freq={freq}
.control
ac lin 1 $&freq $&freq
let w = 2*pi*$&freq
let cin_pf  = 1e12*imag(i(vinn1))/w
let cw_pf   = -1e12*imag(i(vin1))/w - cin_pf
let cf_pf   = 1e12*imag(i(vinn2))/w
let ron_ohm = 1/real(i(vinn3))
let cc_pf   = 1e12*imag(i(vn14))/w
let cinn_pf = -1e12*imag(i(vdrv5))/w
print cin_pf cw_pf cf_pf ron_ohm cc_pf cinn_pf
.endc
.end
