mismatch bench: UP against DN current over the window
* ==============================================================================
* mismatch.sp -- UP and DN currents and stack margins over the window
* ==============================================================================
* UP alone, then DN alone, each with OUT held and swept from 0.4 to 0.7 V.
* The worst |IUP - IDN| is taken as a share of the mean pump current.
* Stack margins are read from the labelled stack nets of the core. Each twin
* below is a copy of one core device whose terminals follow those nets, so
* its VDSAT is the core device's at the same bias. The twins load nothing,
* and the bench works the same on the schematic and on the extracted core.
* In a mismatch sample a twin takes its own draw, so its VDSAT is that of a
* device at the same bias rather than the core device's own.
* vpin reads the current into the IREF pin, which the bench's 10 MEG source
* resistance moves with the pin voltage.

.include harness.spice
.include ../cells/cp_top.spice

.param upon=1 dnon=0

vupsrc upsrc 0 {vdd*upon}
vdnsrc dnsrc 0 {vdd*dnon}
vensrc ensrc 0 {vdd}

vpin   iref irefpin 0
xtop   vdda 0 en irefpin up dn out cp_top
vout   out 0 0.55

* A few mismatch samples at ss_cold find no operating point from the
* default start, so the bias lines start near their values and the solver
* runs with tighter absolute tolerances. Samples 3 and 4 at ff_hot still
* failed with vntol=1e-5 and abstol=1e-11 on the extracted core.
.include bias_nodesets.spice
.nodeset v(xtop.dum)=0.55 v(xtop.rep)=0.55
.option vntol=1e-6 abstol=1e-12

* Logic nodes and steering lines from the held inputs (not the driver
* chains: see driver_nodesets.spice)
.include logic_nodesets.spice

* ------------------------------------------------------------------------------
* VDSAT twins
* ------------------------------------------------------------------------------
.subckt twin_n d g s
ed  dt 0 d 0 1
eg  gt 0 g 0 1
es  st 0 s 0 1
xm  dt gt st 0 sg13_lv_nmos w=24u l=2.5u ng=2
.ends twin_n
.subckt twin_nc d g s
ed  dt 0 d 0 1
eg  gt 0 g 0 1
es  st 0 s 0 1
xm  dt gt st 0 sg13_lv_nmos w=200u l=0.5u ng=20
.ends twin_nc
.subckt twin_p d g s b
ed  dt 0 d 0 1
eg  gt 0 g 0 1
es  st 0 s 0 1
eb  bt 0 b 0 1
xm  dt gt st bt sg13_lv_pmos w=16u l=0.6u ng=2
.ends twin_p
.subckt twin_pc d g s b
ed  dt 0 d 0 1
eg  gt 0 g 0 1
es  st 0 s 0 1
eb  bt 0 b 0 1
xm  dt gt st bt sg13_lv_pmos w=320u l=0.4u ng=40
.ends twin_pc

xmn0   xtop.xcore.nsd  xtop.vbn  0                              twin_n
xmnc   xtop.xcore.ncd  xtop.vcn  xtop.xcore.nsd                 twin_nc
xmp0   xtop.xcore.psd  xtop.vbp  vdda            vdda           twin_p
xmpc   xtop.xcore.pcd  xtop.vcp  xtop.xcore.psd  vdda           twin_pc
xrn0   xtop.xcore.rnsd xtop.vbn  0                              twin_n
xrnc   xtop.xcore.rncd xtop.vcn  xtop.xcore.rnsd                twin_nc
xrp0   xtop.xcore.rpsd xtop.vbp  vdda            vdda           twin_p
xrpc   xtop.xcore.rpcd xtop.vcp  xtop.xcore.rpsd vdda           twin_pc

