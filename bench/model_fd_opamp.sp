* model_fd_opamp: AALCA_FD's op-amp open loop and operating point, for the differential model bench
* ---------------------------------------------------------------------------
* model_fd_opamp.sp: differential open-loop response and its currents
* ---------------------------------------------------------------------------
* The circuit of the olgain_fd bench. bench/model_fd.py adds the print line of the tail and second-stage
* devices' currents, which it finds in the netlist, and fits the open-loop response that this deck writes.
.include design/aalca_fd.spice
.param fast=1

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0
VMODE mode 0 {fast*vdd}
VCM vcm 0 1.0

* bias, core, compensation and common-mode feedback
XB vdd vss mode vpb aalca_bias
XO vdd vss inp inn outp outn n1p n1n vpb vcmc sense aalca_fd_ota
XCP vdd vss n1p outp vpb aalca_comp
XCN vdd vss n1n outn vpb aalca_comp
XF vdd vss outp outn vcm vcmc vpb sense aalca_cmfb

* followers at DC only, differential input through 1 F, amplify-phase load a side
LDCP outp inn 1t
LDCN outn inp 1t
CACP inp drvp 1
CACN inn drvn 1
VDRVP drvp 0 dc 0 ac 0.5
VDRVN drvn 0 dc 0 ac -0.5
CLP outp vss 1.4p
CLN outn vss 1.4p

* ngspice's stepping needs a start here (see olgain_fd)
.nodeset v(outp)=1 v(outn)=1 v(inp)=1 v(inn)=1 v(n1p)=0.72 v(n1n)=0.72 v(vcmc)=1.1 v(sense)=1
.nodeset v(vpb)={vdd-1.35} v(xo.tail)={vdd-1.3} v(xo.vfix)=1.3 v(xf.etail)={vdd-1.2}

.control
op
* currents
ac dec 40 1 1g
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata opamp_ac.dat real(vod) imag(vod)
.endc
.end
