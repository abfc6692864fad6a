idd bench: supply current with the pump running
* ==============================================================================
* idd.sp -- supply current with 156.25 MHz pulses
* ==============================================================================

.include harness.spice
.include ../cells/cp_top.spice

.param period=6.4n edge=40p

vupsrc upsrc 0 pulse(0 {vdd} 1n {edge} {edge} {0.2n-edge} {period})
vdnsrc dnsrc 0 pulse(0 {vdd} 1n {edge} {edge} {0.2n-edge} {period})
vensrc ensrc 0 {vdd}

xtop   vdda 0 en iref up dn out cp_top
xlf    out lfgnd cp_lf
xvco   out lfgnd cap_cmim w=11.5u l=11.5u
vlf    lfgnd 0 0
.ic v(out)=0.55 v(xlf.mid)=0.55

.control
save i(vdda) v(out)
tran 10p 192n
meas tran idda avg i(vdda) from=64n to=192n
let supply_ma = -idda*1000
print supply_ma
.endc
.end