.control
save i(vout) i(vpin)
save @n.xmn0.xm.nsg13_lv_nmos[vds] @n.xmn0.xm.nsg13_lv_nmos[vdss]
save @n.xmnc.xm.nsg13_lv_nmos[vds] @n.xmnc.xm.nsg13_lv_nmos[vdss]
save @n.xmp0.xm.nsg13_lv_pmos[vds] @n.xmp0.xm.nsg13_lv_pmos[vdss]
save @n.xmpc.xm.nsg13_lv_pmos[vds] @n.xmpc.xm.nsg13_lv_pmos[vdss]
save @n.xrn0.xm.nsg13_lv_nmos[vds] @n.xrn0.xm.nsg13_lv_nmos[vdss]
save @n.xrnc.xm.nsg13_lv_nmos[vds] @n.xrnc.xm.nsg13_lv_nmos[vdss]
save @n.xrp0.xm.nsg13_lv_pmos[vds] @n.xrp0.xm.nsg13_lv_pmos[vdss]
save @n.xrpc.xm.nsg13_lv_pmos[vds] @n.xrpc.xm.nsg13_lv_pmos[vdss]

* UP alone
dc vout 0.4 0.7 0.01
let iup = i(vout)
let ipin_up = i(vpin)
let mn0_up = vecmin(1000*(abs(@n.xmn0.xm.nsg13_lv_nmos[vds]) - abs(@n.xmn0.xm.nsg13_lv_nmos[vdss])))
let mnc_up = vecmin(1000*(abs(@n.xmnc.xm.nsg13_lv_nmos[vds]) - abs(@n.xmnc.xm.nsg13_lv_nmos[vdss])))
let mp0_up = vecmin(1000*(abs(@n.xmp0.xm.nsg13_lv_pmos[vds]) - abs(@n.xmp0.xm.nsg13_lv_pmos[vdss])))
let mpc_up = vecmin(1000*(abs(@n.xmpc.xm.nsg13_lv_pmos[vds]) - abs(@n.xmpc.xm.nsg13_lv_pmos[vdss])))
let rn0_up = vecmin(1000*(abs(@n.xrn0.xm.nsg13_lv_nmos[vds]) - abs(@n.xrn0.xm.nsg13_lv_nmos[vdss])))
let rnc_up = vecmin(1000*(abs(@n.xrnc.xm.nsg13_lv_nmos[vds]) - abs(@n.xrnc.xm.nsg13_lv_nmos[vdss])))
let rp0_up = vecmin(1000*(abs(@n.xrp0.xm.nsg13_lv_pmos[vds]) - abs(@n.xrp0.xm.nsg13_lv_pmos[vdss])))
let rpc_up = vecmin(1000*(abs(@n.xrpc.xm.nsg13_lv_pmos[vds]) - abs(@n.xrpc.xm.nsg13_lv_pmos[vdss])))

* DN alone
alterparam upon=0
alterparam dnon=1
reset
dc vout 0.4 0.7 0.01
let idn = -i(vout)
let ipin_dn = i(vpin)
let mn0_dn = vecmin(1000*(abs(@n.xmn0.xm.nsg13_lv_nmos[vds]) - abs(@n.xmn0.xm.nsg13_lv_nmos[vdss])))
let mnc_dn = vecmin(1000*(abs(@n.xmnc.xm.nsg13_lv_nmos[vds]) - abs(@n.xmnc.xm.nsg13_lv_nmos[vdss])))
let mp0_dn = vecmin(1000*(abs(@n.xmp0.xm.nsg13_lv_pmos[vds]) - abs(@n.xmp0.xm.nsg13_lv_pmos[vdss])))
let mpc_dn = vecmin(1000*(abs(@n.xmpc.xm.nsg13_lv_pmos[vds]) - abs(@n.xmpc.xm.nsg13_lv_pmos[vdss])))
let rn0_dn = vecmin(1000*(abs(@n.xrn0.xm.nsg13_lv_nmos[vds]) - abs(@n.xrn0.xm.nsg13_lv_nmos[vdss])))
let rnc_dn = vecmin(1000*(abs(@n.xrnc.xm.nsg13_lv_nmos[vds]) - abs(@n.xrnc.xm.nsg13_lv_nmos[vdss])))
let rp0_dn = vecmin(1000*(abs(@n.xrp0.xm.nsg13_lv_pmos[vds]) - abs(@n.xrp0.xm.nsg13_lv_pmos[vdss])))
let rpc_dn = vecmin(1000*(abs(@n.xrpc.xm.nsg13_lv_pmos[vds]) - abs(@n.xrpc.xm.nsg13_lv_pmos[vdss])))

