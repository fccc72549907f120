* pedestal: AALCA's reset pedestal, the output shift as the reset switch opens (no input step)
* ---------------------------------------------------------------------------
* pedestal.sp: reset pedestal at tight tolerances
* ---------------------------------------------------------------------------
.include design/aalca.spice

* timing
.param fast  = 1
.param trst  = 100n
.param tstop = {trst + 600n}

* Keep reltol 1e-5 and vntol 1e-8: at reltol 1e-3 the pedestal reads up to a third low, and tighter
* tolerances move it by under 0.01 mV.
.options reltol=1e-5 vntol=1e-8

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

* reset clock through a bench inverter
VCK rstn 0 PWL(0 0 {trst} 0 {trst+2n} {vdd})
XCKP rst rstn vdd vdd sg13_hv_pmos w=2u l=0.4u
XCKN rst rstn vss vss sg13_hv_nmos w=1u l=0.45u

* amplifier and ADC load
XDUT vdd vss vin vref vout rst mode aalca
CL vout vss 1p

.tran 0.1n {tstop} 0 0.5n

* pedestal in mV, signed and its magnitude
.meas tran v_reset find v(vout) at={trst-10n}
.meas tran v_held find v(vout) at={tstop-10n}
.meas tran pedestal_mv param='1e3*(v_held - v_reset)'
.meas tran pedestal_abs_mv param='abs(pedestal_mv)'
.end
