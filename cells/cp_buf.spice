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
* Long devices in weak inversion so the pair conducts from 0.35 to 0.75 V at
* ss_cold. About 40 uA each: gm/ID 22 at tt and 17.6 at ss_hot, VGS 0.33 V at
* ss_cold.
xinp     dp       INP      tail     VSS  sg13_lv_nmos w=80u   l=1u    ng=8
xinn     dn       INN      tail     VSS  sg13_lv_nmos w=80u   l=1u    ng=8

* tail, eight VNB units (80 uA)
xtail1   tail     VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtail2   tail     VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtail3   tail     VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtail4   tail     VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtail5   tail     VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtail6   tail     VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtail7   tail     VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtail8   tail     VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u

* ------------------------------------------------------------------------------
* Cascoded load with resistive common-mode feedback
* ------------------------------------------------------------------------------
* Each load unit carries 10 uA (2.5 uA/um, gm/ID 16 at tt) and sits on the
* same cascode as the output units, so both see a VSD of about 0.26 V and the
* P output copies the load without a DIBL error. Short units keep the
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

* 12.7 kOhm each. The pair sees them as its differential load (gain about 6
* from INN to dp), while cm holds the common mode at one VSG.
xrp      dp       cm       VSS           rppd         w=0.5u  l=32u
xrn      dn       cm       VSS           rppd         w=0.5u  l=32u

* ------------------------------------------------------------------------------
* P output, four load units
* ------------------------------------------------------------------------------
* 40 uA quiescent at gm/ID 16. dp swings by R times the signal current, so
* the output reaches several hundred uA when DUM is pulled away.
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
* One load unit on dn feeds a cascoded NMOS diode, and four NMOS units copy it
* to 40 uA (gm/ID 16 at tt). Both NMOS units sit near 0.25 V VDS.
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
* Each leg is one 10 uA unit through about 20 kOhm, so the P and N units under
* the cascodes keep VDS near 0.25 V at every corner.
xrbp     VDD      bp       VSS           rppd         w=0.5u  l=50u
xbpd     vcp      vcp      bp       VDD  sg13_lv_pmos w=4u    l=0.25u
xbpn     vcp      VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u

xbnp     vcn      VPB      VDD      VDD  sg13_lv_pmos w=16u   l=1u
xbnd     vcn      vcn      bn       VSS  sg13_lv_nmos w=2u    l=0.25u
xrbn     bn       VSS      VSS           rppd         w=0.5u  l=50u

* ------------------------------------------------------------------------------
* Dummy node capacitor
* ------------------------------------------------------------------------------
* 6660 um2 for 10.0 pF. Together with 5 mS at tt it returns a 100 fC step
* to within 1 mV in about 5 ns.
xcdum    OUT      VSS                    cap_cmim     w=81.6u l=81.6u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xwdp     dp       VSS                    cparasitic   c=5f
xwdn     dn       VSS                    cparasitic   c=5f
xwcm     cm       VSS                    cparasitic   c=5f
xwngate  ngate    VSS                    cparasitic   c=5f

.ends cp_buf
