* ==============================================================================
* cp_bias.spice -- reference mirror and cascode bias
* ==============================================================================

.subckt cp_bias VDD VSS EN IREF VBN VCN VCP VPB VNB

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------
XinvN  enb   EN    VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XinvP  enb   EN    VDD   VDD  sg13_lv_pmos w=2u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Reference leg
* ------------------------------------------------------------------------------
* Unit copies of the core N source and cascode, with the same finger width,
* because the sg13_lv threshold depends strongly on it. The reference cascode
* is in triode except at ss_cold, because its drain sits at one VGS of the
* source. A core unit then carries 0.5 % (ss_cold) to 5.0 % (ff_hot) more
* than IREF (operating point of the mismatch bench, OUT = 0.55 V).
XrefS  nref  IREF  VSS   VSS  sg13_lv_nmos w=24u  l=2.5u  ng=2  ; N source unit, gm/ID 18 at 10 uA
XrefC  IREF  VCN   nref  VSS  sg13_lv_nmos w=20u  l=0.5u  ng=2  ; N cascode unit

* VBN line pass switch
XpassN VBN   EN    IREF  VSS  sg13_lv_nmos w=4u   l=0.13u ng=1  ; 230 to 580 Ohm over corners

* ------------------------------------------------------------------------------
* PMOS bias line VPB
* ------------------------------------------------------------------------------
* The sink is left without a cascode so that the bias starts from VBN alone,
* at the cost of a VDS of 0.6 to 0.9 V against 0.2 V in the core. The VPB,
* VNB and VCN legs therefore carry 12.3 to 13.9 uA over corners and the VCP
* leg 11.6 to 13.0 uA, not one core unit, and the amplifiers are sized
* against those currents.
XpbS   VPB   VBN   VSS   VSS  sg13_lv_nmos w=24u  l=2.5u  ng=2  ; N source unit, 12.9 uA at tt
XpbD   VPB   VPB   VDD   VDD  sg13_lv_pmos w=16u  l=1u    ng=1  ; VPB reference diode, gm/ID 12.2 at tt

* ------------------------------------------------------------------------------
* NMOS bias line VNB
* ------------------------------------------------------------------------------
XnbP   VNB   VPB   VDD   VDD  sg13_lv_pmos w=16u  l=1u    ng=1  ; VPB unit, 13.2 uA at tt
XnbD   VNB   VNB   VSS   VSS  sg13_lv_nmos w=4u   l=1u    ng=1  ; VNB reference diode, gm/ID 12.0 at tt

* ------------------------------------------------------------------------------
* N cascode bias VCN
* ------------------------------------------------------------------------------
* A unit cascode diode sits on the leg current times R, so the core N source
* VDS is the drop across the resistor and the cascode body effect is copied.
* The drop is
* kept near constant over corners on purpose. VDSAT of source and cascode both
* rise when hot, and a split that tracked one of them would starve the other.
XcnP   VCN   VPB   VDD   VDD  sg13_lv_pmos w=16u  l=1u    ng=1  ; VPB unit, 13.1 uA at tt
XcnC   VCN   VCN   ncn   VSS  sg13_lv_nmos w=20u  l=0.5u  ng=2  ; N cascode unit
XcnR   ncn   VSS   VSS        rppd         w=1u   l=56u   b=0   ; 56 squares, N source VDS 0.19 to 0.20 V

* ------------------------------------------------------------------------------
* P cascode bias VCP
* ------------------------------------------------------------------------------
XcpR   VDD   pcp   VSS        rppd         w=1u   l=62u   b=0   ; 62 squares, P source VSD 0.20 to 0.21 V
XcpC   VCP   VCP   pcp   VDD  sg13_lv_pmos w=32u  l=0.4u  ng=4  ; P cascode unit
XcpS   VCP   VBN   VSS   VSS  sg13_lv_nmos w=24u  l=2.5u  ng=2  ; N source unit, 12.2 uA at tt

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
