* offset: AALCA's input offset, reset phase (RST high, the op-amp a follower through the reset switch)
* ---------------------------------------------------------------------------
* offset.sp: input offset in the reset phase
* ---------------------------------------------------------------------------
.include design/aalca.spice
.param fast=1

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0
VMODE mode 0 {fast*vdd}

* reference line
VREFS vrefs 0 1.0
RREF vrefs vref 500
CREF vref 0 5p

* pixel column, held
VSRC vsrc 0 2.0
RSF vsrc vin 5k

* amplifier, RST high, and ADC load
XDUT vdd vss vin vref vout vdd mode aalca
CL vout vss 1p

.control
op
* offset in mV against the VREF pin
let vos_mv = 1e3*(v(vout) - v(vref))
print vos_mv
.endc
.end
