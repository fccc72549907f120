* psrr: AALCA's supply rejection at 100 kHz, amplify phase, with 100 GOhm across Cf (design review DR10)
* ---------------------------------------------------------------------------
* psrr.sp: supply rejection against signal gain at 100 kHz
* ---------------------------------------------------------------------------
.include design/aalca.spice
.param fast=1

VSS vss 0 0
VMODE mode 0 {fast*vdd}

* two copies, each on a reference line of its own

* copy S: AC on the supply
VDDS vdds 0 dc {vdd} ac 1
VREFSS vrefss 0 1.0
RREFS vrefss vrefs 500
CREFS vrefs 0 5p
VSRCS vsrcs 0 dc 2.0
RSFS vsrcs vins 5k
XS vdds vss vins vrefs vouts vss mode aalca
* 100 GOhm across Cf sets the DC point of the open reset switch
RDCS xs.xamp.inn vouts 100g
CLS vouts vss 1p

* copy I: AC on the input
VDDI vddi 0 dc {vdd}
VREFSI vrefsi 0 1.0
RREFI vrefsi vrefi 500
CREFI vrefi 0 5p
VSRCI vsrci 0 dc 2.0 ac 1
RSFI vsrci vini 5k
XI vddi vss vini vrefi vouti vss mode aalca
RDCI xi.xamp.inn vouti 100g
CLI vouti vss 1p

.control
* output DC level, to show the 100 GOhm sets a sane point
op
let vout_dc_v = v(vouts)
print vout_dc_v

* psrr_db: the signal's gain over the supply's, at 100 kHz
ac dec 10 1k 10meg
meas ac a_supply find vm(vouts) at=100k
meas ac a_signal find vm(vouti) at=100k
let psrr_db = 20*log10(a_signal/a_supply)
print psrr_db
.endc
.end
