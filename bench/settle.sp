* settle: AALCA's 0.1% settling of a 1 V output step, rising then falling; bench/settling.py times it
* ---------------------------------------------------------------------------
* settle.sp: 0.1% settling of a 1 V output step
* ---------------------------------------------------------------------------
.include design/aalca.spice

* timing, holds four times the limit
.param fast  = 1
.param hold  = {fast > 0.5 ? 1.6u : 6.4u}
.param trst  = {fast > 0.5 ? 1u : 4u}
.param t1    = {trst + 0.3u}
.param t2    = {t1 + hold}
.param tstop = {t2 + hold + 20n}
.param tmax  = {fast > 0.5 ? 0.5n : 2n}

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0
VMODE mode 0 {fast*vdd}

* reference line
VREFS vrefs 0 1.0
RREF vrefs vref 500
CREF vref 0 5p

* pixel column, -0.25 V then back
VSRC vsrc 0 PWL(0 2.0 {t1} 2.0 {t1+10n} 1.75 {t2} 1.75 {t2+10n} 2.0)
RSF vsrc vin 5k

* reset clock through a bench inverter
VCK rstn 0 PWL(0 0 {trst} 0 {trst+2n} {vdd})
XCKP rst rstn vdd vdd sg13_hv_pmos w=2u l=0.4u
XCKN rst rstn vss vss sg13_hv_nmos w=1u l=0.45u

* amplifier and ADC load
XDUT vdd vss vin vref vout rst mode aalca
CL vout vss 1p

.save v(vsrc) v(vout)
.csparam tstop={tstop}
.csparam tmax={tmax}
.control
* tran here, never as a .tran line: batch mode would run the transient twice
tran 1n $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(vsrc) v(vout)
quit
.endc
.end
