headroom bench: saturation margin of every stack device
* ==============================================================================
* headroom.sp -- VDS - VDSAT of the stacks at both window ends
* ==============================================================================
* Both sources face OUT, which is held at 0.4 and 0.7 V. One unit of each
* ten-unit source stands for all of them.

.include harness.spice
.include ../cells/cp_top.spice

vupsrc upsrc 0 {vdd}
vdnsrc dnsrc 0 {vdd}
vensrc ensrc 0 {vdd}

xtop   vdda 0 en iref up dn out cp_top
vout   out 0 0.55

.control
save @n.xtop.xcore.xmn0.nsg13_lv_nmos[vds] @n.xtop.xcore.xmn0.nsg13_lv_nmos[vdss]
save @n.xtop.xcore.xmnc.nsg13_lv_nmos[vds] @n.xtop.xcore.xmnc.nsg13_lv_nmos[vdss]
save @n.xtop.xcore.xrn0.nsg13_lv_nmos[vds] @n.xtop.xcore.xrn0.nsg13_lv_nmos[vdss]
save @n.xtop.xcore.xrnc.nsg13_lv_nmos[vds] @n.xtop.xcore.xrnc.nsg13_lv_nmos[vdss]
save @n.xtop.xcore.xmp0.nsg13_lv_pmos[vds] @n.xtop.xcore.xmp0.nsg13_lv_pmos[vdss]
save @n.xtop.xcore.xmpc.nsg13_lv_pmos[vds] @n.xtop.xcore.xmpc.nsg13_lv_pmos[vdss]
save @n.xtop.xcore.xrp0.nsg13_lv_pmos[vds] @n.xtop.xcore.xrp0.nsg13_lv_pmos[vdss]
save @n.xtop.xcore.xrpc.nsg13_lv_pmos[vds] @n.xtop.xcore.xrpc.nsg13_lv_pmos[vdss]
dc vout 0.4 0.7 0.3
let mn  = 1000*(abs(@n.xtop.xcore.xmn0.nsg13_lv_nmos[vds]) - abs(@n.xtop.xcore.xmn0.nsg13_lv_nmos[vdss]))
let mnc = 1000*(abs(@n.xtop.xcore.xmnc.nsg13_lv_nmos[vds]) - abs(@n.xtop.xcore.xmnc.nsg13_lv_nmos[vdss]))
let rn  = 1000*(abs(@n.xtop.xcore.xrn0.nsg13_lv_nmos[vds]) - abs(@n.xtop.xcore.xrn0.nsg13_lv_nmos[vdss]))
let rnc = 1000*(abs(@n.xtop.xcore.xrnc.nsg13_lv_nmos[vds]) - abs(@n.xtop.xcore.xrnc.nsg13_lv_nmos[vdss]))
let mp  = 1000*(abs(@n.xtop.xcore.xmp0.nsg13_lv_pmos[vds]) - abs(@n.xtop.xcore.xmp0.nsg13_lv_pmos[vdss]))
let mpc = 1000*(abs(@n.xtop.xcore.xmpc.nsg13_lv_pmos[vds]) - abs(@n.xtop.xcore.xmpc.nsg13_lv_pmos[vdss]))
let rp  = 1000*(abs(@n.xtop.xcore.xrp0.nsg13_lv_pmos[vds]) - abs(@n.xtop.xcore.xrp0.nsg13_lv_pmos[vdss]))
let rpc = 1000*(abs(@n.xtop.xcore.xrpc.nsg13_lv_pmos[vds]) - abs(@n.xtop.xcore.xrpc.nsg13_lv_pmos[vdss]))
print mn mnc rn rnc mp mpc rp rpc
let nmin = vecmin(mn)
let nmin = (vecmin(mnc) < nmin) ? vecmin(mnc) : nmin
let pmin = vecmin(mp)
let pmin = (vecmin(mpc) < pmin) ? vecmin(mpc) : pmin
let rmin = vecmin(rn)
let rmin = (vecmin(rnc) < rmin) ? vecmin(rnc) : rmin
let rmin = (vecmin(rp) < rmin) ? vecmin(rp) : rmin
let rmin = (vecmin(rpc) < rmin) ? vecmin(rpc) : rmin
let worst = (nmin < pmin) ? nmin : pmin
let worst = (rmin < worst) ? rmin : worst
echo "n_stack_mv = $&nmin"
echo "p_stack_mv = $&pmin"
echo "replica_mv = $&rmin"
echo "margin_mv = $&worst"
.endc
.end
