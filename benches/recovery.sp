recovery bench: dummy node after a held UP
* ==============================================================================
* recovery.sp -- dummy node five cycles after a held UP
* ==============================================================================
* 50 cycles of UP held high, as in acquisition, then equal 200 ps pulses.
* A held UP puts OUT 0.54 V above the C1 node, so C1 starts at 0.3 V and
* ends near 0.55 V, and OUT is near 1.05 V at release.

.include harness.spice
.include ../cells/cp_top.spice

.param period=6.4n edge=40p

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
vu1    upsrc u1 pulse(0 {vdd} 0    {edge} {edge} {320n-edge}  1u       1)
vu2    u1    0  pulse(0 {vdd} 321n {edge} {edge} {0.2n-edge} {period} 12)
vdnsrc dnsrc 0  pulse(0 {vdd} 321n {edge} {edge} {0.2n-edge} {period} 12)
vensrc ensrc 0 {vdd}

* ------------------------------------------------------------------------------
* Pump, loop filter and VCO load
* ------------------------------------------------------------------------------
xtop   vdda 0 en iref up dn out cp_top
xlf    out lfgnd cp_lf
xvco   out lfgnd cap_cmim w=11.5u l=11.5u
vlf    lfgnd 0 0
.ic v(out)=0.84 v(xlf.mid)=0.3

.control
save v(out) v(xtop.dum) i(vlf)
* A 100 ps maximum step gave the same figure as 10 ps at tt (0.0337
* against 0.0335 mV) in half the time.
tran 10p 410n 0 100p
let dumerr = 1000*abs(v(xtop.dum) - v(out))
meas tran dum_hold_mv find dumerr at=352.95n
meas tran out_hold_v find v(out) at=352.95n
.endc
.end
