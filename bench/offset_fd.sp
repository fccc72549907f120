* offset_fd: AALCA_FD's differential input offset, reset phase (each side a follower through its reset switch)
* ---------------------------------------------------------------------------
* offset_fd.sp: differential offset in the reset phase
* ---------------------------------------------------------------------------
* bench/offset_fd.py turns the printed levels into vos_mv, and prints a failing figure where an output
* lies off VCM or the operating point fell back to a transient one (design review FD4).
.include design/aalca_fd.spice
.param fast=1

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0
VMODE mode 0 {fast*vdd}

* common-mode reference line
VCMS vcms 0 1.0
RCM vcms vcm 500
CCM vcm 0 5p

* pixel column and its reference, held
VSRC vsrc 0 2.0
RSFP vsrc vinp 5k
VREFN vrefn 0 2.0
RSFN vrefn vinn 5k

* amplifier, RST high, and ADC loads
XDUT vdd vss vinp vinn vcm voutp voutn vdd mode aalca_fd
CLP voutp vss 1p
CLN voutn vss 1p

* ngspice's stepping cannot find the operating point of the differential core and the feedback
* networks' quiet rails without a start: it falls back to a transient one, which can leave the inputs
* near 1.66 V. The nodesets below give a true operating point at every corner and on 30 mismatch seeds.
.nodeset v(voutp)=1 v(voutn)=1
.nodeset v(xdut.xamp.inn)=1 v(xdut.xamp.inp)=1 v(xdut.xamp.n1p)=0.72 v(xdut.xamp.n1n)=0.72 v(xdut.xamp.vcmc)=1.1 v(xdut.xamp.sense)=1
.nodeset v(xdut.xamp.vpb)={vdd-1.35} v(xdut.xamp.xota.tail)={vdd-1.3} v(xdut.xamp.xota.vfix)=1.3 v(xdut.xamp.xcmfb.etail)={vdd-1.2}
.nodeset v(xdut.xamp.xfbp.vq)=2.26 v(xdut.xamp.xfbp.vd2)=1.5 v(xdut.xamp.xfbp.vd3)=0.75 v(xdut.xamp.xfbn.vq)=2.26 v(xdut.xamp.xfbn.vd2)=1.5 v(xdut.xamp.xfbn.vd3)=0.75

.control
op
* levels in V for bench/offset_fd.py
let voutp_v = v(voutp)
let voutn_v = v(voutn)
let vcm_v = v(vcm)
print voutp_v voutn_v vcm_v
.endc
.end
