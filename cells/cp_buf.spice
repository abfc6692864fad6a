* ==============================================================================
* cp_buf.spice -- class-AB follower holding the dummy node
* ==============================================================================

.subckt cp_buf VDD VSS EN INP INN OUT VPB VNB

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
* The tails, sinks and bias legs rely on cp_bias holding VNB at VSS and VPB at
* VDD while disabled. The pull-ups and pull-downs below keep every other gate
* off.
xeninvn  enb      EN       VSS      VSS  sg13_lv_nmos w=1u    l=0.13u
xeninvp  enb      EN       VDD      VDD  sg13_lv_pmos w=2u    l=0.13u
xoffcm   cm       EN       VDD      VDD  sg13_lv_pmos w=1u    l=0.13u
xoffcp   vcp      EN       VDD      VDD  sg13_lv_pmos w=1u    l=0.13u
xoffcn   vcn      enb      VSS      VSS  sg13_lv_nmos w=1u    l=0.13u
xoffng   ngate    enb      VSS      VSS  sg13_lv_nmos w=1u    l=0.13u
xoffbt   bt       enb      VSS      VSS  sg13_lv_nmos w=1u    l=0.13u

* ------------------------------------------------------------------------------
* Input pairs
* ------------------------------------------------------------------------------
* Long devices in weak inversion, as in cp_ota. The NMOS pair drains into the
* upper fold nodes, which sit about 0.2 V below VDD, so it still conducts
* with INP at 1.05 V and 1.14 V. The PMOS pair drains into the lower fold
* nodes and carries the bottom of the range. The fast transconductance G is
* 2.0 to 5.5 mS from 0.35 to 1.05 V at ss_cold and ss_hot.
xinp     up       INP      tailn    VSS  sg13_lv_nmos w=24u   l=1u    ng=3
xinn     un       INN      tailn    VSS  sg13_lv_nmos w=24u   l=1u    ng=3
xipp     lp       INP      tailp    VDD  sg13_lv_pmos w=48u   l=1u    ng=6
xipn     ln       INN      tailp    VDD  sg13_lv_pmos w=48u   l=1u    ng=6

* tails, four bias units each
xtn1     tailn    VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtn2     tailn    VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtn3     tailn    VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtn4     tailn    VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xtp1     tailp    VPB      VDD      VDD  sg13_lv_pmos w=16u   l=1u
xtp2     tailp    VPB      VDD      VDD  sg13_lv_pmos w=16u   l=1u
xtp3     tailp    VPB      VDD      VDD  sg13_lv_pmos w=16u   l=1u
xtp4     tailp    VPB      VDD      VDD  sg13_lv_pmos w=16u   l=1u

* ------------------------------------------------------------------------------
* Folded load with resistive common-mode feedback
* ------------------------------------------------------------------------------
* Each upper load unit carries 5 to 15 uA, depending on which pairs conduct.
* The P output copies the load units, so they share its length. The lower
* sinks are three units a side, above the 20 uA that one PMOS input device
* can take.
xlp1     up       cm       VDD      VDD  sg13_lv_pmos w=4u    l=0.25u
xlp2     up       cm       VDD      VDD  sg13_lv_pmos w=4u    l=0.25u
xlp3     up       cm       VDD      VDD  sg13_lv_pmos w=4u    l=0.25u
xlp4     up       cm       VDD      VDD  sg13_lv_pmos w=4u    l=0.25u
xlcp1    dp       vcp      up       VDD  sg13_lv_pmos w=4u    l=0.25u
xlcp2    dp       vcp      up       VDD  sg13_lv_pmos w=4u    l=0.25u
xlcp3    dp       vcp      up       VDD  sg13_lv_pmos w=4u    l=0.25u
xlcp4    dp       vcp      up       VDD  sg13_lv_pmos w=4u    l=0.25u
xln1     un       cm       VDD      VDD  sg13_lv_pmos w=4u    l=0.25u
xln2     un       cm       VDD      VDD  sg13_lv_pmos w=4u    l=0.25u
xln3     un       cm       VDD      VDD  sg13_lv_pmos w=4u    l=0.25u
xln4     un       cm       VDD      VDD  sg13_lv_pmos w=4u    l=0.25u
xlcn1    dn       vcp      un       VDD  sg13_lv_pmos w=4u    l=0.25u
xlcn2    dn       vcp      un       VDD  sg13_lv_pmos w=4u    l=0.25u
xlcn3    dn       vcp      un       VDD  sg13_lv_pmos w=4u    l=0.25u
xlcn4    dn       vcp      un       VDD  sg13_lv_pmos w=4u    l=0.25u

