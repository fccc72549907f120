* settle: AALCA's 0.1% settling of a 1 V output step, rising then falling; bench/settling.py times it
* The pixel column (vsrc) rests at 2.0 V, steps down 0.25 V with a 10 ns edge one reset later, and back up
* one hold later, through the source follower's 5 kOhm. Each hold is four times the limit (400 ns fast,
* 1.6 us slow). RST comes from an sg13_hv inverter, so its edge is a real one. The deck writes the input
* and the output to settle.dat; settling.py prints t_rise_ns, t_fall_ns and t_settle_ns (the worse).
* It also prints the reset pedestal (design review DR9): VOUT just before the first input edge less VOUT
* just before RST falls, in mV.
.include design/aalca.spice
.param fast=1
.param hold={fast > 0.5 ? 1.6u : 6.4u}
.param trst={fast > 0.5 ? 1u : 4u}
.param t1={trst + 0.3u}
.param t2={t1 + hold}
.param tstop={t2 + hold + 20n}
.param tmax={fast > 0.5 ? 0.5n : 2n}

VDD vdd 0 {vdd}
VSS vss 0 0
VMODE mode 0 {fast*vdd}
VREF vref 0 1.0
VSRC vsrc 0 PWL(0 2.0 {t1} 2.0 {t1+10n} 1.75 {t2} 1.75 {t2+10n} 2.0)
RSF vsrc vin 5k
* reset clock: an ideal 2 ns edge into a bench inverter (sized like a small logic driver), RST falls at trst
VCK rstn 0 PWL(0 0 {trst} 0 {trst+2n} {vdd})
XCKP rst rstn vdd vdd sg13_hv_pmos w=2u l=0.4u
XCKN rst rstn vss vss sg13_hv_nmos w=1u l=0.45u
XDUT vdd vss vin vref vout rst mode aalca
CL vout vss 1p

.meas tran v_reset find v(vout) at={trst-10n}
.meas tran v_held find v(vout) at={t1-10n}
.meas tran pedestal_mv param='1e3*(v_held - v_reset)'
.save v(vsrc) v(vout)
.csparam tstop={tstop}
.csparam tmax={tmax}
.control
tran 1n $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(vsrc) v(vout)
quit
.endc
.end
