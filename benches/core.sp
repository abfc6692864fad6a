core bench: UP against DN current of the drawn core over the window
* ==============================================================================
* core.sp -- UP and DN currents of cp_core alone
* ==============================================================================
* The core's gate lines come from the project's bias block and servo, and OUT
* and DUM are held by the bench. UP alone, then DN alone, with OUT swept from
* 0.4 to 0.7 V. Only nets are probed, because the extracted core is flat.

.include harness.spice
.include ../cells/cp_bias.spice
.include ../cells/cp_ota.spice
.include ../cells/cp_top.spice

vupsrc upsrc 0 0
vdnsrc dnsrc 0 0
vensrc ensrc 0 {vdd}

* ------------------------------------------------------------------------------
* Core, bias and servo
* ------------------------------------------------------------------------------
.param upon=1 dnon=0

xbias  vdda 0 en iref iref vbn vcn vcp vpb vnb            cp_bias
xcore  vdda 0 vbp vbn vcp vcn upn upd dno dnd out dum rep cp_core
xota   vdda 0 en rep out vbp vpb vnb                      cp_ota
xcomp  vbp rep 0                                          cp_comp

* switch gates: UP steers into OUT when UPN is low and UPD high, DN when
* DNO is high and DND low
vupn   upn 0 {vdd*(1-upon)}
vupd   upd 0 {vdd*upon}
vdno   dno 0 {vdd*dnon}
vdnd   dnd 0 {vdd*(1-dnon)}

vout   out 0 0.55
edum   dum 0 out 0 1

.nodeset v(iref)={0.26*vdd} v(vbn)={0.26*vdd} v(vcn)=0.55 v(vcp)={vdd-0.7}
.nodeset v(vbp)={vdd-0.5} v(vpb)={vdd-0.55} v(vnb)=0.42 v(rep)=0.55
.option vntol=1e-5 abstol=1e-11

.control
save i(vout)

* UP alone
dc vout 0.4 0.7 0.01
let iup = i(vout)

* DN alone
alterparam upon=0
alterparam dnon=1
reset
dc vout 0.4 0.7 0.01
let idn = -i(vout)

let share = 200*abs(dc1.iup - idn)/(dc1.iup + idn)
let worst = vecmax(share)
let iupmin = vecmin(dc1.iup)*1e6
let idnmin = vecmin(idn)*1e6
echo "iup_min_ua = $&iupmin"
echo "idn_min_ua = $&idnmin"
echo "worst_pct = $&worst"
.endc
.end