* currents
let share = 200*abs(dc1.iup - idn)/(dc1.iup + idn)
let worst = vecmax(share)
let iupmin = vecmin(dc1.iup)*1e6
let idnmin = vecmin(idn)*1e6
let iupmax = vecmax(dc1.iup)*1e6
let idnmax = vecmax(idn)*1e6
echo "iup_min_ua = $&iupmin"
echo "idn_min_ua = $&idnmin"
echo "iup_max_ua = $&iupmax"
echo "idn_max_ua = $&idnmax"

* one core unit against the current into the IREF pin
let copy_up = 100*(dc1.iup/(10*dc1.ipin_up) - 1)
let copy_dn = 100*(idn/(10*ipin_dn) - 1)
let copy_up_min = vecmin(copy_up)
let copy_up_max = vecmax(copy_up)
let copy_dn_min = vecmin(copy_dn)
let copy_dn_max = vecmax(copy_dn)
let copy_lo = (copy_up_min + copy_dn_min - abs(copy_up_min - copy_dn_min))/2
let copy_hi = (copy_up_max + copy_dn_max + abs(copy_up_max - copy_dn_max))/2
let copy_worst = (abs(copy_lo) + abs(copy_hi) + abs(abs(copy_lo) - abs(copy_hi)))/2
let ipin = ipin_dn[0]*1e6
echo "iref_pin_ua = $&ipin"
echo "copy_min_pct = $&copy_lo"
echo "copy_max_pct = $&copy_hi"
echo "copy_pct = $&copy_worst"
echo "worst_pct = $&worst"

* VDS - VDSAT, smallest over both sweeps
let mn0 = (dc1.mn0_up + mn0_dn - abs(dc1.mn0_up - mn0_dn))/2
echo "margin_mn0_mv = $&mn0"
let mnc = (dc1.mnc_up + mnc_dn - abs(dc1.mnc_up - mnc_dn))/2
echo "margin_mnc_mv = $&mnc"
let mp0 = (dc1.mp0_up + mp0_dn - abs(dc1.mp0_up - mp0_dn))/2
echo "margin_mp0_mv = $&mp0"
let mpc = (dc1.mpc_up + mpc_dn - abs(dc1.mpc_up - mpc_dn))/2
echo "margin_mpc_mv = $&mpc"
let rn0 = (dc1.rn0_up + rn0_dn - abs(dc1.rn0_up - rn0_dn))/2
echo "margin_rn0_mv = $&rn0"
let rnc = (dc1.rnc_up + rnc_dn - abs(dc1.rnc_up - rnc_dn))/2
echo "margin_rnc_mv = $&rnc"
let rp0 = (dc1.rp0_up + rp0_dn - abs(dc1.rp0_up - rp0_dn))/2
echo "margin_rp0_mv = $&rp0"
let rpc = (dc1.rpc_up + rpc_dn - abs(dc1.rpc_up - rpc_dn))/2
echo "margin_rpc_mv = $&rpc"
let worst_margin = mn0
let worst_margin = (worst_margin + mnc - abs(worst_margin - mnc))/2
let worst_margin = (worst_margin + mp0 - abs(worst_margin - mp0))/2
let worst_margin = (worst_margin + mpc - abs(worst_margin - mpc))/2
let worst_margin = (worst_margin + rn0 - abs(worst_margin - rn0))/2
let worst_margin = (worst_margin + rnc - abs(worst_margin - rnc))/2
let worst_margin = (worst_margin + rp0 - abs(worst_margin - rp0))/2
let worst_margin = (worst_margin + rpc - abs(worst_margin - rpc))/2
echo "margin_mv = $&worst_margin"
.endc
.end
