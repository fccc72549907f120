* model_opamp: AALCA's op-amp open loop and operating point, for the model bench
* ---------------------------------------------------------------------------
* model_opamp.sp: op-amp open-loop response and its currents
* ---------------------------------------------------------------------------
* The circuit of the olgain bench. bench/model.py adds the print line of the tail and second-stage devices'
* currents, which it finds in the netlist, and fits the open-loop response that this deck writes.
.include design/aalca.spice
.param fast=1

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0
VMODE mode 0 {fast*vdd}

* input, bias, core and compensation
VINP inp 0 dc 1.0 ac 1
XB vdd vss mode vpb aalca_bias
XO vdd vss inp inn out n1 vpb aalca_ota
XC vdd vss n1 out vpb aalca_comp

* follower at DC only, amplify-phase load
LDC out inn 1t
CAC inn vss 1
CL out vss 1.4p

.control
op
* currents
ac dec 40 1 1g
set wr_singlescale
set wr_vecnames
wrdata opamp_ac.dat real(v(out)) imag(v(out))
.endc
.end
