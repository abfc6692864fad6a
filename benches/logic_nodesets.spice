* ==============================================================================
* logic_nodesets.spice -- starting values of the logic nodes, UP and DN held
* ==============================================================================
* The deck sets upon and dnon to 1 where UP or DN is held high and to 0
* where it is held low, and EN is high. The nodes of the harness inverters
* and the four steering lines then start at their logic levels: a tt
* mismatch sample found no operating point at node upb, and the planted
* narrow UPD pull-down none at ss_hot, before these were set. The driver
* chains between them are set by driver_nodesets.spice.
.nodeset v(upb)={vdd*(1-upon)} v(up)={vdd*upon} v(dnb)={vdd*(1-dnon)} v(dn)={vdd*dnon}
.nodeset v(enb)=0 v(en)={vdd}
.nodeset v(xtop.upn)={vdd*(1-upon)} v(xtop.upd)={vdd*upon}
.nodeset v(xtop.dno)={vdd*dnon} v(xtop.dnd)={vdd*(1-dnon)}
