* noise_fd: AALCA_FD's input-referred noise at VINP, amplify phase (reset switches open), an estimate without reset kT/C
* ---------------------------------------------------------------------------
* noise_fd.sp: input-referred noise density, reset switches open
* ---------------------------------------------------------------------------
.include design/aalca_fd.spice
.param fast=1

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0
VMODE mode 0 {fast*vdd}

* common-mode reference line
VCMS vcms 0 1.0
* The reference's own noise is common to every column, so its line is noiseless here.
RCM vcms vcm 500 noisy=0
CCM vcm 0 5p

* pixel column on VINP, the noise input; the column's reference on VINN; both 5 kOhm noiseless
VSRC vsrc 0 dc 2.0 ac 1
RSFP vsrc vinp 5k noisy=0
VREFN vrefn 0 2.0
RSFN vrefn vinn 5k noisy=0

* amplifier, RST low, and ADC loads
XDUT vdd vss vinp vinn vcm voutp voutn vss mode aalca_fd
* 100 GOhm across each Cf sets the DC point of the open reset switches
RDCP xdut.xamp.inn voutp 100g noisy=0
RDCN xdut.xamp.inp voutn 100g noisy=0
CLP voutp vss 1p
CLN voutn vss 1p

* ngspice's stepping cannot find the operating point of the differential core and the feedback
* networks' quiet rails without a start: it falls back to a transient one, which can leave the inputs
* near 1.66 V. The nodesets below give a true operating point at every corner and on 30 mismatch seeds.
.nodeset v(voutp)=1 v(voutn)=1
.nodeset v(xdut.xamp.inn)=1 v(xdut.xamp.inp)=1 v(xdut.xamp.n1p)=0.72 v(xdut.xamp.n1n)=0.72 v(xdut.xamp.vcmc)=1.1 v(xdut.xamp.sense)=1
.nodeset v(xdut.xamp.vpb)={vdd-1.35} v(xdut.xamp.xota.tail)={vdd-1.3} v(xdut.xamp.xota.vfix)=1.3 v(xdut.xamp.xcmfb.etail)={vdd-1.2}
.nodeset v(xdut.xamp.xfbp.vq)=2.26 v(xdut.xamp.xfbp.vd2)=1.5 v(xdut.xamp.xfbp.vd3)=0.75 v(xdut.xamp.xfbn.vq)=2.26 v(xdut.xamp.xfbn.vd2)=1.5 v(xdut.xamp.xfbn.vd3)=0.75

.control
* One sweep for both bands: bench/noise_sum.py integrates it and cuts the 2.5 MHz edge itself.
noise v(voutp,voutn) vsrc dec 50 1k 10meg 1
print all > noise_parts.txt

* densities for bench/noise_sum.py
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat inoise_spectrum onoise_spectrum
.endc
.end
