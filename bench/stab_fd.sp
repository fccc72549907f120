* stab_fd: AALCA_FD's differential and common-mode phase margins by Tian's injection, both phases
* ---------------------------------------------------------------------------
* stab_fd.sp: DM and CM loop gains by double injection
* ---------------------------------------------------------------------------
* Each copy carries a probe in both OA-VOUT paths. The DM copies turn the N probe round, so that one
* source injects +1 on the P side and -1 on the N side; the CM copies inject in phase. The CMFB senses
* VOUTP and VOUTN past the probes, so the probes open the common-mode loop too (design review FD1).
.include design/aalca_fd.spice
.param fast=1
* load on each output, swept by make loads
.param cload=1p

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0
VMODE mode 0 {fast*vdd}

* ---------------------------------------------------------------------------
* One copy on its own reference lines and load
* ---------------------------------------------------------------------------
.subckt copy vdd vss mode rst oap oan voutp voutn
VCMS vcms vss 1.0
RCM vcms vcm 500
CCM vcm vss 5p
VSRCP vsrcp vss 2.0
RSFP vsrcp vinp 5k
VSRCN vsrcn vss 2.0
RSFN vsrcn vinn 5k
XA vdd vss vinp vinn vcm oap oan voutp voutn rst mode aalca_fd_amp
CLP voutp vss {cload}
CLN voutn vss {cload}
.ends copy

* amplify phase (RST low), 100 GOhm across each Cf to set the DC point of the open reset switches
XDA vdd vss mode vss oapda oanda voutpda voutnda copy
XCA vdd vss mode vss oapca oanca voutpca voutnca copy
RDCPDA xda.xa.inn voutpda 100g
RDCNDA xda.xa.inp voutnda 100g
RDCPCA xca.xa.inn voutpca 100g
RDCNCA xca.xa.inp voutnca 100g

* reset phase (RST high)
XDR vdd vss mode vdd oapdr oandr voutpdr voutndr copy
XCR vdd vss mode vdd oapcr oancr voutpcr voutncr copy

* probes: DM copies with the N probe turned round, CM copies in phase
VPPDA oapda voutpda dc 0 ac 1
VPNDA voutnda oanda dc 0 ac 1
IPPDA vss voutpda dc 0 ac 0
IPNDA voutnda vss dc 0 ac 0
VPPDR oapdr voutpdr dc 0 ac 1
VPNDR voutndr oandr dc 0 ac 1
IPPDR vss voutpdr dc 0 ac 0
IPNDR voutndr vss dc 0 ac 0
VPPCA oapca voutpca dc 0 ac 1
VPNCA oanca voutnca dc 0 ac 1
IPPCA vss voutpca dc 0 ac 0
IPNCA vss voutnca dc 0 ac 0
VPPCR oapcr voutpcr dc 0 ac 1
VPNCR oancr voutncr dc 0 ac 1
IPPCR vss voutpcr dc 0 ac 0
IPNCR vss voutncr dc 0 ac 0

