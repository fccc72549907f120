* ---------------------------------------------------------------------------
* aalca.spice: the amplifier and its product wrapper
* ---------------------------------------------------------------------------
* aalca_amp keeps the op-amp output OA apart from the feedback output VOUT, so
* that the stability bench can put Tian's probe between them; aalca joins them.
* The leaves connect by position: their port order is checked by the tests.

.subckt aalca_amp VDD VSS VIN VREF OA VOUT RST MODE
* bias
xbias VDD VSS MODE VPB aalca_bias
* op-amp core
xota  VDD VSS VREF INN OA N1 VPB aalca_ota
* lead compensation
xcomp VDD VSS N1 OA VPB aalca_comp
* feedback network and reset switch
xfb   VDD VSS VIN INN VOUT RST aalca_fb

* routes between the leaves
* Not drawn: estimates at 0.15 fF/um for the leaves placed side by side. The drawn leaves' own wiring
* comes from their extraction.
CR1 N1  VSS 5f     $ 30 um, op-amp to Mz
CR2 OA  VSS 8f     $ 50 um, op-amp to Cc and the output pin
CR3 INN VSS 8f     $ 50 um, pair gates to the feedback network
CR4 VPB VSS 30f    $ 200 um, bias to M5, M7 and M8
.ends aalca_amp

.subckt aalca VDD VSS VIN VREF VOUT RST MODE
xamp VDD VSS VIN VREF VOUT VOUT RST MODE aalca_amp
.ends aalca
