* noise: AALCA's input-referred noise, amplify phase (reset switch open), an estimate without reset kT/C
* ---------------------------------------------------------------------------
* noise.sp: input-referred noise density, reset switch open
* ---------------------------------------------------------------------------
.include design/aalca.spice
.param fast=1

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0
VMODE mode 0 {fast*vdd}

* reference line
VREFS vrefs 0 1.0
* The reference's own noise is common to every column, so its line is noiseless here.
RREF vrefs vref 500 noisy=0
CREF vref 0 5p

* pixel column, the noise input, its 5 kOhm noiseless
VSRC vsrc 0 dc 2.0 ac 1
RSF vsrc vin 5k noisy=0

* amplifier, RST low, and ADC load
XDUT vdd vss vin vref vout vss mode aalca
* 100 GOhm across Cf sets the DC point of the open reset switch
RDC xdut.xamp.inn vout 100g noisy=0
CL vout vss 1p

.control
* One sweep for both bands: bench/noise_sum.py integrates it and cuts the 2.5 MHz edge itself.
noise v(vout) vsrc dec 50 1k 10meg 1
print all > noise_parts.txt

* densities for bench/noise_sum.py
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat inoise_spectrum onoise_spectrum
.endc
.end
