* stab: AALCA's phase margin by Tian's injection, amplify and reset phases, loop closed at DC
* Tian's probe sits between the op-amp's output OA and the feedback network's output VOUT, which aalca_amp
* keeps apart for this (design review DR1: a probe at the op-amp's own OUT pin would open the Miller loop
* too). Two copies of the amplifier: amplify phase (RST low, 100 GOhm across Cf fixes the DC point) and
* reset phase (RST high). Each has a series voltage probe VP (OA to VOUT) and a shunt current probe IP
* (into VOUT). Run 1 injects voltage, run 2 current; Middlebrook's double injection gives the loop gain
* T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(OA)/v(VOUT) and Ti = -i(VP)/(i(VP) + i(IP)).
* The deck writes T to stab_amp.dat and stab_rst.dat; bench/loopgain.py reads them and prints pm_deg
* (the worse phase), pm_amp_deg, pm_rst_deg, fc_mhz and gm_db.
.include design/aalca.spice
.param fast=1

VDD vdd 0 {vdd}
VSS vss 0 0
VMODE mode 0 {fast*vdd}
VREF vref 0 1.0
* amplify phase
VSRCA vsrca 0 2.0
RSFA vsrca vina 5k
XA vdd vss vina vref oaa vouta vss mode aalca_amp
RDCA xa.inn vouta 100g
CLA vouta vss 1p
VPA oaa vouta dc 0 ac 1
IPA vss vouta dc 0 ac 0
* reset phase
VSRCR vsrcr 0 2.0
RSFR vsrcr vinr 5k
XR vdd vss vinr vref oar voutr vdd mode aalca_amp
CLR voutr vss 1p
VPR oar voutr dc 0 ac 1
IPR vss voutr dc 0 ac 0

.control
ac dec 40 10 2g
alter @vpa[acmag] = 0
alter @vpr[acmag] = 0
alter @ipa[acmag] = 1
alter @ipr[acmag] = 1
ac dec 40 10 2g
let tva = -ac1.v(oaa)/ac1.v(vouta)
let tia = -ac2.i(vpa)/(ac2.i(vpa) + 1)
let ta = (tva*tia - 1)/(tva + tia + 2)
let tvr = -ac1.v(oar)/ac1.v(voutr)
let tir = -ac2.i(vpr)/(ac2.i(vpr) + 1)
let tr = (tvr*tir - 1)/(tvr + tir + 2)
set wr_singlescale
set wr_vecnames
wrdata stab_amp.dat real(ta) imag(ta)
wrdata stab_rst.dat real(tr) imag(tr)
.endc
.end
