tables dc bench: pump currents and leakage against VOUT
* ==============================================================================
* tables_dc.sp -- pump currents and leakage against VOUT
* ==============================================================================
* UP alone, DN alone, then both sides steered to DUM, each with OUT swept
* from 0 V to the first 50 mV step at or above VDD, in 10 mV steps of which
* meas/tables.tcl keeps the 50 mV grid (see tables_mismatch.sp).

.include harness.spice
.include ../cells/cp_top.spice

.param upon=1 dnon=0

vupsrc upsrc 0 {vdd*upon}
vdnsrc dnsrc 0 {vdd*dnon}
vensrc ensrc 0 {vdd}

xtop   vdda 0 en iref up dn out cp_top

* bench fixture holding OUT
vout   out 0 0.55
.csparam vtop={vdd}

* Nodesets and tolerances as in the mismatch bench, which needed them at
* ss_cold and ff_hot. Each state is swept from 0.55 V down to 0 V and
* again up to VDD, because at ss_cold no operating point was found at
* 0.30 or 0.40 V, with DUM and REP set to 0.55 V or to 0.30 V.
.include bias_nodesets.spice
.nodeset v(xtop.dum)=0.55 v(xtop.rep)=0.55
.option vntol=1e-6 abstol=1e-12

* The logic nodes follow the held inputs. Without them no operating point
* was found with UP held at ss_hot once the UPD pull-down of cp_drv was
* narrowed to 1.2 um, nor without the EN pair with UP held at ff, 105 C and
* 1.14 V.
.include logic_nodesets.spice
.include driver_nodesets.spice

.control
set wr_singlescale
set wr_vecnames
let top = 0.05 * ceil(vtop / 0.05 - 1e-6) + 0.005

* UP alone
dc vout 0.55 0 -0.01
let iup = i(vout)
dc vout 0.55 $&top 0.01
let iup = i(vout)

* DN alone
alterparam upon=0
alterparam dnon=1
reset
dc vout 0.55 0 -0.01
let idn = -i(vout)
dc vout 0.55 $&top 0.01
let idn = -i(vout)

* both sides off, every node kept for the nodesets of the transient decks
alterparam dnon=0
reset
dc vout 0.55 0 -0.01
wrdata tables_dc_nodes_low.txt all
let vout = v(out)
let iup = dc1.iup
let idn = dc3.idn
let ileak = i(vout)
wrdata tables_dc_low.txt vout iup idn ileak
dc vout 0.55 $&top 0.01
wrdata tables_dc_nodes_high.txt all
let vout = v(out)
let iup = dc2.iup
let idn = dc4.idn
let ileak = i(vout)
wrdata tables_dc_high.txt vout iup idn ileak
.endc
.end
