* cmfb_sense: static error of the common-mode feedback's sense network, outputs 1 V apart
* ---------------------------------------------------------------------------
* cmfb_sense.sp: sense error of the drawn CMFB, both polarities
* ---------------------------------------------------------------------------
.param fast=1

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* bench bias: a PMOS diode as in aalca_bias, 10 uA in fast mode, a quarter in slow mode
XMB vpb vpb vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=1
IB  vpb vss {10u*(0.25 + 0.75*fast)}

* VCM from 500 Ohm with 5 pF at the pin
VREF ref 0 1.0
RREF ref vcm 500
CREF vcm vss 5p

* Two cells, one each way round: OUTP at 1.5 V and OUTN at 0.5 V, then swapped. The outputs come
* through 1 kOhm and carry the 1 pF column load.
VHI hi 0 1.5
VLO lo 0 0.5
RAP hi outp_a 1k
RAN lo outn_a 1k
RBP lo outp_b 1k
RBN hi outn_b 1k
CAP outp_a vss 1p
CAN outn_a vss 1p
CBP outp_b vss 1p
CBN outn_b vss 1p
XA vdd vss outp_a outn_a vcm vcmc_a vpb sense_a aalca_cmfb
XB vdd vss outp_b outn_b vcm vcmc_b vpb sense_b aalca_cmfb

* next stage: the op-amp's controlled loads M4P/M4N on VCMC, its clamp M11P/M11N on SENSE
VN1 n1 0 0.72
XA4P n1 vcmc_a vss vss sg13_hv_nmos w=1.8u l=3u ng=1 m=1
XA4N n1 vcmc_a vss vss sg13_hv_nmos w=1.8u l=3u ng=1 m=1
XB4P n1 vcmc_b vss vss sg13_hv_nmos w=1.8u l=3u ng=1 m=1
XB4N n1 vcmc_b vss vss sg13_hv_nmos w=1.8u l=3u ng=1 m=1
XA11P vdd sense_a n1 vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XA11N vdd sense_a n1 vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XB11P vdd sense_b n1 vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XB11N vdd sense_b n1 vss sg13_hv_nmos w=4u l=1u ng=1 m=1

.control
op

* error of SENSE against the mean of the two output pins, each way round, and the worse in mV
let error_a = v(sense_a) - (v(outp_a) + v(outn_a)) / 2
let error_b = v(sense_b) - (v(outp_b) + v(outn_b)) / 2
let sense_a_mv = 1e3 * error_a
let sense_b_mv = 1e3 * error_b
let sense_err_mv = 1e3 * (abs(error_a) + abs(error_b) + abs(abs(error_a) - abs(error_b))) / 2
print sense_a_mv sense_b_mv
print sense_err_mv
.endc
.end
