* startup: AALCA's bias start-up, the worse of two starts (design review DR4); bench/startup.py times it
* ---------------------------------------------------------------------------
* startup.sp: bias start-up from a ramp and a held core
* ---------------------------------------------------------------------------
.include design/aalca.spice
.param fast=1
.param tstop=250u

VSS vss 0 0

* two copies, RST high, each on a reference line of its own

* copy A: every node at 0 V, VDD ramping to vdd in 100 us
VDDA vdda 0 PWL(0 0 100u {vdd})
EMODEA modea 0 vdda 0 {fast}
EVINA vina 0 vdda 0 0.6
VREFSA vrefsa 0 1.0
RREFA vrefsa vrefa 500
CREFA vrefa 0 5p
XA vdda vss vina vrefa vouta vdda modea aalca
CLA vouta vss 1p

* copy B: VDD at vdd, bias core held at zero current
VDDB vddb 0 {vdd}
VMODEB modeb 0 {fast*vdd}
VINB vinb 0 2.0
VREFSB vrefsb 0 1.0
RREFB vrefsb vrefb 500
CREFB vrefb 0 5p
XB vddb vss vinb vrefb voutb vddb modeb aalca
CLB voutb vss 1p
* A ramp alone can start a core that has no start-up leg; from this held state only the leg starts it.
.ic v(xb.xamp.xbias.vgn)=0 v(xb.xamp.xbias.vpg)={vdd}

.csparam tstop={tstop}
.control
* Tran here, never as a .tran line: batch mode would run the transient twice. A 100 ns first step stopped
* at the initial time point at the crossing ss_hot_bcs ("timestep too small" on the ramped copy's N1).
tran 10n $&tstop 0 200n uic

* supply currents for bench/startup.py
let ia = -i(vdda)
let ib = -i(vddb)
set wr_singlescale
set wr_vecnames
wrdata startup.dat ia ib
quit
.endc
.end
