function bench: pump current over 100 reference cycles
* ==============================================================================
* function.sp -- pump current over 100 reference cycles
* ==============================================================================
* Ten settling cycles of equal 200 ps pulses, 50 cycles with UP leading by
* 1 ns, then 50 with DN leading by 1 ns. The filter starts at the window
* centre, and OUT stays within 0.45 to 0.69 V (it sits 84 mV off the C1 node
* while 15.6 uA flows in R1).

.include harness.spice
.include ../cells/cp_top.spice

.param period=6.4n edge=40p

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Pulse trains in series, one per phase; widths are at 50 % of the swing.
vu1    upsrc u1 pulse(0 {vdd} 0     {edge} {edge} {0.2n-edge} {period} 10)
vu2    u1    u2 pulse(0 {vdd} 64n   {edge} {edge} {1.2n-edge} {period} 50)
vu3    u2    0  pulse(0 {vdd} 385n  {edge} {edge} {0.2n-edge} {period} 50)

vd1    dnsrc d1 pulse(0 {vdd} 0     {edge} {edge} {0.2n-edge} {period} 10)
vd2    d1    d2 pulse(0 {vdd} 65n   {edge} {edge} {0.2n-edge} {period} 50)
vd3    d2    0  pulse(0 {vdd} 384n  {edge} {edge} {1.2n-edge} {period} 50)

vensrc ensrc 0 {vdd}

* ------------------------------------------------------------------------------
* Pump, loop filter and VCO load
* ------------------------------------------------------------------------------
xtop   vdda 0 en iref up dn out cp_top
xlf    out lfgnd cp_lf
xvco   out lfgnd cap_cmim w=11.5u l=11.5u
vlf    lfgnd 0 0
.ic v(out)=0.55 v(xlf.mid)=0.55

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xtop.dum) i(vlf)

* Pump current from the lead charge. The step is held to 20 ps: against the
* 10 ps that ngspice took by default, IUP and IDN moved by 0.01 and 0.05 uA,
* the current error from 2.657 to 2.705 %, vdum_edge_mv by 0.0001 mV and
* vdum_err_mv by 0.006 mV, in 70 % of the time (tt, extracted core).
tran 10p 710n 0 20p
let ilf = i(vlf)
let vout = v(out)
let vdum = v(xtop.dum)
wrdata function.txt ilf vout vdum

.endc
.end
