* ==============================================================================
* driver_nodesets.spice -- starting values of the driver chains, UP and DN held
* ==============================================================================
* Included after logic_nodesets.spice, with upon and dnon as there. Each
* chain holds two cross-coupled pairs (ut2/uc2 and ut/uc on the UP side), so
* a start from nothing can sit between their states. They were set while
* every dummy mismatch sample at ss_cold found no operating point (trouble
* at node xtop.xdrv.ui, then at iref); what mended those samples was the
* sweep start at 0.55 V of dummy_mismatch.sp, and no run has shown these
* lines needed on their own. Both chains invert in the same order: input inverter,
* buffer, enable gate, ub, then the true (t) and complementary (c) branches
* of three stages each. The mismatch bench does not include this file:
* with it, its sample 22 at ss_cold found no operating point (trouble with
* node iref), and without it that sample and sample 25 at ss_hot converged.
.nodeset v(xtop.xdrv.ui)={vdd*(1-upon)} v(xtop.xdrv.us)={vdd*upon}
.nodeset v(xtop.xdrv.ux)={vdd*(1-upon)} v(xtop.xdrv.um)=0 v(xtop.xdrv.ub)={vdd*upon}
.nodeset v(xtop.xdrv.ut1)={vdd*upon} v(xtop.xdrv.ut2)={vdd*(1-upon)} v(xtop.xdrv.ut)={vdd*upon}
.nodeset v(xtop.xdrv.uc1)={vdd*(1-upon)} v(xtop.xdrv.uc2)={vdd*upon} v(xtop.xdrv.uc)={vdd*(1-upon)}
.nodeset v(xtop.xdrv.di)={vdd*(1-dnon)} v(xtop.xdrv.ds)={vdd*dnon}
.nodeset v(xtop.xdrv.dx)={vdd*(1-dnon)} v(xtop.xdrv.dm)=0 v(xtop.xdrv.db)={vdd*dnon}
.nodeset v(xtop.xdrv.dt1)={vdd*dnon} v(xtop.xdrv.dt2)={vdd*(1-dnon)} v(xtop.xdrv.dt)={vdd*dnon}
.nodeset v(xtop.xdrv.dc1)={vdd*(1-dnon)} v(xtop.xdrv.dc2)={vdd*dnon} v(xtop.xdrv.dc)={vdd*(1-dnon)}
