* startup_fd: AALCA_FD's start-up, the worst of four starts (design review DR4, FD3); bench/startup_fd.py times it
* ---------------------------------------------------------------------------
* startup_fd.sp: start-up from a ramp, a held bias core and both rails
* ---------------------------------------------------------------------------
.include design/aalca_fd.spice
.param fast=1
.param tstop=250u

VSS vss 0 0

* ---------------------------------------------------------------------------
* One copy, RST high, on its own reference lines
* ---------------------------------------------------------------------------
.subckt copy vdd vss mode voutp voutn cmerr
VCMS vcms vss 1.0
RCM vcms vcm 500
CCM vcm vss 5p
EVINP vsrcp vss vdd vss 0.6
RSFP vsrcp vinp 5k
EVINN vsrcn vss vdd vss 0.6
RSFN vsrcn vinn 5k
XDUT vdd vss vinp vinn vcm voutp voutn vdd mode aalca_fd
CLP voutp vss 1p
CLN voutn vss 1p
* output common mode against VCM, in V
ECM cmerr vss vol='(v(voutp) + v(voutn))/2 - v(vcm)'
.ends copy

* A: every node at 0 V, VDD ramping to vdd in 100 us
VDDA vdda 0 PWL(0 0 100u {vdd})
EMODEA modea 0 vdda 0 {fast}
XA vdda vss modea voutpa voutna cma copy

* B: VDD at vdd, bias core held at zero current
VDDB vddb 0 {vdd}
VMODEB modeb 0 {fast*vdd}
XB vddb vss modeb voutpb voutnb cmb copy
* A ramp alone can start a core that has no start-up leg; from this held state only the leg starts it.
.ic v(xb.xdut.xamp.xbias.vgn)=0 v(xb.xdut.xamp.xbias.vpg)={vdd}
.ic v(xb.vinp)={0.6*vdd} v(xb.vinn)={0.6*vdd} v(xb.vcm)=1.0

* C and D: VDD at vdd, both outputs and both op-amp inputs at one rail, N1P and N1N at 0 (design review FD3).
* The pins' own nodes start at their sources' levels: at 0 V ngspice could stop at the first time point.
VDDC vddc 0 {vdd}
VMODEC modec 0 {fast*vdd}
XC vddc vss modec voutpc voutnc cmc copy
.ic v(voutpc)={vdd} v(voutnc)={vdd} v(xc.xdut.xamp.inn)={vdd} v(xc.xdut.xamp.inp)={vdd}
.ic v(xc.xdut.xamp.n1p)=0 v(xc.xdut.xamp.n1n)=0
.ic v(xc.vinp)={0.6*vdd} v(xc.vinn)={0.6*vdd} v(xc.vcm)=1.0
VDDD vddd 0 {vdd}
VMODED moded 0 {fast*vdd}
XD vddd vss moded voutpd voutnd cmd copy
.ic v(voutpd)=0 v(voutnd)=0 v(xd.xdut.xamp.inn)=0 v(xd.xdut.xamp.inp)=0
.ic v(xd.xdut.xamp.n1p)=0 v(xd.xdut.xamp.n1n)=0
.ic v(xd.vinp)={0.6*vdd} v(xd.vinn)={0.6*vdd} v(xd.vcm)=1.0

.csparam tstop={tstop}
.control
* Tran here, never as a .tran line: batch mode would run the transient twice. A 100 ns first step stopped
* at the initial time point at ff_cold in slow mode ("timestep too small" in the held bias core).
tran 10n $&tstop 0 200n uic

* supply currents and output common-mode errors for bench/startup_fd.py
let ia = -i(vdda)
let ib = -i(vddb)
let ic = -i(vddc)
let id = -i(vddd)
set wr_singlescale
set wr_vecnames
wrdata startup.dat ia ib ic id v(cma) v(cmb) v(cmc) v(cmd)
quit
.endc
.end
