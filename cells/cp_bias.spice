* ==============================================================================
* cp_bias.spice -- reference mirror and cascode bias
* ==============================================================================

.subckt cp_bias VDD VSS EN IREF REFGATE VBN VCN VCP VPB VNB

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------
XinvN  enb   EN    VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XinvP  enb   EN    VDD   VDD  sg13_lv_pmos w=2u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Reference leg
* ------------------------------------------------------------------------------
* Unit copies of the core N source and cascode, with the same finger width,
* because the sg13_lv threshold depends strongly on it. The follower lifts
* IREF one VGS above VBN, so the reference cascode stays saturated like the
* core cascode and both source drains sit at the same voltage.
XrefS  nref  VBN   VSS   VSS  sg13_lv_nmos w=24u  l=2.5u  ng=2  ; N source unit
XrefC  IREF  VCN   nref  VSS  sg13_lv_nmos w=20u  l=0.5u  ng=2  ; N cascode unit

* VBN follower into two diode-connected source units
XrefF  VDD   REFGATE VBN VSS  sg13_lv_nmos w=20u  l=2u    ng=2  ; 19.6 to 22.2 uA, IREF 0.38 to 0.70 V
XfolA  VBN   VBN   VSS   VSS  sg13_lv_nmos w=24u  l=2.5u  ng=2  ; follower sink
XfolB  VBN   VBN   VSS   VSS  sg13_lv_nmos w=24u  l=2.5u  ng=2  ; follower sink

* The reference loop drives about 6.8 pF of core gates on VBN through the
* follower. The capacitor keeps IREF the dominant pole, for a phase margin
* of 73.7 to 76.4 deg at 2.5 to 3.7 MHz (stability bench, four corners).
XrefK  IREF  VSS   cap_cmim     w=40u  l=40u                    ; 2.4 pF

* ------------------------------------------------------------------------------
* PMOS bias line VPB
* ------------------------------------------------------------------------------
* Every N sink below is a source unit under a cascode unit on VCN, so it
* carries one core unit. The VPB, VNB, VCN and VCP legs carry 10.0 to
* 10.6 uA over the four corners, the reference leg 10.04 to 10.09 uA (DC
* operating point of cp_top with OUT held at 0.55 V and DN on, schematic).
* The VNB and VCN legs run highest, at ff_hot, because their PMOS copies
* sit at a larger VSD than the VPB diode.
XpbS   npb   VBN   VSS   VSS  sg13_lv_nmos w=24u  l=2.5u  ng=2  ; N source unit
XpbC   VPB   VCN   npb   VSS  sg13_lv_nmos w=20u  l=0.5u  ng=2  ; N cascode unit
XpbD   VPB   VPB   VDD   VDD  sg13_lv_pmos w=16u  l=1u    ng=1  ; VPB reference diode

* Start-up. While VCN is low the reference cascode is off, IREF rises to
* the supply, and this device feeds the VCN leg from the VPB diode. Once
* the bias runs, IREF sits within 0.25 V of VCN and the device carries 0.04
* to 3.1 nA (same operating point).
XsupN  VPB   REFGATE VCN VSS  sg13_lv_nmos w=0.5u l=0.5u  ng=1

* ------------------------------------------------------------------------------
* NMOS bias line VNB
* ------------------------------------------------------------------------------
XnbP   VNB   VPB   VDD   VDD  sg13_lv_pmos w=16u  l=1u    ng=1  ; VPB unit
XnbD   VNB   VNB   VSS   VSS  sg13_lv_nmos w=4u   l=1u    ng=1  ; VNB reference diode

* ------------------------------------------------------------------------------
* N cascode bias VCN
* ------------------------------------------------------------------------------
* A unit cascode diode over a triode device sets the core N source VDS.
* Only 194 to 210 mV keeps 30 mV on both the core source and cascode at
* ss_hot (scratch DC runs of cp_top at OUT = 0.4 V, schematic). The triode
* drop tracks the source VDSAT over temperature and, at L = 1 um, moves by
* under 4 % between ss and ff at 105 C, while a drop across rppd moves by
* 22 % over its corners.
XcnP   VCN   VPB   VDD   VDD  sg13_lv_pmos w=16u  l=1u    ng=1  ; VPB unit
XcnC   VCN   VCN   ncn   VSS  sg13_lv_nmos w=20u  l=0.5u  ng=2  ; N cascode unit
XcnT   ncn   VCN   VSS   VSS  sg13_lv_nmos w=2u   l=1u    ng=1  ; triode, 151 to 208 mV

* ------------------------------------------------------------------------------
* P cascode bias VCP
* ------------------------------------------------------------------------------
* The P window is wider (197 to 234 mV at ss_hot, same runs at OUT =
* 0.7 V), so a triode device takes most of the drop and a short resistor
* the rest.
XcpT   pct   VCP   VDD   VDD  sg13_lv_pmos w=8.5u l=2u    ng=1  ; triode, 130 to 178 mV
XcpR   pct   pcp   VSS        rppd         w=1u   l=15u   b=0   ; 15 squares, P source VSD 173 to 221 mV
XcpC   VCP   VCP   pcp   VDD  sg13_lv_pmos w=32u  l=0.4u  ng=4  ; P cascode unit
XcpK   VCP   VCN   ncp   VSS  sg13_lv_nmos w=20u  l=0.5u  ng=2  ; N cascode unit
XcpS   ncp   VBN   VSS   VSS  sg13_lv_nmos w=24u  l=2.5u  ng=2  ; N source unit

* ------------------------------------------------------------------------------
* Enable gating
* ------------------------------------------------------------------------------
* IREF is grounded while disabled because the bench source has nowhere else
* to go once the reference cascode is off.
XoffBN VBN   enb   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XoffRF IREF  enb   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XoffCN VCN   enb   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XoffNB VNB   enb   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XoffCP VCP   EN    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XoffPB VPB   EN    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1

.ends cp_bias
