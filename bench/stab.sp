* stab: AALCA's phase margin by Tian's injection, amplify and reset phases, loop closed at DC
* ---------------------------------------------------------------------------
* stab.sp: loop gain of both phases by double injection
* ---------------------------------------------------------------------------
.include design/aalca.spice
.param fast=1
* output load, swept by make loads
.param cload=1p

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0
VMODE mode 0 {fast*vdd}

* two copies, each on a reference line of its own

* amplify phase, RST low
VREFSA vrefsa 0 1.0
RREFA vrefsa vrefa 500
CREFA vrefa 0 5p
VSRCA vsrca 0 2.0
RSFA vsrca vina 5k
XA vdd vss vina vrefa oaa vouta vss mode aalca_amp
* 100 GOhm across Cf sets the DC point of the open reset switch
RDCA xa.inn vouta 100g
CLA vouta vss {cload}
* Tian's probe goes between OA and VOUT: at the op-amp's own output it would open the Miller loop too.
VPA oaa vouta dc 0 ac 1
IPA vss vouta dc 0 ac 0

* reset phase, RST high
VREFSR vrefsr 0 1.0
RREFR vrefsr vrefr 500
CREFR vrefr 0 5p
VSRCR vsrcr 0 2.0
RSFR vsrcr vinr 5k
XR vdd vss vinr vrefr oar voutr vdd mode aalca_amp
CLR voutr vss {cload}
VPR oar voutr dc 0 ac 1
IPR vss voutr dc 0 ac 0

.control
* voltage injection, then current injection
ac dec 40 10 2g
alter @vpa[acmag] = 0
alter @vpr[acmag] = 0
alter @ipa[acmag] = 1
alter @ipr[acmag] = 1
ac dec 40 10 2g

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2), the current probe injecting 1 A
let tva = -ac1.v(oaa)/ac1.v(vouta)
let tia = -ac2.i(vpa)/(ac2.i(vpa) + 1)
let ta = (tva*tia - 1)/(tva + tia + 2)
let tvr = -ac1.v(oar)/ac1.v(voutr)
let tir = -ac2.i(vpr)/(ac2.i(vpr) + 1)
let tr = (tvr*tir - 1)/(tvr + tir + 2)

* loop gain tables for bench/loopgain.py
set wr_singlescale
set wr_vecnames
wrdata stab_amp.dat real(ta) imag(ta)
wrdata stab_rst.dat real(tr) imag(tr)
.endc
.end
