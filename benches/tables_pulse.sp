tables pulse bench: lone UP and DN pulses into a held OUT
* ==============================================================================
* tables_pulse.sp -- lone UP and DN pulses into a held OUT
* ==============================================================================
* Each pulse has a window of three 6.4 ns cycles to itself and starts 1 ns
* into it. The first window stays quiet and gives the baseline. UP pulses of
* 100, 150, 300, 600, 1200 and 2200 ps come first, then DN pulses of the
* same widths.
* Widths below are at 50 % of the source swing. The pin widths differ by a
* few ps and are measured.

.include harness.spice
.include ../cells/cp_top.spice

.param vset=0.55
.param period=6.4n edge=40p slot={3*period} lead=2n
.param at1={lead+1*slot+1n} at2={lead+2*slot+1n} at3={lead+3*slot+1n} at4={lead+4*slot+1n}
.param at5={lead+5*slot+1n} at6={lead+6*slot+1n} at7={lead+7*slot+1n} at8={lead+8*slot+1n}
.param at9={lead+9*slot+1n} at10={lead+10*slot+1n} at11={lead+11*slot+1n} at12={lead+12*slot+1n}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
vu1    upsrc u1 pulse(0 {vdd} {at1} {edge} {edge} {100p-edge} 1u 1)
vu2    u1    u2 pulse(0 {vdd} {at2} {edge} {edge} {150p-edge} 1u 1)
vu3    u2    u3 pulse(0 {vdd} {at3} {edge} {edge} {300p-edge} 1u 1)
vu4    u3    u4 pulse(0 {vdd} {at4} {edge} {edge} {600p-edge} 1u 1)
vu5    u4    u5 pulse(0 {vdd} {at5} {edge} {edge} {1200p-edge} 1u 1)
vu6    u5    0  pulse(0 {vdd} {at6} {edge} {edge} {2200p-edge} 1u 1)

vd1    dnsrc d1 pulse(0 {vdd} {at7} {edge} {edge} {100p-edge} 1u 1)
vd2    d1    d2 pulse(0 {vdd} {at8} {edge} {edge} {150p-edge} 1u 1)
vd3    d2    d3 pulse(0 {vdd} {at9} {edge} {edge} {300p-edge} 1u 1)
vd4    d3    d4 pulse(0 {vdd} {at10} {edge} {edge} {600p-edge} 1u 1)
vd5    d4    d5 pulse(0 {vdd} {at11} {edge} {edge} {1200p-edge} 1u 1)
vd6    d5    0  pulse(0 {vdd} {at12} {edge} {edge} {2200p-edge} 1u 1)

vensrc ensrc 0 {vdd}

* ------------------------------------------------------------------------------
* Pump
* ------------------------------------------------------------------------------
xtop   vdda 0 en iref up dn out cp_top

* bench fixture holding OUT
vout   out 0 {vset}

* The driver adds a nodeset for every node from the DC run at the same point.
* At ss_cold, 0.40 V, the operating point was found from no fewer, and a
* transient start would leave the buffer's servo off its DC state.

* The default chgtol of 10 fC lets the step control drift by up to 0.25 fC a
* pulse at a 100 ps step, and by 0.09 fC even at 5 ps. With chgtol=1e-18 and
* a 100 ps step, every charge at tt, 0.55 V, came within 0.03 fC of a 1 ps
* run with trtol=1 (UP 7.214 against 7.228 fC at 100 ps, DN 61.125 against
* 61.100 fC at 600 ps), in 16 s against 225 s for 98 ns.
.option chgtol=1e-18

.control
set wr_singlescale
set wr_vecnames
save v(up) v(dn) v(xtop.upn) v(xtop.upd) v(xtop.dno) v(xtop.dnd) i(vout)
tran 100p 251.6n 0 100p
let vup = v(up)
let vdn = v(dn)
let upn = v(xtop.upn)
let upd = v(xtop.upd)
let dno = v(xtop.dno)
let dnd = v(xtop.dnd)
let iout = i(vout)
wrdata tables_pulse.txt vup vdn upn upd dno dnd iout
.endc
.end
