* noise: AALCA's input-referred noise, amplify phase (reset switch open), an estimate without reset kT/C
* ngspice's input-referred density at the pixel column source (vsrc), integrated by bench/noise_sum.py over
* 1 kHz-10 MHz (vn_in_uv, the fast-mode row) and 1 kHz-2.5 MHz (vn_in_slow_uv, the slow-mode row), in uV rms
* (design review DR2: the judged figure is ngspice's input-referred density, not the output divided by the
* gain). The bench's 5 kOhm and the 100 GOhm across Cf that fixes the operating point are noiseless.
* The deck writes the densities (noise_density.dat) and ngspice's summary of each device's share of the
* output noise (noise_parts.txt); noise_sum.py prints the figures and the largest shares (DR11).
.include design/aalca.spice
.param fast=1

VDD vdd 0 {vdd}
VSS vss 0 0
VMODE mode 0 {fast*vdd}
VREF vref 0 1.0
VSRC vsrc 0 dc 2.0 ac 1
RSF vsrc vin 5k noisy=0
XDUT vdd vss vin vref vout vss mode aalca
RDC xdut.xamp.inn vout 100g noisy=0
CL vout vss 1p

.control
noise v(vout) vsrc dec 50 1k 10meg 1
print all > noise_parts.txt
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat inoise_spectrum onoise_spectrum
.endc
.end
