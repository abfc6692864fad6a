function bench: pump current over 100 reference cycles
* ==============================================================================
* function.sp -- pump current over 100 reference cycles
* ==============================================================================
* Run lead: ten settling cycles of equal 200 ps pulses, 50 cycles with UP
* leading by 1 ns, then 50 with DN leading by 1 ns. The filter starts at the
* window centre, and OUT stays within 0.45 to 0.69 V (it sits 84 mV off the
* C1 node while 15.6 uA flows in R1).
* Run hold: 50 cycles of UP held high, then equal pulses. A held UP puts OUT
* 0.54 V above the C1 node, so C1 starts at 0.3 V and ends near 0.55 V.

.include harness.spice
.include ../cells/cp_top.spice

.param period=6.4n edge=40p
.param leadrun=1 vmid=0.55 vstart_out=0.55

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Pulse trains in series, one per phase; widths are at 50 % of the swing.
vu1    upsrc u1 pulse(0 {vdd*leadrun} 0     {edge} {edge} {0.2n-edge} {period} 10)
vu2    u1    u2 pulse(0 {vdd*leadrun} 64n   {edge} {edge} {1.2n-edge} {period} 50)
vu3    u2    u3 pulse(0 {vdd*leadrun} 385n  {edge} {edge} {0.2n-edge} {period} 50)
vu4    u3    u4 pulse(0 {vdd*(1-leadrun)} 0 {edge} {edge} {320n-edge}  1u      1)
vu5    u4    0  pulse(0 {vdd*(1-leadrun)} 321n {edge} {edge} {0.2n-edge} {period} 12)

vd1    dnsrc d1 pulse(0 {vdd*leadrun} 0     {edge} {edge} {0.2n-edge} {period} 10)
vd2    d1    d2 pulse(0 {vdd*leadrun} 65n   {edge} {edge} {0.2n-edge} {period} 50)
vd3    d2    d3 pulse(0 {vdd*leadrun} 384n  {edge} {edge} {1.2n-edge} {period} 50)
vd5    d3    0  pulse(0 {vdd*(1-leadrun)} 321n {edge} {edge} {0.2n-edge} {period} 12)

vensrc ensrc 0 {vdd}

* ------------------------------------------------------------------------------
* Pump, loop filter and VCO load
* ------------------------------------------------------------------------------
xtop   vdda 0 en iref up dn out cp_top
xlf    out lfgnd cp_lf
xvco   out lfgnd cap_cmim w=11.5u l=11.5u
vlf    lfgnd 0 0
.ic v(out)={vstart_out} v(xlf.mid)={vmid}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xtop.dum) i(vlf)

* pump current from the lead charge
tran 10p 710n
let ilf = i(vlf)
let vout = v(out)
let vdum = v(xtop.dum)
wrdata function.txt ilf vout vdum

* dummy node five cycles after 50 cycles of UP held high
alterparam leadrun=0
alterparam vmid=0.3
alterparam vstart_out=0.84
reset
save v(out) v(xtop.dum) i(vlf)
* A 100 ps maximum step gave the same recovery figure as 10 ps at tt
* (0.0337 against 0.0335 mV) in half the time.
tran 10p 410n 0 100p
let dumerr = 1000*abs(v(xtop.dum) - v(out))
meas tran dum_hold_mv find dumerr at=352.95n
meas tran out_hold_v find v(out) at=352.95n
.endc
.end
