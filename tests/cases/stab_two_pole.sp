* stab_two_pole: a two-pole op-amp macromodel of known phase margin, wired as the stab bench wires AALCA
* ---------------------------------------------------------------------------
* stab_two_pole.sp: two-pole macromodel of known phase margin
* ---------------------------------------------------------------------------
* (design review DR1). The test puts the stab bench's own .control section under this netlist, so the
* bench's probe arithmetic and bench/loopgain.py are what is measured.
* Macromodel: gm1 = 1 mS into 1 MOhm || C1 (pole 100 Hz), gm2 = 1 mS into R2 || C2 (pole 10 MHz), a unity
* buffer with 1 kOhm output resistance at OA. The load is a 1k/1k divider from VOUT to INN and ground, so the
* loop gain is (A1 A2)(2/3)(1/2) = A1 A2 / 3 at DC, with the two poles.
* amp copy: A2 = 424.264 (R2 424.264k): |T| = 1 at 10 MHz, the second pole: PM = 45.0006 deg.
* rst copy: A2 = 212.132 (R2 212.132k, C2 doubled to keep the pole): PM = 58.83 deg.
.subckt twopole inp inn oa r2=424.264k c2=3.75132e-14
g1 0 n1 inp inn 1m
r1 n1 0 1meg
c1 n1 0 1.59155e-9
g2 0 n2 n1 0 1m
rtwo n2 0 {r2}
ctwo n2 0 {c2}
e3 nbuf 0 n2 0 1
ro nbuf oa 1k
.ends twopole

xamp 0 inna oaa twopole r2=424.264k c2=3.75132e-14
VPA oaa vouta dc 0 ac 1
IPA 0 vouta dc 0 ac 0
rfa vouta inna 1k
rga inna 0 1k

xrst 0 innr oar twopole r2=212.132k c2=7.50264e-14
VPR oar voutr dc 0 ac 1
IPR 0 voutr dc 0 ac 0
rfr voutr innr 1k
rgr innr 0 1k
