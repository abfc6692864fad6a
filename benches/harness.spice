* ==============================================================================
* harness.spice -- supplies, reference and logic drive for the benches
* ==============================================================================
* Each deck defines the logic sources vupsrc, vdnsrc and vensrc. The IP runs
* from vdda alone, so i(vdda) is its supply current.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Both supplies may start at vstart times vdd and ramp to vdd in tramp.
.param vstart=1 tramp=1u
vdda   vdda 0 pwl(0 {vdd*vstart} {tramp} {vdd})
vddl   vddl 0 pwl(0 {vdd*vstart} {tramp} {vdd})

* ------------------------------------------------------------------------------
* Reference current, 10 uA
* ------------------------------------------------------------------------------
* A mirror output of about 10 MEG and 1 pF of routing, as the reference
* generator presents it.
iiref  vddl iref dc 10u ac 0
rirefo vddl iref 10meg
cirefo iref 0 1p

* ------------------------------------------------------------------------------
* UP, DN and EN drive
* ------------------------------------------------------------------------------
* Two kit inverters give each logic input real edges and source impedance.
xiup1  upb upsrc vddl 0 sg13g2_inv_1
xiup2  up  upb   vddl 0 sg13g2_inv_2
xidn1  dnb dnsrc vddl 0 sg13g2_inv_1
xidn2  dn  dnb   vddl 0 sg13g2_inv_2
xien1  enb ensrc vddl 0 sg13g2_inv_1
xien2  en  enb   vddl 0 sg13g2_inv_1
