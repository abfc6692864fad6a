tables dc bench: pump currents and leakage against VOUT
* ==============================================================================
* tables_dc.sp -- pump currents and leakage against VOUT
* ==============================================================================
* UP alone, DN alone, then both sides steered to DUM, each with OUT swept
* from 0.30 to 0.90 V.

.include harness.spice
.include ../cells/cp_top.spice

.param upon=1 dnon=0

vupsrc upsrc 0 {vdd*upon}
vdnsrc dnsrc 0 {vdd*dnon}
vensrc ensrc 0 {vdd}

xtop   vdda 0 en iref up dn out cp_top

* bench fixture holding OUT
vout   out 0 0.3

* Nodesets and tolerances as in the mismatch bench, which needed them at
* ss_cold and ff_hot. DUM and REP start at the first sweep point, because
* one mismatch sample at tt found no operating point at 0.30 V from 0.55 V.
.nodeset v(iref)={0.5*vdd} v(xtop.vbn)={0.22*vdd} v(xtop.vcn)=0.55 v(xtop.vcp)={vdd-0.7}
.nodeset v(xtop.vbp)={vdd-0.5} v(xtop.vpb)={vdd-0.55} v(xtop.vnb)=0.42
.nodeset v(xtop.dum)=0.3 v(xtop.rep)=0.3
.option vntol=1e-6 abstol=1e-12

.control
set wr_singlescale
set wr_vecnames
save i(vout) v(out)

* UP alone
dc vout 0.3 0.9 0.05
let iup = i(vout)

* DN alone
alterparam upon=0
alterparam dnon=1
reset
dc vout 0.3 0.9 0.05
let idn = -i(vout)

* both sides off
alter vdnsrc dc=0
dc vout 0.3 0.9 0.05
let ileak = i(vout)

let vout = v(out)
let iup = dc1.iup
let idn = dc2.idn
wrdata tables_dc.txt vout iup idn ileak
.endc
.end
