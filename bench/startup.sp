* startup: AALCA's bias start-up, the worse of two starts (design review DR4); bench/startup.py times it
* Copy A: every node at 0 V (uic) and VDD ramping from 0 to vdd in 100 us. Copy B: VDD at vdd from the start
* and the bias core held in its zero-current state by .ic (NMOS gates VGN at 0 V, PMOS gates VPG at vdd),
* the state that a ramp can kick a core out of by itself, but only the start-up leg gets it out of here.
* RST is high (reset phase) in both. The deck writes both supply currents to startup.dat; startup.py prints
* t_ramp_us, t_held_us and t_start_us (the worse): the time until the current stays within 10% of a final
* value of at least half the design current, else the run's length.
.include design/aalca.spice
.param fast=1
.param tstop=250u

VSS vss 0 0
VREF vref 0 1.0
* copy A: supply ramp
VDDA vdda 0 PWL(0 0 100u {vdd})
EMODEA modea 0 vdda 0 {fast}
EVINA vina 0 vdda 0 0.6
XA vdda vss vina vref vouta vdda modea aalca
CLA vouta vss 1p
* copy B: supply at vdd, bias core held at zero current
VDDB vddb 0 {vdd}
VMODEB modeb 0 {fast*vdd}
VINB vinb 0 2.0
XB vddb vss vinb vref voutb vddb modeb aalca
CLB voutb vss 1p
.ic v(xb.xamp.xbias.vgn)=0 v(xb.xamp.xbias.vpg)={vdd}

.csparam tstop={tstop}
.control
tran 100n $&tstop 0 200n uic
let ia = -i(vdda)
let ib = -i(vddb)
set wr_singlescale
set wr_vecnames
wrdata startup.dat ia ib
quit
.endc
.end