xsp1     lp       VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xsp2     lp       VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xsp3     lp       VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xsn1     ln       VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xsn2     ln       VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xsn3     ln       VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xscp     dp       vcn      lp       VSS  sg13_lv_nmos w=6u    l=0.25u ng=3
xscn     dn       vcn      ln       VSS  sg13_lv_nmos w=6u    l=0.25u ng=3

* About 11 kOhm each. The pairs see them as their differential load, while
* cm holds the common mode at one VSG. They set the pole at dp and dn, which
* must stay well above the loop unity-gain frequency (43 to 72 MHz in the
* window, block runs).
xrp      dp       cm       VSS           rppd         w=0.5u  l=27u
xrn      dn       cm       VSS           rppd         w=0.5u  l=27u

* ------------------------------------------------------------------------------
* P output, four load units
* ------------------------------------------------------------------------------
* Not cascoded, so OUT reaches about 1.0 V at 1.14 V while sourcing 100 uA.
* L = 0.25 um holds the quiescent error against the N output to 17 uA or
* less from 0.35 to 1.05 V, which the servo takes up.
xop1     OUT      dp       VDD      VDD  sg13_lv_pmos w=4u    l=0.25u
xop2     OUT      dp       VDD      VDD  sg13_lv_pmos w=4u    l=0.25u
xop3     OUT      dp       VDD      VDD  sg13_lv_pmos w=4u    l=0.25u
xop4     OUT      dp       VDD      VDD  sg13_lv_pmos w=4u    l=0.25u

* ------------------------------------------------------------------------------
* N output through a one-unit mirror
* ------------------------------------------------------------------------------
* One load unit on dn feeds a cascoded NMOS diode, and four NMOS units copy
* it.
xmp1     us       dn       VDD      VDD  sg13_lv_pmos w=4u    l=0.25u
xmpc1    ngate    vcp      us       VDD  sg13_lv_pmos w=4u    l=0.25u
xmd1     xs       ngate    VSS      VSS  sg13_lv_nmos w=2u    l=0.13u
xmdc1    ngate    vcn      xs       VSS  sg13_lv_nmos w=2u    l=0.25u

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
* Each leg is one 10 uA unit through about 20 kOhm at ss_hot (wcs), so the
* units under the cascodes keep about 0.2 V. With 65 squares the upper fold
* nodes sat 0.4 V below VDD and the NMOS pair left saturation above 1.0 V.
xrbp     VDD      bp       VSS           rppd         w=0.5u  l=36u
xbpd     vcp      vcp      bp       VDD  sg13_lv_pmos w=4u    l=0.25u
xbpn     vcp      VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u

xbnp     vcn      VPB      VDD      VDD  sg13_lv_pmos w=16u   l=1u
xbnd     vcn      vcn      bn       VSS  sg13_lv_nmos w=2u    l=0.25u
xrbn     bn       VSS      VSS           rppd         w=0.5u  l=36u

* ------------------------------------------------------------------------------
* Slow offset servo
* ------------------------------------------------------------------------------
* A second OTA integrates DUM - INP on Cx and steers a third pair that pulls
* on the upper fold nodes, so a steady load current on DUM leaves a few mV
* in place of 100 uA over G. Its tail of about 0.3 uA makes it slow on
* purpose (several us). A servo acting within one 320 ns burst of lead
* pulses would null the average error that balances the pulse dip, and the
* error before each edge would grow by the mean DUM current over G.
* Cx sits across the mirror and is shorted while EN is low, so the servo
* restarts balanced.
xsa      md       INN      st       VSS  sg13_lv_nmos w=4u    l=4u
xsb      sx       INP      st       VSS  sg13_lv_nmos w=4u    l=4u
xst      st       bt       VSS      VSS  sg13_lv_nmos w=0.5u  l=7.7u
xsm1     md       md       VDD      VDD  sg13_lv_pmos w=1u    l=4u
xsm2     sx       md       VDD      VDD  sg13_lv_pmos w=1u    l=4u
xcx      sx       md                     cap_cmim     w=57.7u l=57.7u
xspre    sx       EN       md       VDD  sg13_lv_pmos w=1u    l=0.13u

