qnet bench: net charge per cycle with equal and leading pulses
* ==============================================================================
* qnet.sp -- net charge per cycle at three window points
* ==============================================================================
* At each window point three runs: equal 200 ps pulses, UP leading by 40 ps
* and DN leading by 40 ps. The leading pulse starts early and both end
* together. Eight cycles settle, and meas/qnet.tcl measures the next six.
* Cycles 9 to 14 gave the figures of cycles 11 to 20 within 0.008 fC at tt
* (schematic), in 70 % of the time.
*
* At the centre four more runs lead by 10 and 20 ps, so the charge against
* phase can be read on both sides of zero.
*
* The step is held to 5 ps. At 20 ps each charge term was off by up to
* 0.042 fC, so a lead against the equal pulses was off by up to 0.17 fC.

.include harness.spice
.include ../cells/cp_top.spice

.param period=6.4n edge=40p start=1n width=0.2n
.param vset=0.55 uplead=0 dnlead=0

vupsrc upsrc 0 pulse(0 {vdd} {start-uplead} {edge} {edge} {width+uplead-edge} {period})
vdnsrc dnsrc 0 pulse(0 {vdd} {start-dnlead} {edge} {edge} {width+dnlead-edge} {period})
vensrc ensrc 0 {vdd}

xtop   vdda 0 en iref up dn out cp_top
xlf    out lfgnd cp_lf
xvco   out lfgnd cap_cmim w=11.5u l=11.5u
vlf    lfgnd 0 0

* The filter's ground-return current also charges an integrator, 1 V per fC,
* and the charge is read from it. A trapezoid sum of the current
* samples of a gear run was off by up to 0.17 fC at a 5 ps step (tt, 0.55 V),
* where the integrator agreed with a 2.5 ps run within 0.023 fC.
fq     0 qfc vlf 1e6
cq     qfc 0 1n
rq     qfc 0 1e18

* The bench holds OUT at vset through 10 MEG, as the loop does at DC. With
* .ic alone the operating point at ss_cold fell back to a transient start,
* which left the buffer's offset servo frozen with DUM 52 mV below OUT.
* vlf does not see the hold current.
vhold  hold 0 {vset}
rhold  hold out 10meg

.control
set wr_singlescale
set wr_vecnames
save i(vlf) v(qfc)

* ------------------------------------------------------------------------------
* OUT at 0.40 V
* ------------------------------------------------------------------------------
alterparam vset=0.40
alterparam uplead=0
alterparam dnlead=0
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
wrdata qnet_eq_0p40.txt ilf qfc
alterparam uplead=40p
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
wrdata qnet_up_0p40.txt ilf qfc
alterparam uplead=0
alterparam dnlead=40p
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
wrdata qnet_dn_0p40.txt ilf qfc

* ------------------------------------------------------------------------------
* OUT at 0.55 V
* ------------------------------------------------------------------------------
alterparam vset=0.55
alterparam uplead=0
alterparam dnlead=0
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
wrdata qnet_eq_0p55.txt ilf qfc
alterparam uplead=40p
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
wrdata qnet_up_0p55.txt ilf qfc
alterparam uplead=0
alterparam dnlead=40p
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
wrdata qnet_dn_0p55.txt ilf qfc

* short leads
alterparam dnlead=0
alterparam uplead=10p
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
wrdata qnet_up10_0p55.txt ilf qfc
alterparam uplead=0
alterparam dnlead=10p
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
wrdata qnet_dn10_0p55.txt ilf qfc
alterparam dnlead=0
alterparam uplead=20p
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
wrdata qnet_up20_0p55.txt ilf qfc
alterparam uplead=0
alterparam dnlead=20p
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
wrdata qnet_dn20_0p55.txt ilf qfc

* ------------------------------------------------------------------------------
* OUT at 0.70 V
* ------------------------------------------------------------------------------
alterparam vset=0.70
alterparam uplead=0
alterparam dnlead=0
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
wrdata qnet_eq_0p70.txt ilf qfc
alterparam uplead=40p
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
wrdata qnet_up_0p70.txt ilf qfc
alterparam uplead=0
alterparam dnlead=40p
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
wrdata qnet_dn_0p70.txt ilf qfc
.endc
.end
