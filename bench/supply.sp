* supply: AALCA's supply current, averaged over one reset and amplify cycle (a transient, not .op)
* ---------------------------------------------------------------------------
* supply.sp: mean supply current over one conversion
* ---------------------------------------------------------------------------
.include design/aalca.spice
.param fast=1
.param tstop=3.3u

* supplies, the clock's inverter on its own so that only the amplifier is counted
VDD vdd 0 {vdd}
VCKS vcks 0 {vdd}
VSS vss 0 0
VMODE mode 0 {fast*vdd}

* reference line
VREFS vrefs 0 1.0
RREF vrefs vref 500
CREF vref 0 5p

* pixel column, -0.25 V then back, 1 us each
VSRC vsrc 0 PWL(0 2.0 1.3u 2.0 1.31u 1.75 2.3u 1.75 2.31u 2.0)
RSF vsrc vin 5k

* reset clock through a bench inverter, RST falls at 1 us
VCK rstn 0 PWL(0 0 1u 0 1.002u {vdd})
XCKP rst rstn vcks vcks sg13_hv_pmos w=2u l=0.4u
XCKN rst rstn vss vss sg13_hv_nmos w=1u l=0.45u

* amplifier and ADC load
XDUT vdd vss vin vref vout rst mode aalca
CL vout vss 1p

.tran 1n {tstop} 0 2n

* mean current from VDD in uA
.meas tran i_mean avg i(VDD) from=0 to={tstop}
.meas tran idd_ua param='-1e6*i_mean'
.end
