* model_fd_caps: AALCA_FD's capacitors and reset switch at 1 MHz, for the differential model bench
* ---------------------------------------------------------------------------
* model_fd_caps.sp: feedback capacitors, Miller capacitor, INN load, switch
* ---------------------------------------------------------------------------
* Each value is the admittance of one driven node, the other nodes held at their amplify-phase levels.
.include design/aalca_fd.spice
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

* INN's whole load: the amplifier with each op-amp side a follower at DC, INN driven through 1 F. VOUTP
* and VOUTN follow the op-amp's outputs at DC, so the CMFB holds the common mode, and are grounded at AC.
XA5 vdd vss vinp5 vinn5 vcm5 oap5 oan5 voutp5 voutn5 vss mode aalca_fd_amp
VINP5 vinp5 0 dc 2.0
VINN5 vinn5 0 dc 2.0
VCM5  vcm5  0 dc 1.0
LVP5  oap5  voutp5 1t
LVN5  oan5  voutn5 1t
CVP5  voutp5 0 1
CVN5  voutn5 0 1
CLP5  oap5  vss 1p
CLN5  oan5  vss 1p
LDCP5 oap5  xa5.inn 1t
LDCN5 oan5  xa5.inp 1t
CAC5  xa5.inn drv5 1
VDRV5 drv5  0 dc 0 ac 1
.nodeset v(xa5.inn)=1 v(xa5.inp)=1 v(oap5)=1 v(oan5)=1 v(voutp5)=1 v(voutn5)=1 v(xa5.n1p)=0.72 v(xa5.n1n)=0.72 v(xa5.vcmc)=1.1
.nodeset v(xa5.vpb)={vdd-1.35} v(xa5.xota.tail)={vdd-1.3} v(xa5.xota.vfix)=1.3 v(xa5.xcmfb.etail)={vdd-1.2}
.nodeset v(xa5.xfbp.vq)=2.26 v(xa5.xfbp.vd2)=1.5 v(xa5.xfbp.vd3)=0.75 v(xa5.xfbn.vq)=2.26 v(xa5.xfbn.vd2)=1.5 v(xa5.xfbn.vd3)=0.75

* the feedback networks' quiet rails, for ngspice's operating point (see settle_fd)
.nodeset v(xf1.vq)=2.26 v(xf1.vd2)=1.5 v(xf1.vd3)=0.75 v(xf2.vq)=2.26 v(xf2.vd2)=1.5 v(xf2.vd3)=0.75
.nodeset v(xf3.vq)=2.26 v(xf3.vd2)=1.5 v(xf3.vd3)=0.75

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
