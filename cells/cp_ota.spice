* ==============================================================================
* cp_ota.spice -- replica servo amplifier with VBP clamp
* ==============================================================================
* VPB and VNB carry one core source unit, 10.0 to 10.6 uA over corners, and
* every ratio below is set against that.

.subckt cp_ota VDD VSS EN INP INN OUT VPB VNB

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
xeninvn  enb      EN       VSS      VSS  sg13_lv_nmos w=1u    l=0.13u
xeninvp  enb      EN       VDD      VDD  sg13_lv_pmos w=2u    l=0.13u
xoffout  OUT      EN       VDD      VDD  sg13_lv_pmos w=2u    l=0.13u

* ------------------------------------------------------------------------------
* Input pairs
* ------------------------------------------------------------------------------
* Long devices in weak inversion, so one pair or both conduct from 0.35 to
* 0.75 V at ss_cold and 1.14 V. Gm1 was 198 to 300 uS there with 13 uA tails
* (lowest at 0.75 V). The servo unity-gain frequency with 10 uA tails is 5.0
* to 7.6 MHz (stability bench).
xinn1    foldp1   INP      tailn    VSS  sg13_lv_nmos w=20u   l=1u  ng=2
xinn2    foldp2   INN      tailn    VSS  sg13_lv_nmos w=20u   l=1u  ng=2
xinp1    foldn1   INP      tailp    VDD  sg13_lv_pmos w=40u   l=1u  ng=4
xinp2    foldn2   INN      tailp    VDD  sg13_lv_pmos w=40u   l=1u  ng=4

* tails, one bias unit each
xtailn   tailn    VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtailp   tailp    VPB      VDD      VDD  sg13_lv_pmos w=16u   l=1u

* ------------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------------
* top sources, one VPB unit each, VSD 0.24 to 0.28 V against VDSAT 0.13 to 0.18 V
xtop1    foldp1   VPB      VDD      VDD  sg13_lv_pmos w=16u   l=1u
xtop2    foldp2   VPB      VDD      VDD  sg13_lv_pmos w=16u   l=1u

* cascodes at 5 uA in weak inversion, so VBP reaches 0.92 V at ff_hot
xcasp1   mirror   cascp    foldp1   VDD  sg13_lv_pmos w=32u   l=0.5u  ng=4
xcasp2   OUT      cascp    foldp2   VDD  sg13_lv_pmos w=32u   l=0.5u  ng=4
xcasn1   mirror   cascn    foldn1   VSS  sg13_lv_nmos w=16u   l=0.5u  ng=4
xcasn2   OUT      cascn    foldn2   VSS  sg13_lv_nmos w=16u   l=0.5u  ng=4

* bottom mirror at low gm/ID for noise, VDS - VDSAT 0.06 V at ff_hot
xbot1    foldn1   mirror   VSS      VSS  sg13_lv_nmos w=6u    l=3u
xbot2    foldn2   mirror   VSS      VSS  sg13_lv_nmos w=6u    l=3u

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* Each leg takes 5.4 to 7.4 uA from a bias unit at L = 2 um. A resistor in
* series with a cascode replica sets the drop across the source below it,
* and both resistors are 1.3 times their length on 13 uA lines.
xcpsink  cascp    VNB      VSS      VSS  sg13_lv_nmos w=4u    l=2u
xcpdiode cascp    cascp    cpres    VDD  sg13_lv_pmos w=32u   l=0.5u  ng=4
xcpres   VDD      cpres    VSS           rppd         w=0.5u  l=64u

xcnsrc   cascn    VPB      VDD      VDD  sg13_lv_pmos w=16u   l=2u
xcnres   cascn    cnres    VSS           rppd         w=0.5u  l=140u
xcndiode cnres    cnres    VSS      VSS  sg13_lv_nmos w=16u   l=0.5u  ng=4

