* ---------------------------------------------------------------------------
* known.spice: stand-in aalca_fb with known capacitors and switch
* ---------------------------------------------------------------------------
* Cin 2.1 pF, Cf 0.5 pF, and a switch that conducts in proportion to RST: open at 0 V, 1.2 kOhm at 3.3 V.
.subckt aalca_fb VDD VSS VIN INN OUT RST
CIN  VIN INN 2.1p
CF   OUT INN 0.5p
BRON OUT INN I = V(RST, VSS) / 3.3 * V(OUT, INN) / 1.2k
.ends aalca_fb
