tables buffer bench: dummy node response to a charge packet
* ==============================================================================
* tables_buffer.sp -- dummy node response to a charge packet
* ==============================================================================
* Both sides are steered to DUM, and a 30 fC packet into DUM moves it about
* 3 mV off OUT, which the buffer then drains.

.include harness.spice
.include ../cells/cp_top.spice

.param vset=0.55
.param edge=40p at=5n

vupsrc upsrc 0 0
vdnsrc dnsrc 0 0
vensrc ensrc 0 {vdd}

xtop   vdda 0 en iref up dn out cp_top

* bench fixtures holding OUT and injecting 100 uA for 300 ps into DUM
vout    out 0 {vset}
ipacket 0 packet pwl(0 0 {at} 0 {at+edge} 100u {at+300p} 100u {at+300p+edge} 0)
vpacket packet xtop.dum 0

* nodesets from the DC run, added by the driver as for tables_pulse.sp

* A 100 ps step gave tau and Cdum within 0.3 % of a 5 ps run at tt.
.control
set wr_singlescale
set wr_vecnames
save v(out) v(xtop.dum) i(vpacket)
tran 100p 40n 0 100p
let vdiff = v(xtop.dum) - v(out)
let ipacket = i(vpacket)
wrdata tables_buffer.txt vdiff ipacket
.endc
.end
