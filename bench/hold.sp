* hold: AALCA's held output over a 1 ms hold, then a 0.1 V supply step in hold
* ---------------------------------------------------------------------------
* hold.sp: held-output droop and supply step in hold
* ---------------------------------------------------------------------------
.include design/aalca.spice

* timing
.param fast   = 0
.param trst   = 4u
.param t1     = {trst + 0.3u}
.param ta     = {t1 + 6.4u}
.param tb     = {ta + 1m}
.param tstep  = {tb + 10u}
.param tc     = {tstep + 50u}
.param tstop  = {tc + 1u}

* supplies, with a 0.1 V step on VDD well into the hold
VDD vdd 0 PWL(0 {vdd} {tstep} {vdd} {tstep+1u} {vdd+0.1})
VSS vss 0 0
VMODE mode 0 {fast*vdd}

* reference line
VREFS vrefs 0 1.0
RREF vrefs vref 500
CREF vref 0 5p

* pixel column, one step down, held
VSRC vsrc 0 PWL(0 2.0 {t1} 2.0 {t1+10n} 1.75)
RSF vsrc vin 5k

* Keep reltol 1e-5 and vntol 1e-8: at the default reltol the held node drifts by itself, up to
* 0.8 mV/ms at tt, against 0.10 mV/ms at 1e-5 and at 1e-6.
.options reltol=1e-5 vntol=1e-8

* reset clock through a bench inverter on its own supply, so that the step reaches only the amplifier
VCKS vcks 0 {vdd}
VCK rstn 0 PWL(0 0 {trst} 0 {trst+2n} {vdd})
XCKP rst rstn vcks vcks sg13_hv_pmos w=2u l=0.4u
XCKN rst rstn vss vss sg13_hv_nmos w=1u l=0.45u

* amplifier and ADC load
XDUT vdd vss vin vref vout rst mode aalca
CL vout vss 1p

.save v(vout)
.tran 10n {tstop} 0 200n

* droop over the 1 ms from 6.4 us after the step, in mV/ms; the held shift of the supply step, in mV/V
.meas tran v_a find v(vout) at={ta}
.meas tran v_b find v(vout) at={tb}
.meas tran v_c find v(vout) at={tstep-10n}
.meas tran v_d find v(vout) at={tc}
.meas tran droop_mv_ms param='1e3*(v_b - v_a)/((tb - ta)*1e3)'
.meas tran droop_abs_mv_ms param='abs(droop_mv_ms)'
.meas tran hold_supply_mv_v param='1e3*(v_d - v_c)/0.1'
.end
