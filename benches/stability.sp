stability bench: servo, buffer and reference loop gain by Tian's method
* ==============================================================================
* stability.sp -- servo, buffer and reference loop phase margin
* ==============================================================================
* The blocks are wired as in cp_top, with one probe in each loop. The servo
* probe sits between the replica node and the servo input, so Cc and Rz stay
* on the replica side as a local loop around the P sources. The buffer probe
* sits between DUM and the buffer's sense input. The reference probe sits
* between IREF and the gate of the VBN follower in cp_bias.
* Each probe is Vi with its plus side on the driving node and Ii into that
* node. OUT is held at each window point with both sources on.

.include harness.spice
.include ../cells/cp_top.spice

.param vsetmv=550 acvr=0 acir=0 acvb=0 acib=0 acvq=0 aciq=0

vupsrc upsrc 0 {vdd}
vdnsrc dnsrc 0 {vdd}
vensrc ensrc 0 {vdd}

* ------------------------------------------------------------------------------
* Pump as in cp_top, with the loops opened for the probes
* ------------------------------------------------------------------------------
xbias  vdda 0 en iref refgate vbn vcn vcp vpb vnb             cp_bias
xdrv   vdda 0 en up dn upn upd dno dnd                        cp_drv
xcore  vdda 0 vbp vbn vcp vcn upn upd dno dnd out dum rep    cp_core
xota   vdda 0 en repi out vbp vpb vnb                         cp_ota
xbuf   vdda 0 en out dumi dum vpb vnb                         cp_buf
xcomp  vbp rep 0                                               cp_comp
xwvcn  vcn 0 cparasitic c=30f
xwvcp  vcp 0 cparasitic c=30f
xwvpb  vpb 0 cparasitic c=20f
xwvnb  vnb 0 cparasitic c=20f

vir    rep repi dc 0 ac {acvr}
iir    0   rep  dc 0 ac {acir}
vib    dum dumi dc 0 ac {acvb}
iib    0   dum  dc 0 ac {acib}
viq    iref refgate dc 0 ac {acvq}
iiq    0    iref    dc 0 ac {aciq}

vout   out 0 {vsetmv/1000}

.control
set wr_singlescale
set wr_vecnames
foreach point 400 550 700
  alterparam vsetmv=$point

* servo loop
  alterparam acvr=1
  reset
  ac dec 20 1k 1g
  let vx1r = v(rep)
  let ivi1r = i(vir)
  alterparam acvr=0
  alterparam acir=1
  reset
  ac dec 20 1k 1g
  let vx1 = ac1.vx1r
  let ivi1 = ac1.ivi1r
  let vx2 = v(rep)
  let ivi2 = i(vir)
  wrdata tian_rep_{$point}mv.txt vx1 ivi1 vx2 ivi2
  alterparam acir=0
  destroy all

* buffer loop
  alterparam acvb=1
  reset
  ac dec 20 1k 1g
  let vx1b = v(dum)
  let ivi1b = i(vib)
  alterparam acvb=0
  alterparam acib=1
  reset
  ac dec 20 1k 1g
  let vx1 = ac1.vx1b
  let ivi1 = ac1.ivi1b
  let vx2 = v(dum)
  let ivi2 = i(vib)
  wrdata tian_buf_{$point}mv.txt vx1 ivi1 vx2 ivi2
  alterparam acib=0
  destroy all

* reference loop
  alterparam acvq=1
  reset
  ac dec 20 1k 1g
  let vx1q = v(iref)
  let ivi1q = i(viq)
  alterparam acvq=0
  alterparam aciq=1
  reset
  ac dec 20 1k 1g
  let vx1 = ac1.vx1q
  let ivi1 = ac1.ivi1q
  let vx2 = v(iref)
  let ivi2 = i(viq)
  wrdata tian_ref_{$point}mv.txt vx1 ivi1 vx2 ivi2
  alterparam aciq=0
  destroy all
end
.endc
.end
