* clamp_fd: AALCA_FD's common-mode clamp current over the settled holds of settle_fd's stimulus (design review FD3)
* ---------------------------------------------------------------------------
* clamp_fd.sp: the clamp's current in normal operation
* ---------------------------------------------------------------------------
.include design/aalca_fd.spice

* timing, holds four times the limit
.param fast  = 1
.param hold  = {fast > 0.5 ? 1.6u : 6.4u}
.param trst  = {fast > 0.5 ? 1u : 4u}
.param t1    = {trst + 0.3u}
.param t2    = {t1 + hold}
.param tstop = {t2 + hold + 20n}
.param tmax  = {fast > 0.5 ? 0.5n : 2n}

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0
VMODE mode 0 {fast*vdd}

* common-mode reference line
VCMS vcms 0 1.0
RCM vcms vcm 500
CCM vcm 0 5p

* pixel column on VINP, -0.25 V then back; the column's reference on VINN, held
VSRC vsrc 0 PWL(0 2.0 {t1} 2.0 {t1+10n} 1.75 {t2} 1.75 {t2+10n} 2.0)
RSFP vsrc vinp 5k
VREFN vrefn 0 2.0
RSFN vrefn vinn 5k

* reset clock through a bench inverter
VCK rstn 0 PWL(0 0 {trst} 0 {trst+2n} {vdd})
XCKP rst rstn vdd vdd sg13_hv_pmos w=2u l=0.4u
XCKN rst rstn vss vss sg13_hv_nmos w=1u l=0.45u

* amplifier and ADC loads
XDUT vdd vss vinp vinn vcm voutp voutn rst mode aalca_fd
CLP voutp vss 1p
CLN voutn vss 1p

* The clamp's two followers by their schematic names: an extraction renumbers them, so this deck runs on
* the schematic (signoff/aalca_fd_schematic.toml).
.save @n.xdut.xamp.xota.xm11p.nsg13_hv_nmos[ids] @n.xdut.xamp.xota.xm11n.nsg13_hv_nmos[ids]
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam t1={t1}
.csparam t2={t2}
.csparam tlim={fast > 0.5 ? 400n : 1.6u}
.csparam halftail={fast > 0.5 ? 25 : 6.25}
* ngspice's stepping cannot find the operating point of the differential core and the feedback
* networks' quiet rails without a start: it falls back to a transient one, which can leave the inputs
* near 1.66 V. The nodesets below give a true operating point at every corner and on 30 mismatch seeds.
.nodeset v(voutp)=1 v(voutn)=1
.nodeset v(xdut.xamp.inn)=1 v(xdut.xamp.inp)=1 v(xdut.xamp.n1p)=0.72 v(xdut.xamp.n1n)=0.72 v(xdut.xamp.vcmc)=1.1 v(xdut.xamp.sense)=1
.nodeset v(xdut.xamp.vpb)={vdd-1.35} v(xdut.xamp.xota.tail)={vdd-1.3} v(xdut.xamp.xota.vfix)=1.3 v(xdut.xamp.xcmfb.etail)={vdd-1.2}
.nodeset v(xdut.xamp.xfbp.vq)=2.26 v(xdut.xamp.xfbp.vd2)=1.5 v(xdut.xamp.xfbp.vd3)=0.75 v(xdut.xamp.xfbn.vq)=2.26 v(xdut.xamp.xfbn.vd2)=1.5 v(xdut.xamp.xfbn.vd3)=0.75

.control
* tran here, never as a .tran line: batch mode would run the transient twice
tran 1n $&tstop 0 $&tmax

* The clamp must be off in normal operation: its two followers' current over the settled part of each hold
* (once the settling limit has passed), in nA, and as a share of the half tail current (25 uA fast,
* 6.25 uA slow), in %.
let t1s = $&t1 + $&tlim
let t2s = $&t2 + $&tlim
let clamp = 1e9*(@n.xdut.xamp.xota.xm11p.nsg13_hv_nmos[ids] + @n.xdut.xamp.xota.xm11n.nsg13_hv_nmos[ids])
meas tran clamp_rise max clamp from=$&t1s to=$&t2
meas tran clamp_fall max clamp from=$&t2s to=$&tstop
let clamp_na = (clamp_rise gt clamp_fall)*clamp_rise + (clamp_rise le clamp_fall)*clamp_fall
let clamp_pct = 100*clamp_na/(1e3*$&halftail)
print clamp_na clamp_pct
quit
.endc
.end
