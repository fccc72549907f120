* supply: AALCA's supply current, averaged over one reset and amplify cycle (a transient, not .op)
* RST high for 1 us, then the input steps down 0.25 V (the output rises 1 V) and back up, 1 us each.
* idd_ua is the mean current from VDD over the whole cycle, in uA; the reset clock's inverter has its own
* supply, so only the amplifier's current is counted (its bias, op-amp, replica and RST inverter).
.include design/aalca.spice
.param fast=1
.param tstop=3.3u

VDD vdd 0 {vdd}
VCKS vcks 0 {vdd}
VSS vss 0 0
VMODE mode 0 {fast*vdd}
VREF vref 0 1.0
VSRC vsrc 0 PWL(0 2.0 1.3u 2.0 1.31u 1.75 2.3u 1.75 2.31u 2.0)
RSF vsrc vin 5k
VCK rstn 0 PWL(0 0 1u 0 1.002u {vdd})
XCKP rst rstn vcks vcks sg13_hv_pmos w=2u l=0.4u
XCKN rst rstn vss vss sg13_hv_nmos w=1u l=0.45u
XDUT vdd vss vin vref vout rst mode aalca
CL vout vss 1p

.tran 1n {tstop} 0 2n
.meas tran i_mean avg i(VDD) from=0 to={tstop}
.meas tran idd_ua param='-1e6*i_mean'
.end
