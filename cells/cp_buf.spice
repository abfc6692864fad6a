* ==============================================================================
* cp_buf.spice -- class-AB follower holding the dummy node
* ==============================================================================

.subckt cp_buf VDD VSS EN INP INN OUT VPB VNB

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
xeninvn  enb      EN       VSS      VSS  sg13_lv_nmos w=1u    l=0.13u
xeninvp  enb      EN       VDD      VDD  sg13_lv_pmos w=2u    l=0.13u
xoffcm   cm       EN       VDD      VDD  sg13_lv_pmos w=1u    l=0.13u
xoffng   ngate    enb      VSS      VSS  sg13_lv_nmos w=1u    l=0.13u

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
xinp     dp       INP      tail     VSS  sg13_lv_nmos w=80u   l=1u    ng=8
xinn     dn       INN      tail     VSS  sg13_lv_nmos w=80u   l=1u    ng=8

xtail1   tail     VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtail2   tail     VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtail3   tail     VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtail4   tail     VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u

* ------------------------------------------------------------------------------
* Load with resistive common-mode feedback
* ------------------------------------------------------------------------------
xlp1     dp       cm       VDD      VDD  sg13_lv_pmos w=4u    l=0.25u
xlp2     dp       cm       VDD      VDD  sg13_lv_pmos w=4u    l=0.25u
xln1     dn       cm       VDD      VDD  sg13_lv_pmos w=4u    l=0.25u
xln2     dn       cm       VDD      VDD  sg13_lv_pmos w=4u    l=0.25u
xrp      dp       cm       VSS           rppd         w=0.5u  l=32u
xrn      dn       cm       VSS           rppd         w=0.5u  l=32u

* ------------------------------------------------------------------------------
* Push-pull output
* ------------------------------------------------------------------------------
xop1     OUT      dp       VDD      VDD  sg13_lv_pmos w=4u    l=0.25u
xop2     OUT      dp       VDD      VDD  sg13_lv_pmos w=4u    l=0.25u
xop3     OUT      dp       VDD      VDD  sg13_lv_pmos w=4u    l=0.25u

xsp      ngate    dn       VDD      VDD  sg13_lv_pmos w=4u    l=0.25u
xsd      ngate    ngate    VSS      VSS  sg13_lv_nmos w=2u    l=0.25u
xon1     OUT      ngate    VSS      VSS  sg13_lv_nmos w=2u    l=0.25u
xon2     OUT      ngate    VSS      VSS  sg13_lv_nmos w=2u    l=0.25u
xon3     OUT      ngate    VSS      VSS  sg13_lv_nmos w=2u    l=0.25u

* ------------------------------------------------------------------------------
* Dummy node capacitor
* ------------------------------------------------------------------------------
xcdum    OUT      VSS      cap_cmim w=81.6u l=81.6u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xwdp     dp       VSS      cparasitic c=5f
xwdn     dn       VSS      cparasitic c=5f
xwcm     cm       VSS      cparasitic c=5f
xwng     ngate    VSS      cparasitic c=5f

.ends cp_buf
