dummy bench: dummy node after a held DN and after holds at the servo's end
* ==============================================================================
* dummy.sp -- dummy node after held DN, sourcing and sinking holds
* ==============================================================================
* Run held_dn: 50 cycles of DN held high, as the held UP of the recovery
* bench, then equal 200 ps pulses. A held DN puts OUT 0.54 V below the C1
* node, so with C1 starting at 0.8 V OUT ends near 0.03 V. The filter
* starts settled at 0.8 V, because from OUT at 0.26 V every DC stepping
* method failed at tt and the start fell back to a transient one that
* dropped the initial conditions.
* Runs windup and sink start from the operating point of an endless hold,
* with OUT held through a switch where a held side leaves it, the C1 node
* 0.54 V away, and the buffer carrying a steady 100 uA, so any offset servo
* sits at the end of its range. UP held puts OUT at 1.05 V, as at the
* release of the recovery bench at 1.14 V. DN held is taken with OUT at the
* low window end, 0.40 V, where the servo ran out of range at ss_hot_bcs;
* at 0.10 V it still nulled the offset.
* The switch opens at 1 ns, the hold ends at 2 ns, and equal pulses follow.
* Every figure is |VDUM - VOUT| 50 ps before the sixth rising edge after
* release, in mV.

.include harness.spice
.include ../cells/cp_top.spice

.param period=6.4n edge=40p
.param hold=320n upheld=0 dnheld=1
.param release={hold+1n}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
vu1    upsrc u1 pulse(0 {vdd*upheld} 0 {edge} {edge} {hold-edge} 1 1)
vu2    u1    0  pulse(0 {vdd} {release} {edge} {edge} {0.2n-edge} {period} 12)
vd1    dnsrc d1 pulse(0 {vdd*dnheld} 0 {edge} {edge} {hold-edge} 1 1)
vd2    d1    0  pulse(0 {vdd} {release} {edge} {edge} {0.2n-edge} {period} 12)
vensrc ensrc 0 {vdd}

* ------------------------------------------------------------------------------
* Pump, loop filter and VCO load
* ------------------------------------------------------------------------------
xtop   vdda 0 en iref up dn out cp_top
xlf    out lfgnd cp_lf
xvco   out lfgnd cap_cmim w=11.5u l=11.5u
vlf    lfgnd 0 0

* hold of OUT for the endless holds, closed at the operating point
.param hon=0 vhold=0.7 topen=1n
vsw    swc 0 pwl(0 {hon} {topen} {hon} {topen+10p} 0)
sw     out vh swc 0 swhold
vh     vh 0 {vhold}
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e13

.param icout=0.8 icmid=0.8
.ic v(out)={icout} v(xlf.mid)={icmid}

.control
save v(out) v(xtop.dum)

* held DN
tran 10p 410n 0 100p
let dumerr = 1000*abs(v(xtop.dum) - v(out))
meas tran dum_held_dn_mv find dumerr at=352.95n
meas tran out_held_dn_v find v(out) at=352.95n

* endless UP held
alterparam hold=2n
alterparam hon=1
alterparam upheld=1
alterparam dnheld=0
alterparam vhold=1.05
alterparam icout=1.05
alterparam icmid=0.51
reset
tran 10p 40n 0 100p
let dumerr = 1000*abs(v(xtop.dum) - v(out))
meas tran dum_windup_start_mv find dumerr at=0.5n
meas tran dum_windup_mv find dumerr at=34.95n
meas tran out_windup_v find v(out) at=34.95n

* endless DN held
alterparam upheld=0
alterparam dnheld=1
alterparam vhold=0.40
alterparam icout=0.40
alterparam icmid=0.94
reset
tran 10p 40n 0 100p
let dumerr = 1000*abs(v(xtop.dum) - v(out))
meas tran dum_sink_start_mv find dumerr at=0.5n
meas tran dum_sink_mv find dumerr at=34.95n
meas tran out_sink_v find v(out) at=34.95n
.endc
.end
