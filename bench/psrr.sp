* psrr: AALCA's supply rejection at 100 kHz, amplify phase, with 100 GOhm across Cf (design review DR10)
* Two copies of the amplifier in one AC run: one with the AC source on its supply, one on its input.
* psrr_db = 20 log10(|VOUT/VSRC| / |VOUT/VDD|) at 100 kHz, in dB: the supply's gain to the output against
* the signal's. vout_dc_v, the output's DC level, shows that the 100 GOhm sets a sane operating point.
.include design/aalca.spice
.param fast=1

VSS vss 0 0
VMODE mode 0 {fast*vdd}
VREF vref 0 1.0
* copy 1: AC on the supply
VDDS vdds 0 dc {vdd} ac 1
VSRCS vsrcs 0 dc 2.0
RSFS vsrcs vins 5k
XS vdds vss vins vref vouts vss mode aalca
RDCS xs.xamp.inn vouts 100g
CLS vouts vss 1p
* copy 2: AC on the input
VDDI vddi 0 dc {vdd}
VSRCI vsrci 0 dc 2.0 ac 1
RSFI vsrci vini 5k
XI vddi vss vini vref vouti vss mode aalca
RDCI xi.xamp.inn vouti 100g
CLI vouti vss 1p

.control
op
let vout_dc_v = v(vouts)
print vout_dc_v
ac dec 10 1k 10meg
meas ac a_supply find vm(vouts) at=100k
meas ac a_signal find vm(vouti) at=100k
let psrr_db = 20*log10(a_signal/a_supply)
print psrr_db
.endc
.end