* ------------------------------------------------------------------------------
* VBP clamp
* ------------------------------------------------------------------------------
* Each sense device is half a P source unit on VBP, in the unit's own 8 um
* fingers, so it carries 5 % of IUP. The low side trips at 64 % (ff_hot)
* to 85 % (ss_cold) of nominal (ref 3.3 to 4.4 uA from VNB at L = 5.4 um).
* The high side reference was shortened from 2 um with the line current, to
* trip near 130 %. Its output still carries 0.3 nA (tt) to 31 nA (ff_hot)
* inside the window. The high mirror is long because at L = 1 um it ran 35 %
* over its diode at ff_hot and held the clamp half on.
xlowsns  lowsrc   OUT      VDD      VDD  sg13_lv_pmos w=8u    l=0.6u
xlowcas  lowcmp   cascp    lowsrc   VDD  sg13_lv_pmos w=32u   l=0.5u  ng=4
xlowref  lowcmp   VNB      VSS      VSS  sg13_lv_nmos w=4u    l=5.4u
xlowclp  VSS      lowcmp   OUT      VDD  sg13_lv_pmos w=20u   l=1u  ng=2
xlowoff  lowcmp   EN       VDD      VDD  sg13_lv_pmos w=1u    l=0.13u

xhighsns highsrc  OUT      VDD      VDD  sg13_lv_pmos w=8u    l=0.6u
xhighcas highdio  cascp    highsrc  VDD  sg13_lv_pmos w=32u   l=0.5u  ng=4
xhighdio highdio  highdio  VSS      VSS  sg13_lv_nmos w=4u    l=4u
xhighmir highcmp  highdio  VSS      VSS  sg13_lv_nmos w=4u    l=4u
xhighref highcmp  VPB      VDD      VDD  sg13_lv_pmos w=16u   l=1.4u
xhighclp OUT      highcmp  VDD      VDD  sg13_lv_pmos w=8u    l=0.5u
xhighoff highcmp  EN       VDD      VDD  sg13_lv_pmos w=1u    l=0.13u

* ------------------------------------------------------------------------------
* Enable preset
* ------------------------------------------------------------------------------
* For about 0.5 us after EN rises, OUT is tied to a P source unit diode
* carrying one core unit (a VNB unit), so VBP starts at its nominal value.
xtmrsrc  timer    VPB      VDD      VDD  sg13_lv_pmos w=2.1u  l=1u
xtmrrst  timer    enb      VSS      VSS  sg13_lv_nmos w=1u    l=0.13u
xtmrcap  timer    VSS      cap_cmim w=26u l=26u

* preset = EN and not timer
xnorp1   norm     timer    VDD      VDD  sg13_lv_pmos w=2u    l=0.13u
xnorp2   preset   enb      norm     VDD  sg13_lv_pmos w=2u    l=0.13u
xnorn1   preset   timer    VSS      VSS  sg13_lv_nmos w=1u    l=0.13u
xnorn2   preset   enb      VSS      VSS  sg13_lv_nmos w=1u    l=0.13u
xprinvn  presetb  preset   VSS      VSS  sg13_lv_nmos w=1u    l=0.13u
xprinvp  presetb  preset   VDD      VDD  sg13_lv_pmos w=2u    l=0.13u

xprdiode prdiode  prdiode  VDD      VDD  sg13_lv_pmos w=16u   l=0.6u  ng=2
xprsink  prsink   VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xprsw    prdiode  preset   prsink   VSS  sg13_lv_nmos w=2u    l=0.13u
xprtgn   OUT      preset   prdiode  VSS  sg13_lv_nmos w=2u    l=0.13u
xprtgp   OUT      presetb  prdiode  VDD  sg13_lv_pmos w=4u    l=0.13u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xwfp1    foldp1   VSS      cparasitic c=5f
xwfp2    foldp2   VSS      cparasitic c=5f
xwfn1    foldn1   VSS      cparasitic c=5f
xwfn2    foldn2   VSS      cparasitic c=5f
xwmir    mirror   VSS      cparasitic c=5f
xwout    OUT      VSS      cparasitic c=10f
xwinp    INP      VSS      cparasitic c=5f
xwinn    INN      VSS      cparasitic c=5f

.ends cp_ota
