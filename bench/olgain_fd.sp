* olgain_fd: open-loop differential DC gain and unity-gain frequency of AALCA_FD's op-amp with its CMFB
* ---------------------------------------------------------------------------
* olgain_fd.sp: open-loop gain of the differential op-amp core
* ---------------------------------------------------------------------------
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

* Each output a follower of its own input at DC only: 1 TH and 1 F put the loops' corner near 1.6e-7 Hz.
* The 1 F capacitors bring in the differential input, +-0.5 on INP and INN.
LDCP outp inn 1t
LDCN outn inp 1t
CACP inp drvp 1
CACN inn drvn 1
VDRVP drvp 0 dc 0 ac 0.5
VDRVN drvn 0 dc 0 ac -0.5
* amplify-phase load a side: 1 pF plus Cf in series with Cin and the input's parasitics
CLP outp vss 1.4p
CLN outn vss 1.4p

* ngspice's stepping cannot find the operating point of the differential core without a start: it falls
* back to a transient one, which can leave the inputs near 1.66 V. The nodesets below give a true operating
* point at every corner.
.nodeset v(outp)=1 v(outn)=1 v(inp)=1 v(inn)=1 v(n1p)=0.72 v(n1n)=0.72 v(vcmc)=1.1 v(sense)=1
.nodeset v(vpb)={vdd-1.35} v(xo.tail)={vdd-1.3} v(xo.vfix)=1.3 v(xf.etail)={vdd-1.2}

.control
ac dec 20 1 1g

* differential gain at 10 Hz in dB, unity-gain frequency in MHz
let gain = mag(v(outp) - v(outn))
meas ac a0 find gain at=10
meas ac f_unity when gain=1
let a0_db = 20*log10(a0)
let gbw_mhz = f_unity/1e6
print a0_db gbw_mhz
.endc
.end
