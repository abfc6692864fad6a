startup bench: enable and supply ramp from a discharged filter
* ==============================================================================
* startup.sp -- start-up from enable and from a supply ramp
* ==============================================================================
* Run en: supplies up, filter discharged, EN rising at 100 ns, UP held high.
* Run ramp: supplies ramp from 0 V in 1 us with EN tied high, filter
* discharged, UP held high. Runs enable: filter preset to 0.40 and to
* 0.70 V, UP and DN idle, EN rising at 100 ns, for the step that the enable
* puts on OUT and for DUM 10 us later.
* UP is held high as a phase detector holds it during acquisition, until the
* C1 node of the filter reaches 0.5 V, and then falls. Holding it longer
* drives OUT out of the top of the window, because OUT sits 0.54 V above the
* C1 node while 100 uA flows in R1.
* Settling is read from REP against OUT and from the filter current, because
* the extracted core has no device instance to probe.

.include harness.spice
.include ../cells/cp_top.spice

.param vset=0 upon=1 ten=100n vrelease=0.5

* acquisition stand-in ahead of the kit inverters, 5 mV wide
bupsrc upsrc 0 v={vdd*upon/(1+exp((v(xlf.mid)-vrelease)/5m))}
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
save v(out) v(xtop.rep) i(vlf)

* enable from a discharged filter
tran 1n 3u
let vout = v(out)
let vrep = v(xtop.rep)
let ilf = i(vlf)
wrdata startup_en.txt vout vrep ilf

* supply ramp with EN tied high
alterparam vstart=0
alterparam ten=0
reset
save v(out) v(xtop.rep) i(vlf)
tran 1n 4u
let vout = v(out)
let vrep = v(xtop.rep)
let ilf = i(vlf)
wrdata startup_ramp.txt vout vrep ilf

* enable with the filter preset to each window end, run past 10 us
alterparam vstart=1
alterparam ten=100n
alterparam upon=0
foreach point 0.40 0.70
  alterparam vset=$point
  reset
  save v(out) v(xtop.dum) i(vlf)
  tran 1n 10.4u
  let vout = v(out)
  let vdum = v(xtop.dum)
  let ilf = i(vlf)
  wrdata startup_enable_{$point}.txt vout vdum ilf
  destroy all
end
.endc
.end