* ngspice's stepping cannot find the operating point of the differential core and the feedback
* networks' quiet rails without a start: it falls back to a transient one, which can leave the inputs
* near 1.66 V. The nodesets below give a true operating point at every corner and on 30 mismatch seeds.
.nodeset v(voutpda)=1 v(voutnda)=1 v(oapda)=1 v(oanda)=1
.nodeset v(xda.xa.inn)=1 v(xda.xa.inp)=1 v(xda.xa.n1p)=0.72 v(xda.xa.n1n)=0.72 v(xda.xa.vcmc)=1.1 v(xda.xa.sense)=1
.nodeset v(xda.xa.vpb)={vdd-1.35} v(xda.xa.xota.tail)={vdd-1.3} v(xda.xa.xota.vfix)=1.3 v(xda.xa.xcmfb.etail)={vdd-1.2}
.nodeset v(xda.xa.xfbp.vq)=2.3 v(xda.xa.xfbp.vd2)=1.53 v(xda.xa.xfbp.vd3)=0.77 v(xda.xa.xfbn.vq)=2.3 v(xda.xa.xfbn.vd2)=1.53 v(xda.xa.xfbn.vd3)=0.77
.nodeset v(voutpca)=1 v(voutnca)=1 v(oapca)=1 v(oanca)=1
.nodeset v(xca.xa.inn)=1 v(xca.xa.inp)=1 v(xca.xa.n1p)=0.72 v(xca.xa.n1n)=0.72 v(xca.xa.vcmc)=1.1 v(xca.xa.sense)=1
.nodeset v(xca.xa.vpb)={vdd-1.35} v(xca.xa.xota.tail)={vdd-1.3} v(xca.xa.xota.vfix)=1.3 v(xca.xa.xcmfb.etail)={vdd-1.2}
.nodeset v(xca.xa.xfbp.vq)=2.3 v(xca.xa.xfbp.vd2)=1.53 v(xca.xa.xfbp.vd3)=0.77 v(xca.xa.xfbn.vq)=2.3 v(xca.xa.xfbn.vd2)=1.53 v(xca.xa.xfbn.vd3)=0.77
.nodeset v(voutpdr)=1 v(voutndr)=1 v(oapdr)=1 v(oandr)=1
.nodeset v(xdr.xa.inn)=1 v(xdr.xa.inp)=1 v(xdr.xa.n1p)=0.72 v(xdr.xa.n1n)=0.72 v(xdr.xa.vcmc)=1.1 v(xdr.xa.sense)=1
.nodeset v(xdr.xa.vpb)={vdd-1.35} v(xdr.xa.xota.tail)={vdd-1.3} v(xdr.xa.xota.vfix)=1.3 v(xdr.xa.xcmfb.etail)={vdd-1.2}
.nodeset v(xdr.xa.xfbp.vq)=2.3 v(xdr.xa.xfbp.vd2)=1.53 v(xdr.xa.xfbp.vd3)=0.77 v(xdr.xa.xfbn.vq)=2.3 v(xdr.xa.xfbn.vd2)=1.53 v(xdr.xa.xfbn.vd3)=0.77
.nodeset v(voutpcr)=1 v(voutncr)=1 v(oapcr)=1 v(oancr)=1
.nodeset v(xcr.xa.inn)=1 v(xcr.xa.inp)=1 v(xcr.xa.n1p)=0.72 v(xcr.xa.n1n)=0.72 v(xcr.xa.vcmc)=1.1 v(xcr.xa.sense)=1
.nodeset v(xcr.xa.vpb)={vdd-1.35} v(xcr.xa.xota.tail)={vdd-1.3} v(xcr.xa.xota.vfix)=1.3 v(xcr.xa.xcmfb.etail)={vdd-1.2}
.nodeset v(xcr.xa.xfbp.vq)=2.3 v(xcr.xa.xfbp.vd2)=1.53 v(xcr.xa.xfbp.vd3)=0.77 v(xcr.xa.xfbn.vq)=2.3 v(xcr.xa.xfbn.vd2)=1.53 v(xcr.xa.xfbn.vd3)=0.77

.control
* voltage injection, then current injection
ac dec 40 10 2g
alter @vppda[acmag] = 0
alter @vpnda[acmag] = 0
alter @vppdr[acmag] = 0
alter @vpndr[acmag] = 0
alter @vppca[acmag] = 0
alter @vpnca[acmag] = 0
alter @vppcr[acmag] = 0
alter @vpncr[acmag] = 0
alter @ippda[acmag] = 1
alter @ipnda[acmag] = 1
alter @ippdr[acmag] = 1
alter @ipndr[acmag] = 1
alter @ippca[acmag] = 1
alter @ipnca[acmag] = 1
alter @ippcr[acmag] = 1
alter @ipncr[acmag] = 1
ac dec 40 10 2g

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2) on each half, 1 A injected a side. The turned N probe of a
* DM copy carries its current the other way, so the DM half-current is the sum of the two probe currents.
let tvda = -(ac1.v(oapda) - ac1.v(oanda))/(ac1.v(voutpda) - ac1.v(voutnda))
let ida = (ac2.i(vppda) + ac2.i(vpnda))/2
let tida = -ida/(ida + 1)
let ta = (tvda*tida - 1)/(tvda + tida + 2)
let tvdr = -(ac1.v(oapdr) - ac1.v(oandr))/(ac1.v(voutpdr) - ac1.v(voutndr))
let idr = (ac2.i(vppdr) + ac2.i(vpndr))/2
let tidr = -idr/(idr + 1)
let tr = (tvdr*tidr - 1)/(tvdr + tidr + 2)
let tvca = -(ac1.v(oapca) + ac1.v(oanca))/(ac1.v(voutpca) + ac1.v(voutnca))
let ica = (ac2.i(vppca) + ac2.i(vpnca))/2
let tica = -ica/(ica + 1)
let tca = (tvca*tica - 1)/(tvca + tica + 2)
let tvcr = -(ac1.v(oapcr) + ac1.v(oancr))/(ac1.v(voutpcr) + ac1.v(voutncr))
let icr = (ac2.i(vppcr) + ac2.i(vpncr))/2
let ticr = -icr/(icr + 1)
let tcr = (tvcr*ticr - 1)/(tvcr + ticr + 2)

* loop gain tables for bench/loopgain.py
set wr_singlescale
set wr_vecnames
wrdata stab_amp.dat real(ta) imag(ta)
wrdata stab_rst.dat real(tr) imag(tr)
wrdata stab_cm_amp.dat real(tca) imag(tca)
wrdata stab_cm_rst.dat real(tcr) imag(tcr)
.endc
.end
