* supply_fd: AALCA_FD's supply current, averaged over one reset and amplify cycle (a transient, not .op)
* ---------------------------------------------------------------------------
* supply_fd.sp: mean supply current over one conversion
* ---------------------------------------------------------------------------
.include design/aalca_fd.spice
.param fast=1
.param tstop=3.3u

* supplies, the clock's inverter on its own so that only the amplifier is counted
VDD vdd 0 {vdd}
VCKS vcks 0 {vdd}
VSS vss 0 0
VMODE mode 0 {fast*vdd}

* common-mode reference line
VCMS vcms 0 1.0
RCM vcms vcm 500
CCM vcm 0 5p

* pixel column on VINP, -0.25 V then back, 1 us each; VINN held
VSRC vsrc 0 PWL(0 2.0 1.3u 2.0 1.31u 1.75 2.3u 1.75 2.31u 2.0)
RSFP vsrc vinp 5k
VREFN vrefn 0 2.0
RSFN vrefn vinn 5k

* reset clock through a bench inverter, RST falls at 1 us
VCK rstn 0 PWL(0 0 1u 0 1.002u {vdd})
XCKP rst rstn vcks vcks sg13_hv_pmos w=2u l=0.4u
XCKN rst rstn vss vss sg13_hv_nmos w=1u l=0.45u

* amplifier and ADC loads
XDUT vdd vss vinp vinn vcm voutp voutn rst mode aalca_fd
CLP voutp vss 1p
CLN voutn vss 1p

* ngspice's stepping cannot find the operating point of the differential core and the feedback
* networks' quiet rails without a start: it falls back to a transient one, which can leave the inputs
* near 1.66 V. The nodesets below give a true operating point at every corner and on 30 mismatch seeds.
.nodeset v(voutp)=1 v(voutn)=1
.nodeset v(xdut.xamp.inn)=1 v(xdut.xamp.inp)=1 v(xdut.xamp.n1p)=0.72 v(xdut.xamp.n1n)=0.72 v(xdut.xamp.vcmc)=1.1 v(xdut.xamp.sense)=1
.nodeset v(xdut.xamp.vpb)={vdd-1.35} v(xdut.xamp.xota.tail)={vdd-1.3} v(xdut.xamp.xota.vfix)=1.3 v(xdut.xamp.xcmfb.etail)={vdd-1.2}
.nodeset v(xdut.xamp.xfbp.vq)=2.26 v(xdut.xamp.xfbp.vd2)=1.5 v(xdut.xamp.xfbp.vd3)=0.75 v(xdut.xamp.xfbn.vq)=2.26 v(xdut.xamp.xfbn.vd2)=1.5 v(xdut.xamp.xfbn.vd3)=0.75

.tran 1n {tstop} 0 2n

* mean current from VDD in uA
.meas tran i_mean avg i(VDD) from=0 to={tstop}
.meas tran idd_ua param='-1e6*i_mean'
.end
