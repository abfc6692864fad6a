qnet step bench: the centre runs of the qnet bench at two time steps
* ==============================================================================
* qnet_step.sp -- qnet centre runs at 5 ps and 2.5 ps
* ==============================================================================
* Equal pulses and 40 ps leads at OUT = 0.55 V, as in qnet.sp, once with a
* 5 ps and once with a 2.5 ps maximum step. meas/qnet_step.tcl prints the
* largest difference of a charge and of a lead change. Outside CI: run with
*   signoff sim benches/step.toml qnet_step --corner tt

.include harness.spice
.include ../cells/cp_top.spice

.include qnet_circuit.spice

.control
set wr_singlescale
set wr_vecnames
save i(vlf) v(qfc)
alterparam vset=0.55

* ------------------------------------------------------------------------------
* 5 ps step
* ------------------------------------------------------------------------------
alterparam uplead=0
alterparam dnlead=0
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
wrdata step5p_eq.txt ilf qfc
alterparam uplead=40p
alterparam dnlead=0
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
wrdata step5p_up.txt ilf qfc
alterparam uplead=0
alterparam dnlead=40p
reset
tran 10p 90n 0 5p
let ilf = i(vlf)
let qfc = v(qfc)
wrdata step5p_dn.txt ilf qfc

* ------------------------------------------------------------------------------
* 2.5 ps step
* ------------------------------------------------------------------------------
alterparam uplead=0
alterparam dnlead=0
reset
tran 10p 90n 0 2.5p
let ilf = i(vlf)
let qfc = v(qfc)
wrdata step2p5_eq.txt ilf qfc
alterparam uplead=40p
alterparam dnlead=0
reset
tran 10p 90n 0 2.5p
let ilf = i(vlf)
let qfc = v(qfc)
wrdata step2p5_up.txt ilf qfc
alterparam uplead=0
alterparam dnlead=40p
reset
tran 10p 90n 0 2.5p
let ilf = i(vlf)
let qfc = v(qfc)
wrdata step2p5_dn.txt ilf qfc
.endc
.end
