dummy mismatch bench: static dummy-node offset of the idle pump
* ==============================================================================
* dummy_mismatch.sp -- static |VDUM - VOUT| of the idle pump
* ==============================================================================
* UP and DN are low, so both sources face DUM and the buffer carries only
* their difference. OUT is held and swept over the window. Run with
* mismatch, each seed gives one sample of the buffer's own offset.

.include harness.spice
.include ../cells/cp_top.spice

vupsrc upsrc 0 0
vdnsrc dnsrc 0 0
vensrc ensrc 0 {vdd}

xtop   vdda 0 en iref up dn out cp_top
vout   out 0 0.55

* same start and tolerances as the mismatch bench
.include bias_nodesets.spice
.nodeset v(xtop.dum)=0.55 v(xtop.rep)=0.55
.option vntol=1e-6 abstol=1e-12

* logic nodes, driver chains and steering lines of the idle pump
.param upon=0 dnon=0
.include logic_nodesets.spice
.include driver_nodesets.spice

* Each sweep starts at 0.55 V, where the nodesets put DUM and REP. From
* 0.40 V no operating point was found for any sample at ss_cold (gmin and
* source stepping and the transient start failed), where an operating point
* at 0.55 V converged at once.
.control
save v(out) v(xtop.dum)
dc vout 0.55 0.4 -0.05
let low = vecmax(1000*abs(v(xtop.dum) - v(out)))
dc vout 0.55 0.7 0.05
let high = vecmax(1000*abs(v(xtop.dum) - v(out)))
let dum_offset_mv = (dc1.low + high + abs(dc1.low - high))/2
print dum_offset_mv
.endc
.end
