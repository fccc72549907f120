* ---------------------------------------------------------------------------
* noise_resistor_stub.spice: stand-in amplifier of known noise
* ---------------------------------------------------------------------------
* noise_resistor_stub: a stand-in for aalca whose input-referred noise is known (design review DR2 test)
* A 10 kOhm resistor (the only noisy element) from VIN to an unloaded node inn, and an ideal gain of -4 to
* VOUT. The bench's 5 kOhm carries no current, so the input-referred noise at the bench's source is the
* resistor's alone: sqrt(4 k T R B), 40.71 uV over 1 kHz-10 MHz and 20.35 uV over 1 kHz-2.5 MHz at 27 C.
* The inner subcircuit keeps the node name xamp.inn that the noise bench ties its 100 GOhm to.
.subckt aalca VDD VSS VIN VREF VOUT RST MODE
xamp VIN VOUT stub_amp
.ends aalca
.subckt stub_amp VIN VOUT
rknown VIN inn 10k
rleak inn 0 1e15 noisy=0
eamp VOUT 0 inn 0 -4
.ends stub_amp
