* AALCA column readout amplifier: the two SPICE levels above the four xschem leaves.
* aalca_amp wires the leaves as the architecture's block diagram draws them; it keeps the op-amp's output
* (OA) apart from the feedback network's output (VOUT) so that the stability bench can put Tian's probe
* between them. aalca, the product, joins OA and VOUT.
* Leaf ports (the architecture, "Cells and ports"):
*   aalca_bias VDD VSS MODE VPB
*   aalca_ota  VDD VSS INP INN OUT N1 VPB
*   aalca_comp VDD VSS N1 OUT VPB
*   aalca_fb   VDD VSS VIN INN OUT RST

.subckt aalca_amp VDD VSS VIN VREF OA VOUT RST MODE
* bias: beta-multiplier; MODE high gives 10 uA into the VPB diode, MODE low 2.5 uA
xbias VDD VSS MODE VPB aalca_bias
* op-amp core: INP on the reference, INN from the feedback network, OA its output, N1 its first stage
xota VDD VSS VREF INN OA N1 VPB aalca_ota
* lead compensation from N1 to OA, its nulling resistor held at (1/gm6)(1 + CL/Cc) by a replica
xcomp VDD VSS N1 OA VPB aalca_comp
* Cin 2 pF from VIN, Cf 0.5 pF to VOUT, reset switch across Cf
xfb VDD VSS VIN INN VOUT RST aalca_fb
.ends aalca_amp

.subckt aalca VDD VSS VIN VREF VOUT RST MODE
xamp VDD VSS VIN VREF VOUT VOUT RST MODE aalca_amp
.ends aalca
