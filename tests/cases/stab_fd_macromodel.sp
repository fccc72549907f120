* stab_fd_macromodel: a fully differential macromodel of known DM and CM margins, wired as stab_fd wires AALCA_FD
* ---------------------------------------------------------------------------
* stab_fd_macromodel.sp: differential macromodel of known phase margins
* ---------------------------------------------------------------------------
* (design review FD1). The test puts stab_fd's own .control section under this netlist, so the bench's probe
* arithmetic (the turned N probe of the DM copies, the in-phase CM copies) and bench/loopgain.py --cm are
* what is measured. Each side is the stab_two_pole case's loop: 1 kOhm at each op-amp output, a 1k/1k
* divider from each VOUT to its input and ground, so each loop gain is A1 A2 / 3 at DC.
* DM path: gm1 = 1 mS into 1 MOhm || C1 (pole 100 Hz) from INN - INP, gm2 = 1 mS into 424.264k (pole 10 MHz):
*   |T| = 1 at 10 MHz, the second pole: PM = 45.0006 deg.
* CM path: the same from -(INP + INN)/2, its second stage 212.132k with C2 doubled: PM = 58.83 deg.
.subckt fdmodel innp innn oap oan
g1d 0 n1d innn innp 1m
r1d n1d 0 1meg
c1d n1d 0 1.59155e-9
g2d 0 n2d n1d 0 1m
r2d n2d 0 424.264k
c2d n2d 0 3.75132e-14
g1cp n1c 0 innp 0 0.5m
g1cn n1c 0 innn 0 0.5m
r1c n1c 0 1meg
c1c n1c 0 1.59155e-9
g2c 0 n2c n1c 0 1m
r2c n2c 0 212.132k
c2c n2c 0 7.50264e-14
ep nbp 0 vol='v(n2c) + 0.5*v(n2d)'
en nbn 0 vol='v(n2c) - 0.5*v(n2d)'
rop nbp oap 1k
ron nbn oan 1k
.ends fdmodel

.subckt copy oap oan voutp voutn
xm innp innn oap oan fdmodel
rfp voutp innp 1k
rgp innp 0 1k
rfn voutn innn 1k
rgn innn 0 1k
.ends copy

XDA oapda oanda voutpda voutnda copy
XCA oapca oanca voutpca voutnca copy
XDR oapdr oandr voutpdr voutndr copy
XCR oapcr oancr voutpcr voutncr copy

* probes as in stab_fd
VPPDA oapda voutpda dc 0 ac 1
VPNDA voutnda oanda dc 0 ac 1
IPPDA 0 voutpda dc 0 ac 0
IPNDA voutnda 0 dc 0 ac 0
VPPDR oapdr voutpdr dc 0 ac 1
VPNDR voutndr oandr dc 0 ac 1
IPPDR 0 voutpdr dc 0 ac 0
IPNDR voutndr 0 dc 0 ac 0
VPPCA oapca voutpca dc 0 ac 1
VPNCA oanca voutnca dc 0 ac 1
IPPCA 0 voutpca dc 0 ac 0
IPNCA 0 voutnca dc 0 ac 0
VPPCR oapcr voutpcr dc 0 ac 1
VPNCR oancr voutncr dc 0 ac 1
IPPCR 0 voutpcr dc 0 ac 0
IPNCR 0 voutncr dc 0 ac 0
