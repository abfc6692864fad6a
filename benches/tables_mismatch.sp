tables mismatch bench: IUP - IDN of one mismatch sample against VOUT
* ==============================================================================
* tables_mismatch.sp -- IUP - IDN of one sample against VOUT
* ==============================================================================
* Both sides drive OUT, so i(vout) is IUP - IDN plus the leakage at OUT. At
* tt (seed 7) this differed from separate UP and DN sweeps by 0.11 to
* 0.65 nA over the sweep, which is the leakage of 0.12 to 0.65 nA, against a
* sample spread of 0.55 uA. Separate sweeps took 8.6 s a sample at tt. The
* sweeps start at 0.55 V and cover the points of tables_dc.sp, in 10 mV steps
* of which meas/tables.tcl keeps the 50 mV grid: in 50 mV steps the last step,
* from 1.10 to 1.15 V above a supply of 1.14 V, took about 80 s (ss_hot,
* sample 20), and the whole sample 102 s against 10 s.

.include harness.spice
.include ../cells/cp_top.spice

vupsrc upsrc 0 {vdd}
vdnsrc dnsrc 0 {vdd}
vensrc ensrc 0 {vdd}

xtop   vdda 0 en iref up dn out cp_top

* bench fixture holding OUT
vout   out 0 0.55
.csparam vtop={vdd}

.include bias_nodesets.spice
.nodeset v(xtop.dum)=0.55 v(xtop.rep)=0.55
* Both sides held on. The EN pair is set too, because sample 22 with fs
* devices at -20 C and 1.14 V found no operating point without it.
.param upon=1 dnon=1
.include logic_nodesets.spice
.include driver_nodesets.spice
.option vntol=1e-6 abstol=1e-12

.control
set wr_singlescale
set wr_vecnames
save i(vout) v(out)
let top = 0.05 * ceil(vtop / 0.05 - 1e-6) + 0.005
dc vout 0.55 0 -0.01
let vout = v(out)
let idiff = i(vout)
wrdata tables_mismatch_low.txt vout idiff
dc vout 0.55 $&top 0.01
let vout = v(out)
let idiff = i(vout)
wrdata tables_mismatch_high.txt vout idiff
.endc
.end
