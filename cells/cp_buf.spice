* ==============================================================================
* cp_buf.spice -- class-AB follower holding the dummy node
* ==============================================================================

.subckt cp_buf VDD VSS EN INP INN OUT VPB VNB

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
* The tail and bias legs rely on cp_bias holding VNB at VSS and VPB at VDD
* while disabled. The pull-ups and pull-downs below keep every other gate off.
xeninvn  enb      EN       VSS      VSS  sg13_lv_nmos w=1u    l=0.13u
xeninvp  enb      EN       VDD      VDD  sg13_lv_pmos w=2u    l=0.13u
xoffcm   cm       EN       VDD      VDD  sg13_lv_pmos w=1u    l=0.13u
xoffcp   vcp      EN       VDD      VDD  sg13_lv_pmos w=1u    l=0.13u
xoffcn   vcn      enb      VSS      VSS  sg13_lv_nmos w=1u    l=0.13u
xoffng   ngate    enb      VSS      VSS  sg13_lv_nmos w=1u    l=0.13u

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* Long devices keep the pair conducting from 0.35 to 0.75 V at ss_cold. Their
* drains set the second pole at dp and dn, so they stay narrow. 48 uA each at
* tt, gm/ID 14.5.
xinp     dp       INP      tail     VSS  sg13_lv_nmos w=24u   l=1u    ng=3
xinn     dn       INN      tail     VSS  sg13_lv_nmos w=24u   l=1u    ng=3

* tail, ten VNB units (95 uA at tt, 86 to 106 uA over corners)
xtail1   tail     VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtail2   tail     VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtail3   tail     VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtail4   tail     VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtail5   tail     VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtail6   tail     VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtail7   tail     VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtail8   tail     VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtail9   tail     VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtail10  tail     VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u

* ------------------------------------------------------------------------------
* Cascoded load with resistive common-mode feedback
* ------------------------------------------------------------------------------
* Each load unit carries 17 uA at tt (the input pair and the servo's
* injection pair together) and sits on the same cascode as the output units,
* so the P output copies the load without a DIBL error. Short units keep the
* gate load on dp small, because dp sets the second pole.
xlp1     up       cm       VDD      VDD  sg13_lv_pmos w=4u    l=0.13u
xlp2     up       cm       VDD      VDD  sg13_lv_pmos w=4u    l=0.13u
xlp3     up       cm       VDD      VDD  sg13_lv_pmos w=4u    l=0.13u
xlp4     up       cm       VDD      VDD  sg13_lv_pmos w=4u    l=0.13u
xlcp1    dp       vcp      up       VDD  sg13_lv_pmos w=4u    l=0.25u
xlcp2    dp       vcp      up       VDD  sg13_lv_pmos w=4u    l=0.25u
xlcp3    dp       vcp      up       VDD  sg13_lv_pmos w=4u    l=0.25u
xlcp4    dp       vcp      up       VDD  sg13_lv_pmos w=4u    l=0.25u
xln1     un       cm       VDD      VDD  sg13_lv_pmos w=4u    l=0.13u
xln2     un       cm       VDD      VDD  sg13_lv_pmos w=4u    l=0.13u
xln3     un       cm       VDD      VDD  sg13_lv_pmos w=4u    l=0.13u
xln4     un       cm       VDD      VDD  sg13_lv_pmos w=4u    l=0.13u
xlcn1    dn       vcp      un       VDD  sg13_lv_pmos w=4u    l=0.25u
xlcn2    dn       vcp      un       VDD  sg13_lv_pmos w=4u    l=0.25u
xlcn3    dn       vcp      un       VDD  sg13_lv_pmos w=4u    l=0.25u
xlcn4    dn       vcp      un       VDD  sg13_lv_pmos w=4u    l=0.25u

* About 8 kOhm each. The pair sees them as its differential load, while cm
* holds the common mode at one VSG. The low value keeps the dp pole near
* three times the loop unity-gain frequency.
xrp      dp       cm       VSS           rppd         w=0.5u  l=20u
xrn      dn       cm       VSS           rppd         w=0.5u  l=20u

* ------------------------------------------------------------------------------
* P output, four load units
* ------------------------------------------------------------------------------
* 67 uA quiescent at tt. dp swings by R times the signal current, so the
* output reaches several hundred uA when DUM is pulled away.
xop1     uo       dp       VDD      VDD  sg13_lv_pmos w=4u    l=0.13u
xop2     uo       dp       VDD      VDD  sg13_lv_pmos w=4u    l=0.13u
xop3     uo       dp       VDD      VDD  sg13_lv_pmos w=4u    l=0.13u
xop4     uo       dp       VDD      VDD  sg13_lv_pmos w=4u    l=0.13u
xopc1    OUT      vcp      uo       VDD  sg13_lv_pmos w=4u    l=0.25u
xopc2    OUT      vcp      uo       VDD  sg13_lv_pmos w=4u    l=0.25u
xopc3    OUT      vcp      uo       VDD  sg13_lv_pmos w=4u    l=0.25u
xopc4    OUT      vcp      uo       VDD  sg13_lv_pmos w=4u    l=0.25u

