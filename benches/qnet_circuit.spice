* ==============================================================================
* qnet_circuit.spice -- pump, filter, pulses and charge integrator of the
* qnet decks
* ==============================================================================
* Shared by qnet.sp, qnet_step.sp and qnet_seeds.sp, which include the
* harness and cp_top themselves. The leading pulse starts early by its lead
* and both pulses end together; vset, uplead and dnlead are set by
* alterparam in each deck.

.param period=6.4n edge=40p start=1n width=0.2n
.param vset=0.55 uplead=0 dnlead=0

vupsrc upsrc 0 pulse(0 {vdd} {start-uplead} {edge} {edge} {width+uplead-edge} {period})
vdnsrc dnsrc 0 pulse(0 {vdd} {start-dnlead} {edge} {edge} {width+dnlead-edge} {period})
vensrc ensrc 0 {vdd}

xtop   vdda 0 en iref up dn out cp_top
xlf    out lfgnd cp_lf
xvco   out lfgnd cap_cmim w=11.5u l=11.5u
vlf    lfgnd 0 0

* The filter's ground-return current also charges an integrator, 1 V per fC,
* and the charge is read from it. A trapezoid sum of the current
* samples of a gear run was off by up to 0.17 fC at a 5 ps step (tt, 0.55 V),
* where the integrator agreed with a 2.5 ps run within 0.023 fC.
fq     0 qfc vlf 1e6
cq     qfc 0 1n
rq     qfc 0 1e18

* The bench holds OUT at vset through 10 MEG, as the loop does at DC. With
* .ic alone the operating point at ss_cold fell back to a transient start,
* which left the buffer's offset servo frozen with DUM 52 mV below OUT.
* The idle pump draws 1 to 2 nA from OUT at ss_cold, 10 to 20 mV across the
* 10 MEG, so a slow servo adds hsrv to vset behind it: gsrv charges 1 F at
* 200 nA/V of error, against 10 GOhm and the 10 GOhm rshunt, a DC gain of
* about 1000. At the operating point OUT sits within 0.03 mV of vset; over
* a 90 ns run the source moves by less than 1e-16 V per mV of error. hsrv
* starts from 0 V, so the solver starts from the fixed hold at vset. In
* make seeds a servo that set the source alone lost the operating point of
* mismatch sample 7 at 0.40 V, and one of 10 uA/V that of sample 25; in a
* scratch run a nodeset of hsrv lost the nominal ss_cold point at 0.40 V
* (doc/failures.rst, item 26). vlf does not see the hold current.
vset   setp 0 {vset}
gsrv   0 hsrv setp out 200n
csrv   hsrv 0 1
rsrv   hsrv 0 10g
ehold  hold setp hsrv 0 1
rhold  hold out 10meg
