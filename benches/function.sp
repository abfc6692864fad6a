function bench: pump current over 100 reference cycles
* ==============================================================================
* function.sp -- pump current over 100 reference cycles
* ==============================================================================
* Ten settling cycles of equal 200 ps pulses, 50 cycles with UP leading by
* 1 ns, 50 with DN leading by 1 ns, then UP held high for 50 cycles and ten
* cycles of equal pulses. The filter starts at the low end of the window so
* the held UP ends near 0.67 V.

.include harness.spice
.include ../cells/cp_top.spice

.param period=6.4n edge=40p

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Pulse trains in series, one per phase; widths are at 50 % of the swing.
vu1    upsrc u1 pulse(0 {vdd} 0      {edge} {edge} {0.2n-edge}  {period} 10)
vu2    u1    u2 pulse(0 {vdd} 64n    {edge} {edge} {1.2n-edge}  {period} 50)
vu3    u2    u3 pulse(0 {vdd} 385n   {edge} {edge} {0.2n-edge}  {period} 50)
vu4    u3    u4 pulse(0 {vdd} 704n   {edge} {edge} {316.8n-edge} 1u     1)
vu5    u4    0  pulse(0 {vdd} 1030.4n {edge} {edge} {0.2n-edge} {period} 10)

vd1    dnsrc d1 pulse(0 {vdd} 0      {edge} {edge} {0.2n-edge}  {period} 10)
vd2    d1    d2 pulse(0 {vdd} 65n    {edge} {edge} {0.2n-edge}  {period} 50)
vd3    d2    d3 pulse(0 {vdd} 384n   {edge} {edge} {1.2n-edge}  {period} 50)
vd5    d3    0  pulse(0 {vdd} 1030.4n {edge} {edge} {0.2n-edge} {period} 10)

vensrc ensrc 0 {vdd}

* ------------------------------------------------------------------------------
* Pump, loop filter and VCO load
* ------------------------------------------------------------------------------
xtop   vdda 0 en iref up dn out cp_top
xlf    out lfgnd cp_lf
xvco   out lfgnd cap_cmim w=11.5u l=11.5u
vlf    lfgnd 0 0
.ic v(out)=0.4 v(xlf.mid)=0.4

.control
save v(out) v(xtop.dum) i(vlf)
tran 10p 1094.4n
let ilf = i(vlf)
let vout = v(out)
let vdum = v(xtop.dum)
let dumerr = 1000*abs(vdum - vout)
meas tran dum_hold_mv find dumerr at=1055.95n
set wr_singlescale
set wr_vecnames
wrdata function.txt ilf vout vdum
.endc
.end