* injection pair, four VNB units, so full steering still covers a steady
* 100 uA at ss_hot. At ss_hot with bcs passives it does not cover 100 uA of
* sinking, and DUM sits 56 mV above OUT at 0.40 V (scratch DC sweep).
xia      un       sx       it       VSS  sg13_lv_nmos w=4u    l=1u
xib      up       md       it       VSS  sg13_lv_nmos w=4u    l=1u
xit1     it       VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xit2     it       VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xit3     it       VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xit4     it       VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u

* ------------------------------------------------------------------------------
* Servo freeze
* ------------------------------------------------------------------------------
* While UP is held, OUT runs above DUM by 20 to 70 mV, and a running servo
* winds up against that load. After release the wound-up offset decays with
* the servo's time constant, and DUM stays mV off OUT. The servo tail is
* therefore a copy of the middle leg of a bump circuit on an amplified
* DUM - INP. It halves at about 10 mV (ss_cold) to 20 mV (ss_hot) and falls
* to its floor of about 5 % beyond 20 to 50 mV, at any input level above
* about 0.45 V (block runs).

* Folded preamplifier, gain of 5 to 8. The outputs sit about 0.25 V above
* VSS whatever the input level, and the NMOS pair runs out of tail below
* about 0.45 V, where the outputs meet and the servo runs.
xfa      fta      INN      ftail    VSS  sg13_lv_nmos w=16u   l=1u    ng=2
xfb      ftb      INP      ftail    VSS  sg13_lv_nmos w=16u   l=1u    ng=2
xft      ftail    VNB      VSS      VSS  sg13_lv_nmos w=4u    l=1u
xfsa     fta      VPB      VDD      VDD  sg13_lv_pmos w=16u   l=1u
xfsb     ftb      VPB      VDD      VDD  sg13_lv_pmos w=16u   l=1u
xfca     fa       vcp      fta      VDD  sg13_lv_pmos w=4u    l=0.25u
xfcb     fb       vcp      ftb      VDD  sg13_lv_pmos w=4u    l=0.25u
xfra     fa       VSS      VSS           rppd         w=0.5u  l=100u
xfrb     fb       VSS      VSS           rppd         w=0.5u  l=100u

* bump, about 1.3 uA, a fifth of it in the middle leg at zero difference
xba      VSS      fa       bs       VDD  sg13_lv_pmos w=2u    l=1u
xbb      VSS      fb       bs       VDD  sg13_lv_pmos w=2u    l=1u
xbc      bmid     fa       bs       VDD  sg13_lv_pmos w=2u    l=1u
xbd      bt       fb       bmid     VDD  sg13_lv_pmos w=2u    l=1u
xbt      bs       VPB      VDD      VDD  sg13_lv_pmos w=2u    l=1u
xbdn     bt       bt       VSS      VSS  sg13_lv_nmos w=0.5u  l=7.7u

* A floor of about 12 nA in the servo tail keeps one DC solution, with DUM
* at INP. Without it the operating point at ss_cold settled with the servo
* frozen and DUM 46 mV below INP. A transient start, which ngspice takes
* when its DC stepping fails, can still leave the servo frozen for
* microseconds (52 mV at ss_cold).
xbfl     bt       VPB      VDD      VDD  sg13_lv_pmos w=0.5u  l=40u

* ------------------------------------------------------------------------------
* Dummy node capacitor
* ------------------------------------------------------------------------------
* 6660 um2 for 10.0 pF, returned to INP in place of VSS. DUM then follows the
* ramp of the filter between pulses without lag, and a 100 fC pulse moves DUM
* against OUT by 10 mV while the pump charge reaches the filter through the
* buffer a few ns later. Below the buffer bandwidth the capacitor is
* bootstrapped and does not load the filter.
xcdum    OUT      INP                    cap_cmim     w=81.6u l=81.6u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xwdp     dp       VSS                    cparasitic   c=5f
xwdn     dn       VSS                    cparasitic   c=5f
xwcm     cm       VSS                    cparasitic   c=5f
xwngate  ngate    VSS                    cparasitic   c=5f

.ends cp_buf
