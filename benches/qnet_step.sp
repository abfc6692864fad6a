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
