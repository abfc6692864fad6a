qnet bench: net charge per cycle with equal and leading pulses
* ==============================================================================
* qnet.sp -- net charge per cycle at three window points
* ==============================================================================
* At each window point three runs: equal 200 ps pulses, UP leading by 40 ps
* and DN leading by 40 ps. The leading pulse starts early and both end
* together. Eight cycles settle, and meas/qnet.tcl measures the next six.
* At ss_cold (extracted core) the charges of cycles 9 to 14 lay within
* 0.012 fC, and the 40 ps lead changes within 0.014 fC, of those of cycles
* 21 to 26 (make settle-check).
*
* At the centre four more runs lead by 10 and 20 ps, so the charge against
* phase can be read on both sides of zero.
*
* Every run also writes OUT. meas/qnet.tcl averages it over the measured
* cycles, and row out_hold of signoff/cp.toml fails when OUT of the equal
* pulses lies more than 1 mV from its window point. A 40 ps lead lifts or
* lowers OUT by about 3 mV, its net current through R1, as in the loop.
*
* The step is held to 5 ps. At 20 ps each charge term was off by up to
* 0.042 fC, so a lead against the equal pulses was off by up to 0.17 fC.

.include harness.spice
.include ../cells/cp_top.spice

.include qnet_circuit.spice

.control
set wr_singlescale
set wr_vecnames
save i(vlf) v(qfc) v(out)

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
let vout = v(out)
wrdata qnet_eq_0p40.txt ilf qfc vout
alterparam uplead=40p
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
let vout = v(out)
wrdata qnet_up_0p40.txt ilf qfc vout
alterparam uplead=0
alterparam dnlead=40p
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
let vout = v(out)
wrdata qnet_dn_0p40.txt ilf qfc vout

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
let vout = v(out)
wrdata qnet_eq_0p55.txt ilf qfc vout
alterparam uplead=40p
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
let vout = v(out)
wrdata qnet_up_0p55.txt ilf qfc vout
alterparam uplead=0
alterparam dnlead=40p
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
let vout = v(out)
wrdata qnet_dn_0p55.txt ilf qfc vout

* short leads
alterparam dnlead=0
alterparam uplead=10p
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
let vout = v(out)
wrdata qnet_up10_0p55.txt ilf qfc vout
alterparam uplead=0
alterparam dnlead=10p
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
let vout = v(out)
wrdata qnet_dn10_0p55.txt ilf qfc vout
alterparam dnlead=0
alterparam uplead=20p
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
let vout = v(out)
wrdata qnet_up20_0p55.txt ilf qfc vout
alterparam uplead=0
alterparam dnlead=20p
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
let vout = v(out)
wrdata qnet_dn20_0p55.txt ilf qfc vout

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
let vout = v(out)
wrdata qnet_eq_0p70.txt ilf qfc vout
alterparam uplead=40p
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
let vout = v(out)
wrdata qnet_up_0p70.txt ilf qfc vout
alterparam uplead=0
alterparam dnlead=40p
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
let vout = v(out)
wrdata qnet_dn_0p70.txt ilf qfc vout
.endc
.end
