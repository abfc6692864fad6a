dummy mismatch bench: static dummy-node offset of the idle pump
* ==============================================================================
* dummy_mismatch.sp -- static |VDUM - VOUT| of the idle pump
* ==============================================================================
* UP and DN are low, so both sources face DUM and the buffer carries only
* their difference. OUT is held and swept over the window. Run with
* mismatch, each seed gives one sample of the buffer's own offset.

.include harness.spice
.include ../cells/cp_top.spice

vupsrc upsrc 0 0
vdnsrc dnsrc 0 0
vensrc ensrc 0 {vdd}

xtop   vdda 0 en iref up dn out cp_top
vout   out 0 0.55

* same start and tolerances as the mismatch bench
.nodeset v(iref)={0.5*vdd} v(xtop.vbn)={0.22*vdd} v(xtop.vcn)=0.55 v(xtop.vcp)={vdd-0.7}
.nodeset v(xtop.vbp)={vdd-0.5} v(xtop.vpb)={vdd-0.55} v(xtop.vnb)=0.42
.nodeset v(xtop.dum)=0.55 v(xtop.rep)=0.55
.option vntol=1e-6 abstol=1e-12

* logic nodes and steering lines of the idle pump
.nodeset v(upb)={vdd} v(up)=0 v(dnb)={vdd} v(dn)=0 v(enb)=0 v(en)={vdd}
.nodeset v(xtop.upn)={vdd} v(xtop.upd)=0 v(xtop.dno)=0 v(xtop.dnd)={vdd}

.control
save v(out) v(xtop.dum)
dc vout 0.4 0.7 0.05
let offset = 1000*abs(v(xtop.dum) - v(out))
let dum_offset_mv = vecmax(offset)
print dum_offset_mv
.endc
.end
