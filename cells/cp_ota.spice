* ==============================================================================
* cp_ota.spice -- replica servo amplifier with VBP clamp
* ==============================================================================
* OUT drives VBP, so it must reach VDD - VSG of the P sources at every corner
* (0.6 to 0.96 V). That is why the top current sources run at moderate gm/ID
* and the low-gm/ID devices are placed in the bottom mirror.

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
* 0.75 V at ss_cold and 1.14 V. 5 uA each: gm/ID 25 (n) and 22 (p) at tt.
xinn1    foldp1   INP      tailn    VSS  sg13_lv_nmos w=20u   l=1u  ng=2
xinn2    foldp2   INN      tailn    VSS  sg13_lv_nmos w=20u   l=1u  ng=2
xinp1    foldn1   INP      tailp    VDD  sg13_lv_pmos w=40u   l=1u  ng=4
xinp2    foldn2   INN      tailp    VDD  sg13_lv_pmos w=40u   l=1u  ng=4

* tails, one reference unit each (10 uA)
xtailn   tailn    VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtailp   tailp    VPB      VDD      VDD  sg13_lv_pmos w=16u   l=1u

* ------------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------------
* top sources, one VPB unit each (10 uA), VSD held near 0.17 V by cascp
xtop1    foldp1   VPB      VDD      VDD  sg13_lv_pmos w=16u   l=1u
xtop2    foldp2   VPB      VDD      VDD  sg13_lv_pmos w=16u   l=1u

* 5 uA cascodes at gm/ID about 20 keep VSDSAT near 0.1 V
xcasp1   mirror   cascp    foldp1   VDD  sg13_lv_pmos w=8u    l=0.5u
xcasp2   OUT      cascp    foldp2   VDD  sg13_lv_pmos w=8u    l=0.5u
xcasn1   mirror   cascn    foldn1   VSS  sg13_lv_nmos w=4u    l=0.5u
xcasn2   OUT      cascn    foldn2   VSS  sg13_lv_nmos w=4u    l=0.5u

* bottom mirror, 10 uA each at gm/ID about 7 (W/L 1, long L) for low noise
xbot1    foldn1   mirror   VSS      VSS  sg13_lv_nmos w=3u    l=3u
xbot2    foldn2   mirror   VSS      VSS  sg13_lv_nmos w=3u    l=3u

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* Each leg is half a reference unit (5 uA). A resistor in series with a
* cascode replica sets the drop across the source below it, and the drop
* tracks the reference current rather than the thresholds.
xcpsink  cascp    VNB      VSS      VSS  sg13_lv_nmos w=2u    l=1u
xcpdiode cascp    cascp    cpres    VDD  sg13_lv_pmos w=8u    l=0.5u
xcpres   VDD      cpres    VSS           rppd         w=0.5u  l=63u

xcnsrc   cascn    VPB      VDD      VDD  sg13_lv_pmos w=8u    l=1u
xcnres   cascn    cnres    VSS           rppd         w=0.5u  l=124u
xcndiode cnres    cnres    VSS      VSS  sg13_lv_nmos w=4u    l=0.5u

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
* Cc 5 pF puts the unity-gain frequency at 5 MHz with one pair conducting
* at ss_hot. Rz of about 1.5 kOhm, above 1/gm of the replica P source, moves
* the zero into the left half-plane.
xcc      OUT      ccmid    cap_cmim w=57.7u l=57.7u
xrz      ccmid    INP      VSS           rppd         w=2u    l=11u

* ------------------------------------------------------------------------------
* VBP clamp
* ------------------------------------------------------------------------------
* Each sense device is a P source unit on VBP, cascoded to the core's VSD of
* about 0.2 V, so it carries 10 % of IUP. Its current is compared with 80 %
* and 125 % of a reference unit, so the clamp levels track the P sources over
* process and temperature.
xlowsns  lowsrc   OUT      VDD      VDD  sg13_lv_pmos w=16u   l=0.6u
xlowcas  lowcmp   cascp    lowsrc   VDD  sg13_lv_pmos w=16u   l=0.5u
xlowref  lowcmp   VNB      VSS      VSS  sg13_lv_nmos w=3.2u  l=1u
xlowclp  VSS      lowcmp   OUT      VDD  sg13_lv_pmos w=20u   l=1u  ng=2
xlowoff  lowcmp   EN       VDD      VDD  sg13_lv_pmos w=1u    l=0.13u

xhighsns highsrc  OUT      VDD      VDD  sg13_lv_pmos w=16u   l=0.6u
xhighcas highdio  cascp    highsrc  VDD  sg13_lv_pmos w=16u   l=0.5u
xhighdio highdio  highdio  VSS      VSS  sg13_lv_nmos w=4u    l=1u
xhighmir highcmp  highdio  VSS      VSS  sg13_lv_nmos w=4u    l=1u
xhighref highcmp  VPB      VDD      VDD  sg13_lv_pmos w=20u   l=1u
xhighclp OUT      highcmp  VDD      VDD  sg13_lv_pmos w=8u    l=0.5u
xhighoff highcmp  EN       VDD      VDD  sg13_lv_pmos w=1u    l=0.13u

* ------------------------------------------------------------------------------
* Enable preset
* ------------------------------------------------------------------------------
* For about 0.5 us after EN rises, OUT is tied to a P source unit diode
* carrying one reference unit, so VBP starts at its nominal value.
xtmrsrc  timer    VPB      VDD      VDD  sg13_lv_pmos w=1.6u  l=1u
xtmrrst  timer    enb      VSS      VSS  sg13_lv_nmos w=1u    l=0.13u
xtmrcap  timer    VSS      cap_cmim w=26u l=26u

* preset = EN and not timer
xnorp1   norm     timer    VDD      VDD  sg13_lv_pmos w=2u    l=0.13u
xnorp2   preset   enb      norm     VDD  sg13_lv_pmos w=2u    l=0.13u
xnorn1   preset   timer    VSS      VSS  sg13_lv_nmos w=1u    l=0.13u
xnorn2   preset   enb      VSS      VSS  sg13_lv_nmos w=1u    l=0.13u
xprinvn  presetb  preset   VSS      VSS  sg13_lv_nmos w=1u    l=0.13u
xprinvp  presetb  preset   VDD      VDD  sg13_lv_pmos w=2u    l=0.13u

xprdiode prdiode  prdiode  VDD      VDD  sg13_lv_pmos w=16u   l=0.6u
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
