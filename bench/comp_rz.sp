* comp_rz: aalca_comp alone, its zero resistor Rz against 1/gm6 of a bench copy of M6
* ---------------------------------------------------------------------------
* comp_rz.sp: nulling resistance of the lead compensation
* ---------------------------------------------------------------------------
.param fast=1

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* bias diode, the current that aalca_bias gives
XMP vpb vpb vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=1
IB  vpb vss {2.5u + 7.5u*fast}

* copies of M7 and M6, M6 as a diode
XM7 n1 vpb vdd vdd sg13_hv_pmos w=70u l=1u ng=10 m=1
XM6 n1 n1  vss vss sg13_hv_nmos w=30u l=0.5u ng=12 m=1
IAC vss n1 dc 0 ac 1

* the cell, N1 held at the level of the diode, OUT at 1.5 V
XDUT vdd vss n1x out vpb aalca_comp
VN1  n1x vss dc 0 ac 0
VOUT out vss dc 1.5 ac 0

.control
* N1's level from the diode
op
let n1_level = v(n1)
alter vn1 dc = n1_level
print n1_level

* impedance of the diode, then of the branch OUT to N1
ac lin 1 1meg 1meg
alter @iac[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 1meg 1meg

* gm6 = 1/Re(Z6) in uS; Z = 1/I(VN1) = Rz + 1/(j w Cc): rz in kOhm, cc in fF
let omega     = 2*pi*1e6
let z6        = ac1.v(n1)
let zc        = 1/ac2.i(vn1)
let gm6_us    = 1e6/real(z6)
let rz_kohm   = real(zc)/1e3
let cc_ff     = -1e15/(omega*imag(zc))
* rz_ratio: Rz over (1/gm6)(1 + CL/Cc), CL = 1.5 pF the amplify-phase load
let rz_design = (1 + 1.5e-12/(cc_ff*1e-15))/(gm6_us*1e-6)
let rz_ratio  = real(rz_kohm*1e3/rz_design)
let rz        = real(rz_kohm)
let gm6       = real(gm6_us)
let cc        = real(cc_ff)
print rz gm6 cc rz_ratio
.endc
.end
