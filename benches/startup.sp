startup bench: enable and supply ramp from a discharged filter
* ==============================================================================
* startup.sp -- start-up from enable and from a supply ramp
* ==============================================================================
* Run en: supplies up, filter discharged, UP held high, EN rising at 100 ns.
* Run ramp: supplies ramp from 0 V in 1 us with EN tied high, filter
* discharged, UP held high. Run hold: filter at 0.55 V, UP and DN idle, EN
* rising at 100 ns, for the charge that the enable puts on OUT.

.include harness.spice
.include ../cells/cp_top.spice

.param vset=0 upon=1 ten=100n

vupsrc upsrc 0 {vdd*upon}
vdnsrc dnsrc 0 0
vensrc ensrc 0 pwl(0 0 {ten+1p} 0 {ten+1n} {vdd})

xtop   vdda 0 en iref up dn out cp_top
xlf    out lfgnd cp_lf
xvco   out lfgnd cap_cmim w=11.5u l=11.5u
vlf    lfgnd 0 0
.ic v(out)={vset} v(xlf.mid)={vset}

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vlf)

tran 1n 3u
let vout = v(out)
let ilf = i(vlf)
wrdata startup_en.txt vout ilf

alterparam vstart=0
alterparam ten=0
reset
tran 1n 4u
let vout = v(out)
let ilf = i(vlf)
wrdata startup_ramp.txt vout ilf

alterparam vstart=1
alterparam ten=100n
alterparam vset=0.55
alterparam upon=0
reset
tran 1n 3u
let vout = v(out)
let ilf = i(vlf)
wrdata startup_hold.txt vout ilf
.endc
.end
