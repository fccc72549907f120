* mode: AALCA's reset time after a MODE change, and the shift of a change mid-conversion
* ---------------------------------------------------------------------------
* mode.sp: MODE changed in reset and mid-conversion
* ---------------------------------------------------------------------------
.include design/aalca.spice
.param fast=1
.param modeold={(1 - fast)*vdd}
.param modenew={fast*vdd}
.param settle={fast > 0.5 ? 400n : 1.6u}
.param tfall=2.1u
.param tedge={tfall + 0.3u}
.param tmid={tfall + 0.15u}
.param tstop={tedge + 5n + settle + 20n}
.param tmax=10n
* A 10 ns step limit moved the lanes' errors by at most 0.11 mV against 2 ns (tt, into slow mode).

* ---------------------------------------------------------------------------
* One lane: the amplifier with its own reference line and RST and MODE inverters
* ---------------------------------------------------------------------------
* Each lane has its own 500 Ohm reference line, so that a MODE change in one lane cannot reach another
* through VREF.
.subckt lane vdd vss vrefs vsrc rstn modeb vout rst mode
RREF vrefs vref  500
CREF vref  vss   5p
RSF  vsrc  vin   5k
XCKP rst   rstn  vdd vdd sg13_hv_pmos w=2u l=0.4u
XCKN rst   rstn  vss vss sg13_hv_nmos w=1u l=0.45u
XMDP mode  modeb vdd vdd sg13_hv_pmos w=2u l=0.4u
XMDN mode  modeb vss vss sg13_hv_nmos w=1u l=0.45u
XDUT vdd vss vin vref vout rst mode aalca
CL   vout  vss   1p
.ends lane

* ---------------------------------------------------------------------------
* Shared sources
* ---------------------------------------------------------------------------
VDD   vdd   0 {vdd}
VSS   vss   0 0
VREFS vrefs 0 1.0
VSRC  vsrc  0 PWL(0 2.0 {tedge} 2.0 {tedge+10n} 1.75)
VCK   rstn  0 PWL(0 0 {tfall} 0 {tfall+2n} {vdd})

* ---------------------------------------------------------------------------
* MODE drives, inverted by each lane's inverter
* ---------------------------------------------------------------------------
* The grid runs past the 1 us limit of the stretch row, so a lane that never settles scores a failing
* figure. MID changes 150 ns after RST falls, with RST low.
VMREF  modebref  0 {vdd-modenew}
VM50N  modeb50n  0 PWL(0 {vdd-modeold} {tfall-50n}  {vdd-modeold} {tfall-48n}   {vdd-modenew})
VM100N modeb100n 0 PWL(0 {vdd-modeold} {tfall-100n} {vdd-modeold} {tfall-98n}   {vdd-modenew})
VM200N modeb200n 0 PWL(0 {vdd-modeold} {tfall-200n} {vdd-modeold} {tfall-198n}  {vdd-modenew})
VM500N modeb500n 0 PWL(0 {vdd-modeold} {tfall-500n} {vdd-modeold} {tfall-498n}  {vdd-modenew})
VM1U   modeb1u   0 PWL(0 {vdd-modeold} {tfall-1u}   {vdd-modeold} {tfall-998n}  {vdd-modenew})
VM2U   modeb2u   0 PWL(0 {vdd-modeold} {tfall-2u}   {vdd-modeold} {tfall-1998n} {vdd-modenew})
VMMID  modebmid  0 PWL(0 {vdd-modeold} {tmid}       {vdd-modeold} {tmid+2n}     {vdd-modenew})

* ---------------------------------------------------------------------------
* Lanes
* ---------------------------------------------------------------------------
XREF  vdd vss vrefs vsrc rstn modebref  voutref  rstref  moderef  lane
XMID  vdd vss vrefs vsrc rstn modebmid  voutmid  rstmid  modemid  lane
X50N  vdd vss vrefs vsrc rstn modeb50n  vout50n  rst50n  mode50n  lane
X100N vdd vss vrefs vsrc rstn modeb100n vout100n rst100n mode100n lane
X200N vdd vss vrefs vsrc rstn modeb200n vout200n rst200n mode200n lane
X500N vdd vss vrefs vsrc rstn modeb500n vout500n rst500n mode500n lane
X1U   vdd vss vrefs vsrc rstn modeb1u   vout1u   rst1u   mode1u   lane
X2U   vdd vss vrefs vsrc rstn modeb2u   vout2u   rst2u   mode2u   lane

* ---------------------------------------------------------------------------
* Record for bench/mode.py
* ---------------------------------------------------------------------------
* Held levels are read 10 ns before the input edge and one settling limit after its midpoint. t_mode_us is
* the reset after which every lane's levels lie within 1 mV of REF's; dv_mode_mv is MID less REF, late read.
.save v(vsrc) v(rstref) v(moderef) v(voutref) v(modemid) v(voutmid) v(mode50n) v(vout50n)
+ v(mode100n) v(vout100n) v(mode200n) v(vout200n) v(mode500n) v(vout500n) v(mode1u) v(vout1u)
+ v(mode2u) v(vout2u)
.csparam tstop={tstop}
.csparam tmax={tmax}
.control
tran 1n $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
wrdata mode.dat v(vsrc) v(rstref) v(moderef) v(voutref) v(modemid) v(voutmid) v(mode50n) v(vout50n)
+ v(mode100n) v(vout100n) v(mode200n) v(vout200n) v(mode500n) v(vout500n) v(mode1u) v(vout1u)
+ v(mode2u) v(vout2u)
quit
.endc
.end
