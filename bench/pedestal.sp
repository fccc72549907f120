* pedestal: AALCA's reset pedestal, the output shift as the reset switch opens (no input step)
* ---------------------------------------------------------------------------
* pedestal.sp: reset pedestal at tight tolerances, sharp and slow RST
* ---------------------------------------------------------------------------
.include design/aalca.spice

* timing
.param fast  = 1
.param trst  = 100n
.param tslow = 200n
.param tstop = {trst + tslow + 600n}

* Keep reltol 1e-5 and vntol 1e-8: at reltol 1e-3 the pedestal reads up to a third low, and tighter
* tolerances move it by under 0.01 mV.
.options reltol=1e-5 vntol=1e-8

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0
VMODE mode 0 {fast*vdd}

* ---------------------------------------------------------------------------
* One copy on its own reference line, pixel column held
* ---------------------------------------------------------------------------
.subckt copy vdd vss mode rst vout
VREFS vrefs vss 1.0
RREF vrefs vref 500
CREF vref vss 5p
VSRC vsrc vss 2.0
RSF vsrc vin 5k
XDUT vdd vss vin vref vout rst mode aalca
CL vout vss 1p
.ends copy

* S: RST from a bench inverter driven by a 2 ns ramp
VCK rstn 0 PWL(0 0 {trst} 0 {trst+2n} {vdd})
XCKP rsts rstn vdd vdd sg13_hv_pmos w=2u l=0.4u
XCKN rsts rstn vss vss sg13_hv_nmos w=1u l=0.45u
XS vdd vss mode rsts vouts copy

* L: a slow RST line, a 200 ns fall through 200 Ohm
VCKL rstd 0 PWL(0 {vdd} {trst} {vdd} {trst+tslow} 0)
RCKL rstd rstl 200
XL vdd vss mode rstl voutl copy

.tran 0.1n {tstop} 0 0.5n

* pedestal in mV, signed for each edge, and the larger magnitude
.meas tran v_reset find v(vouts) at={trst-10n}
.meas tran v_held find v(vouts) at={tstop-10n}
.meas tran v_reset_slow find v(voutl) at={trst-10n}
.meas tran v_held_slow find v(voutl) at={tstop-10n}
.meas tran pedestal_mv param='1e3*(v_held - v_reset)'
.meas tran pedestal_slow_mv param='1e3*(v_held_slow - v_reset_slow)'
.meas tran pedestal_abs_mv param='max(abs(pedestal_mv), abs(pedestal_slow_mv))'
.end
