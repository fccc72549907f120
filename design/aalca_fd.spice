* ---------------------------------------------------------------------------
* aalca_fd.spice: the fully differential amplifier and its wrapper
* ---------------------------------------------------------------------------
* aalca_fd_amp keeps each op-amp output (OAP, OAN) apart from its feedback
* output (VOUTP, VOUTN) for Tian's probes; aalca_fd joins them. The CMFB senses
* VOUTP and VOUTN, past the probes, so that they break the common-mode loop too.
* The leaves connect by position.

.subckt aalca_fd_amp VDD VSS VINP VINN VCM OAP OAN VOUTP VOUTN RST MODE
* bias
xbias  VDD VSS MODE VPB aalca_bias
* op-amp core
xota   VDD VSS INP INN OAP OAN N1P N1N VPB VCMC SENSE aalca_fd_ota
* lead compensation, one a side
xcompp VDD VSS N1P OAP VPB aalca_comp
xcompn VDD VSS N1N OAN VPB aalca_comp
* feedback networks and reset switches
xfbp   VDD VSS VINP INN VOUTP RST aalca_fb
xfbn   VDD VSS VINN INP VOUTN RST aalca_fb
* common-mode feedback
xcmfb  VDD VSS VOUTP VOUTN VCM VCMC VPB SENSE aalca_cmfb

* routes between the leaves
* Not drawn: estimates at 0.15 fF/um for the leaves placed side by side, the two
* halves mirrored about the op-amp's axis.
CR1  N1P   VSS 5f     $ 30 um, op-amp to Mz
CR2  N1N   VSS 5f
CR3  OAP   VSS 8f     $ 50 um, op-amp to Cc and the output pin
CR4  OAN   VSS 8f
CR5  INN   VSS 8f     $ 50 um, pair gates to the feedback networks
CR6  INP   VSS 8f
CR7  VPB   VSS 40f    $ 270 um, bias to the core, both replicas and the CMFB
CR8  VCMC  VSS 8f     $ 50 um, CMFB diode to the controlled loads
CR9  SENSE VSS 8f     $ 50 um, CMFB to the clamp
CR10 VOUTP VSS 5f     $ 30 um, output pin to the sense resistor
CR11 VOUTN VSS 5f
CR12 VCM   VSS 10f    $ 70 um, pin to the error pair
.ends aalca_fd_amp

.subckt aalca_fd VDD VSS VINP VINN VCM VOUTP VOUTN RST MODE
xamp VDD VSS VINP VINN VCM VOUTP VOUTN VOUTP VOUTN RST MODE aalca_fd_amp
.ends aalca_fd
