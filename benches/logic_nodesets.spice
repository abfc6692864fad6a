* ==============================================================================
* logic_nodesets.spice -- starting values of the logic nodes, UP and DN held
* ==============================================================================
* The deck sets upon and dnon to 1 where UP or DN is held high and to 0
* where it is held low, and EN is high. Every node of the harness inverters,
* of both driver chains and of the four steering lines then starts at its
* logic level. The driver chains hold two cross-coupled pairs each (ut2/uc2
* and ut/uc on the UP side), so a start from nothing can sit between their
* states: a tt mismatch sample found no operating point at node upb, the
* planted narrow UPD pull-down none at ss_hot, and every dummy mismatch
* sample at ss_cold none at node xtop.xdrv.ui, before these were set.
* Both chains invert in the same order: input inverter, buffer, enable gate,
* ub, then the true (t) and complementary (c) branches of three stages each.
.nodeset v(upb)={vdd*(1-upon)} v(up)={vdd*upon} v(dnb)={vdd*(1-dnon)} v(dn)={vdd*dnon}
.nodeset v(enb)=0 v(en)={vdd}
.nodeset v(xtop.upn)={vdd*(1-upon)} v(xtop.upd)={vdd*upon}
.nodeset v(xtop.dno)={vdd*dnon} v(xtop.dnd)={vdd*(1-dnon)}
.nodeset v(xtop.xdrv.ui)={vdd*(1-upon)} v(xtop.xdrv.us)={vdd*upon}
.nodeset v(xtop.xdrv.ux)={vdd*(1-upon)} v(xtop.xdrv.um)=0 v(xtop.xdrv.ub)={vdd*upon}
.nodeset v(xtop.xdrv.ut1)={vdd*upon} v(xtop.xdrv.ut2)={vdd*(1-upon)} v(xtop.xdrv.ut)={vdd*upon}
.nodeset v(xtop.xdrv.uc1)={vdd*(1-upon)} v(xtop.xdrv.uc2)={vdd*upon} v(xtop.xdrv.uc)={vdd*(1-upon)}
.nodeset v(xtop.xdrv.di)={vdd*(1-dnon)} v(xtop.xdrv.ds)={vdd*dnon}
.nodeset v(xtop.xdrv.dx)={vdd*(1-dnon)} v(xtop.xdrv.dm)=0 v(xtop.xdrv.db)={vdd*dnon}
.nodeset v(xtop.xdrv.dt1)={vdd*dnon} v(xtop.xdrv.dt2)={vdd*(1-dnon)} v(xtop.xdrv.dt)={vdd*dnon}
.nodeset v(xtop.xdrv.dc1)={vdd*(1-dnon)} v(xtop.xdrv.dc2)={vdd*dnon} v(xtop.xdrv.dc)={vdd*(1-dnon)}
