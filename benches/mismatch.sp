mismatch bench: UP against DN current over the window
* ==============================================================================
* mismatch.sp -- UP and DN currents with OUT swept over the window
* ==============================================================================
* UP alone, then DN alone, each with OUT held and swept from 0.4 to 0.7 V.
* The worst |IUP - IDN| is taken as a share of the mean pump current.

.include harness.spice
.include ../cells/cp_top.spice

.param upon=1 dnon=0

vupsrc upsrc 0 {vdd*upon}
vdnsrc dnsrc 0 {vdd*dnon}
vensrc ensrc 0 {vdd}

xtop   vdda 0 en iref up dn out cp_top
vout   out 0 0.55

.control
dc vout 0.4 0.7 0.01
let const.iup = i(vout)
alterparam upon=0
alterparam dnon=1
reset
dc vout 0.4 0.7 0.01
let idn = -i(vout)
let share = 200*abs(const.iup - idn)/(const.iup + idn)
let worst = vecmax(share)
let iupmin = vecmin(const.iup)*1e6
let idnmin = vecmin(idn)*1e6
echo "iup_min_ua = $&iupmin"
echo "idn_min_ua = $&idnmin"
echo "worst_pct = $&worst"
.endc
.end