* ------------------------------------------------------------------------------
* N output through a one-unit mirror
* ------------------------------------------------------------------------------
* One load unit on dn feeds a cascoded NMOS diode, and four NMOS units copy
* it. Both NMOS units sit near 0.25 V VDS.
xsp1     us       dn       VDD      VDD  sg13_lv_pmos w=4u    l=0.13u
xspc1    ngate    vcp      us       VDD  sg13_lv_pmos w=4u    l=0.25u
xsd1     xs       ngate    VSS      VSS  sg13_lv_nmos w=2u    l=0.13u
xsdc1    ngate    vcn      xs       VSS  sg13_lv_nmos w=2u    l=0.25u

xon1     xo       ngate    VSS      VSS  sg13_lv_nmos w=2u    l=0.13u
xon2     xo       ngate    VSS      VSS  sg13_lv_nmos w=2u    l=0.13u
xon3     xo       ngate    VSS      VSS  sg13_lv_nmos w=2u    l=0.13u
xon4     xo       ngate    VSS      VSS  sg13_lv_nmos w=2u    l=0.13u
xonc1    OUT      vcn      xo       VSS  sg13_lv_nmos w=2u    l=0.25u
xonc2    OUT      vcn      xo       VSS  sg13_lv_nmos w=2u    l=0.25u
xonc3    OUT      vcn      xo       VSS  sg13_lv_nmos w=2u    l=0.25u
xonc4    OUT      vcn      xo       VSS  sg13_lv_nmos w=2u    l=0.25u

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* Each leg is one 10 uA unit through about 26 kOhm, so the P and N units under
* the cascodes keep VDS at 0.21 to 0.29 V over the corners.
xrbp     VDD      bp       VSS           rppd         w=0.5u  l=65u
xbpd     vcp      vcp      bp       VDD  sg13_lv_pmos w=4u    l=0.25u
xbpn     vcp      VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u

xbnp     vcn      VPB      VDD      VDD  sg13_lv_pmos w=16u   l=1u
xbnd     vcn      vcn      bn       VSS  sg13_lv_nmos w=2u    l=0.25u
xrbn     bn       VSS      VSS           rppd         w=0.5u  l=65u

* ------------------------------------------------------------------------------
* Slow offset servo
* ------------------------------------------------------------------------------
* A second OTA integrates DUM - INP on Cx and steers a third pair that pulls
* on dp and dn, so a steady load current on DUM leaves about 2 mV at tt in
* place of 24 mV. Its 0.27 uA tail makes it slow on purpose (about 7 us at
* tt). A servo acting within one 320 ns burst of lead pulses would null the
* average error that balances the pulse dip, and the error before each edge
* would grow by the mean DUM current over the fast transconductance.
* Cx sits across the mirror and is shorted while EN is low, so the servo
* restarts balanced.
xsa      md       INN      st       VSS  sg13_lv_nmos w=4u    l=4u
xsb      sx       INP      st       VSS  sg13_lv_nmos w=4u    l=4u
xst      st       VNB      VSS      VSS  sg13_lv_nmos w=0.5u  l=7.7u
xsm1     md       md       VDD      VDD  sg13_lv_pmos w=1u    l=4u
xsm2     sx       md       VDD      VDD  sg13_lv_pmos w=1u    l=4u
xcx      sx       md                     cap_cmim     w=57.7u l=57.7u
xspre    sx       EN       md       VDD  sg13_lv_pmos w=1u    l=0.13u

* injection pair, four VNB units (39 uA at ss_hot), so full steering still
* covers a steady 100 uA there
xia      dn       sx       it       VSS  sg13_lv_nmos w=4u    l=1u
xib      dp       md       it       VSS  sg13_lv_nmos w=4u    l=1u
xit1     it       VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xit2     it       VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xit3     it       VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xit4     it       VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u

* ------------------------------------------------------------------------------
* Dummy node capacitor
* ------------------------------------------------------------------------------
* 6660 um2 for 10.0 pF, returned to INP in place of VSS. DUM then follows the
* ramp of the filter between pulses without lag, and a 100 fC pulse moves DUM
* against OUT by 10 mV while the pump charge reaches the filter through the
* buffer a few ns later. Below the buffer bandwidth the capacitor is
* bootstrapped and does not load the filter.
* If DUM is left far below OUT (OUT above 0.85 V at 1.14 V, where the input
* pair runs out of headroom), its recovery pushes Cdum times that gap into
* the filter.
xcdum    OUT      INP                    cap_cmim     w=81.6u l=81.6u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xwdp     dp       VSS                    cparasitic   c=5f
xwdn     dn       VSS                    cparasitic   c=5f
xwcm     cm       VSS                    cparasitic   c=5f
xwngate  ngate    VSS                    cparasitic   c=5f

.ends cp_buf
