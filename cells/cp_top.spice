* ==============================================================================
* cp_top.spice -- charge pump top level
* ==============================================================================
* The loop filter is not part of the top level: it is placed beside the VCO
* and connects to OUT.

.subckt cp_top VDD VSS EN IREF UP DN OUT

xbias  VDD VSS EN IREF IREF VBN VCN VCP VPB VNB               cp_bias
xdrv   VDD VSS EN UP DN UPN UPD DNO DND                       cp_drv
xcore  VDD VSS VBP VBN VCP VCN UPN UPD DNO DND OUT DUM REP   cp_core
xota   VDD VSS EN REP OUT VBP VPB VNB                         cp_ota
xbuf   VDD VSS EN OUT DUM DUM VPB VNB                         cp_buf

xcomp  VBP REP VSS                                           cp_comp

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Bias lines run the length of the core, about 300 um each.
xwvcn  VCN VSS cparasitic c=30f
xwvcp  VCP VSS cparasitic c=30f
xwvpb  VPB VSS cparasitic c=20f
xwvnb  VNB VSS cparasitic c=20f

.ends cp_top

* ------------------------------------------------------------------------------
* Servo compensation
* ------------------------------------------------------------------------------
* Cc of 5 pF from REP to VBP gives a servo unity-gain frequency of 5.7 to
* 9.1 MHz over corners and window. Rz of about 1.4 kOhm, above 1/gm2 of the
* ten replica P sources (570 Ohm), moves the zero into the left half-plane.
* The stability bench places the same network on the replica side of its
* probe.

.subckt cp_comp VBP REP VSS
xcc    VBP   ccmid cap_cmim w=57.7u l=57.7u
xrz    ccmid REP   VSS      rppd w=2u l=11u
.ends cp_comp
