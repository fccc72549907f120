* fd_ota_gain: open-loop differential DC gain of the differential op-amp core alone on a bench bias
* ---------------------------------------------------------------------------
* fd_ota_gain.sp: open-loop gain of the drawn differential core
* ---------------------------------------------------------------------------
.param fast=1

* supplies and the common-mode reference
VDD vdd 0 {vdd}
VSS vss 0 0
VCM vcm 0 1.0

* bench bias: a PMOS diode as in aalca_bias, 10 uA in fast mode, a quarter in slow mode
XMB vpb vpb vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=1
IB vpb vss {10u*(0.25 + 0.75*fast)}

* core; SENSE is the outputs' mean through two bench resistors, as aalca_cmfb's sense resistors make it.
* Held at 1.0 V instead, it keeps the clamp off, and ngspice found both outputs at VDD with the pair cut off
* at ff_cold.
XO vdd vss inp inn outp outn n1p n1n vpb vcmc sense aalca_fd_ota
RSP outp sense 500k
RSN outn sense 500k

* Each output a follower of the opposite input at DC only: 1 TH and 1 F put the loops' corner near
* 1.6e-7 Hz. The 1 F capacitors bring in the differential input, +-0.5 on INP and INN.
LDCP outp inn 1t
LDCN outn inp 1t
CACP inp drvp 1
CACN inn drvn 1
VDRVP drvp 0 dc 0 ac 0.5
VDRVN drvn 0 dc 0 ac -0.5

* Output common mode held at VCM by a servo on VCMC in place of aalca_cmfb. It acts at DC only (1 TH and
* 1 F, as the followers above), so VCMC stays still at the frequencies measured and the core is open-loop
* there. A bench source set by a DC sweep missed: the common mode moves volts per millivolt of VCMC.
BCM vset 0 v=1.1 - 100*(v(sense) - v(vcm))
LCM vset vcmc 1t
CCM vcmc 0 1

* load a side
CLP outp vss 1.5p
CLN outn vss 1.5p

* nodesets near the working point, as in olgain_fd
.nodeset v(outp)=1 v(outn)=1 v(inp)=1 v(inn)=1 v(n1p)=0.72 v(n1n)=0.72 v(vcmc)=1.1

.control
* operating point: output common mode and VCMC in V
op
let vout_cm = v(sense)
let vcmc_v = v(vcmc)
print vout_cm vcmc_v

* differential gain at 10 Hz in dB
ac dec 20 1 1g
let gain = mag(v(outp) - v(outn))
meas ac a0 find gain at=10
let a0_db = 20*log10(a0)
print a0_db
.endc
.end
