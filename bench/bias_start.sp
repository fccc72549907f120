* bias_start: aalca_bias start-up from a VDD ramp, read in a bench copy of M7; bench/bias_start.py times it
* ---------------------------------------------------------------------------
* bias_start.sp: bias cell start-up into a copy of M7
* ---------------------------------------------------------------------------
.param fast=1
.param tstop=250u

* every node at 0 V, VDD ramping to vdd in 100 us, MODE following VDD in fast mode
VSS   vss  0 0
VDD   vdd  0 PWL(0 0 100u {vdd})
EMODE mode 0 vdd 0 {fast}
XBIAS vdd vss mode vpb aalca_bias

* VPB load, copies of the gates it drives: the op-amp's M5 and M7 and the compensation's M8
XM5  vss vpb vdd vdd sg13_hv_pmos w=50u   l=1u ng=5  m=1
XM7  d7  vpb vdd vdd sg13_hv_pmos w=70u   l=1u ng=10 m=1
XM8  vss vpb vdd vdd sg13_hv_pmos w=5.83u l=1u ng=1  m=1

* M7's current, read through a 0 V source
VM7  d7  vss 0

.save i(vm7) v(vpb)
.csparam tstop={tstop}
.control
* tran here, never as a .tran line: batch mode would run the transient twice
tran 100n $&tstop 0 200n uic

* M7's current for bench/bias_start.py
let i7 = i(vm7)
set wr_singlescale
set wr_vecnames
wrdata bias_start.dat i7
quit
.endc
.end
