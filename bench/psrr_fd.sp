* psrr_fd: AALCA_FD's differential supply rejection at 100 kHz, amplify phase, 100 GOhm across each Cf
* ---------------------------------------------------------------------------
* psrr_fd.sp: supply rejection against signal gain at 100 kHz
* ---------------------------------------------------------------------------
* A symmetric circuit rejects the supply perfectly, so the row is judged on mismatch samples.
.include design/aalca_fd.spice
.param fast=1

VSS vss 0 0
VMODE mode 0 {fast*vdd}

* ---------------------------------------------------------------------------
* One copy on its own reference lines and loads
* ---------------------------------------------------------------------------
.subckt copy vdd vss mode vsrcp voutp voutn
VCMS vcms vss 1.0
RCM vcms vcm 500
CCM vcm vss 5p
RSFP vsrcp vinp 5k
VSRCN vsrcn vss 2.0
RSFN vsrcn vinn 5k
XDUT vdd vss vinp vinn vcm voutp voutn vss mode aalca_fd
* 100 GOhm across each Cf sets the DC point of the open reset switches
RDCP xdut.xamp.inn voutp 100g
RDCN xdut.xamp.inp voutn 100g
CLP voutp vss 1p
CLN voutn vss 1p
.ends copy

* copy S: AC on the supply
VDDS vdds 0 dc {vdd} ac 1
VSRCS vsrcs 0 dc 2.0
XS vdds vss mode vsrcs voutps voutns copy

* copy I: AC on the input
VDDI vddi 0 dc {vdd}
VSRCI vsrci 0 dc 2.0 ac 1
XI vddi vss mode vsrci voutpi voutni copy

* ngspice's stepping cannot find the operating point of the differential core and the feedback
* networks' quiet rails without a start: it falls back to a transient one, which can leave the inputs
* near 1.66 V. The nodesets below give a true operating point at every corner and on 30 mismatch seeds.
.nodeset v(voutps)=1 v(voutns)=1
.nodeset v(xs.xdut.xamp.inn)=1 v(xs.xdut.xamp.inp)=1 v(xs.xdut.xamp.n1p)=0.72 v(xs.xdut.xamp.n1n)=0.72 v(xs.xdut.xamp.vcmc)=1.1 v(xs.xdut.xamp.sense)=1
.nodeset v(xs.xdut.xamp.vpb)={vdd-1.35} v(xs.xdut.xamp.xota.tail)={vdd-1.3} v(xs.xdut.xamp.xota.vfix)=1.3 v(xs.xdut.xamp.xcmfb.etail)={vdd-1.2}
.nodeset v(xs.xdut.xamp.xfbp.vq)=2.26 v(xs.xdut.xamp.xfbp.vd2)=1.5 v(xs.xdut.xamp.xfbp.vd3)=0.75 v(xs.xdut.xamp.xfbn.vq)=2.26 v(xs.xdut.xamp.xfbn.vd2)=1.5 v(xs.xdut.xamp.xfbn.vd3)=0.75
.nodeset v(voutpi)=1 v(voutni)=1
.nodeset v(xi.xdut.xamp.inn)=1 v(xi.xdut.xamp.inp)=1 v(xi.xdut.xamp.n1p)=0.72 v(xi.xdut.xamp.n1n)=0.72 v(xi.xdut.xamp.vcmc)=1.1 v(xi.xdut.xamp.sense)=1
.nodeset v(xi.xdut.xamp.vpb)={vdd-1.35} v(xi.xdut.xamp.xota.tail)={vdd-1.3} v(xi.xdut.xamp.xota.vfix)=1.3 v(xi.xdut.xamp.xcmfb.etail)={vdd-1.2}
.nodeset v(xi.xdut.xamp.xfbp.vq)=2.26 v(xi.xdut.xamp.xfbp.vd2)=1.5 v(xi.xdut.xamp.xfbp.vd3)=0.75 v(xi.xdut.xamp.xfbn.vq)=2.26 v(xi.xdut.xamp.xfbn.vd2)=1.5 v(xi.xdut.xamp.xfbn.vd3)=0.75

.control
* output levels, to show the 100 GOhm resistors set a sane point
op
let voutp_dc_v = v(voutps)
let voutn_dc_v = v(voutns)
print voutp_dc_v voutn_dc_v

* psrr_db: the differential signal gain over the supply's, at 100 kHz
ac dec 10 1k 10meg
let supply = mag(v(voutps) - v(voutns))
let signal = mag(v(voutpi) - v(voutni))
meas ac a_supply find supply at=100k
meas ac a_signal find signal at=100k
let psrr_db = 20*log10(a_signal/a_supply)
print psrr_db
.endc
.end
