* offset: AALCA's input offset, reset phase (RST high, the op-amp a follower through the reset switch)
* vos_mv = 1e3 (V(VOUT) - V(VREF)), in mV (design review DR6: mV, not V). The row draws 30 fixed-seed
* mismatch samples at the typical corner and takes their sigma; this deck simulates one sample.
.include design/aalca.spice
.param fast=1

VDD vdd 0 {vdd}
VSS vss 0 0
VMODE mode 0 {fast*vdd}
VREF vref 0 1.0
VSRC vsrc 0 2.0
RSF vsrc vin 5k
XDUT vdd vss vin vref vout vdd mode aalca
CL vout vss 1p

.control
op
let vos_mv = 1e3*(v(vout) - v(vref))
print vos_mv
.endc
.end
