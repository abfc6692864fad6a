* ==============================================================================
* cp_drv.spice -- complementary steering drivers for UP and DN
* ==============================================================================

* The UP and DN paths are the same circuit on the same load, because each
* steering pair hangs 32 um of PMOS and 16 um of NMOS gate on both of its
* lines. Their widths therefore match by construction and not by sizing.
*
* Each path splits after its first inverter into a pass-gate branch and an
* inverter branch with one stage fewer in delay. Both outputs of a pair cross
* near 0.65 V at every corner, so the feedthrough of the turning-on and the
* turning-off gates cancels on pcd and ncd. The crossing is set by the pass
* gate. At 4u/8u it moved to 0.86 V on the falling edge and gave a 100 ps UP-DN
* width difference at ff_hot, OUT = 0.4 V.
*
* A short gap with both halves of a pair off is accepted at mid-window. It
* moves pcd and ncd by less than 40 mV.
*
* Every stage up to the enable gate drives at most about three times its own
* gate. A node that has not settled when the next edge of a 200 ps pulse
* arrives makes the delay depend on the pulse width, so a 40 ps lead reached
* the switches as 43.4 ps at ss_hot when the kit inverter drove the enable
* gate directly. With the two small inverters in front it arrives as 41.9 ps
* (scratch runs, OUT held at 0.55 V).

.subckt cp_drv VDD VSS EN UP DN UPN UPD DNO DND

* ------------------------------------------------------------------------------
* UP path
* ------------------------------------------------------------------------------
* input buffer
XuiN   ui   UP   VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1  ; about one kit inv_2 of load
XuiP   ui   UP   VDD  VDD  sg13_lv_pmos w=3u   l=0.13u ng=1
XusN   us   ui   VSS  VSS  sg13_lv_nmos w=4u   l=0.13u ng=1  ; about 2.7x the input stage
XusP   us   ui   VDD  VDD  sg13_lv_pmos w=8u   l=0.13u ng=1

* enable gate, held high while EN is low so UPD is low and UPN high
XugN1  ux   us   um   VSS  sg13_lv_nmos w=8u   l=0.13u ng=1
XugN2  um   EN   VSS  VSS  sg13_lv_nmos w=8u   l=0.13u ng=1  ; stacked pair as strong as one 4u device
XugP1  ux   us   VDD  VDD  sg13_lv_pmos w=6u   l=0.13u ng=1
XugP2  ux   EN   VDD  VDD  sg13_lv_pmos w=4u   l=0.13u ng=1

XubN   ub   ux   VSS  VSS  sg13_lv_nmos w=6u   l=0.13u ng=1  ; drives both branches, about 2x its gate
XubP   ub   ux   VDD  VDD  sg13_lv_pmos w=12u  l=0.13u ng=1

* pass-gate branch
XutN   ut1  VDD  ub   VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1  ; sets the crossing level
XutP   ut1  VSS  ub   VDD  sg13_lv_pmos w=3u   l=0.13u ng=1
Xut2N  ut2  ut1  VSS  VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
Xut2P  ut2  ut1  VDD  VDD  sg13_lv_pmos w=6u   l=0.13u ng=1
Xut3N  ut   ut2  VSS  VSS  sg13_lv_nmos w=6u   l=0.13u ng=1
Xut3P  ut   ut2  VDD  VDD  sg13_lv_pmos w=12u  l=0.13u ng=2

* inverter branch
Xuc1N  uc1  ub   VSS  VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
Xuc1P  uc1  ub   VDD  VDD  sg13_lv_pmos w=4u   l=0.13u ng=1
Xuc2N  uc2  uc1  VSS  VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
Xuc2P  uc2  uc1  VDD  VDD  sg13_lv_pmos w=6u   l=0.13u ng=1
Xuc3N  uc   uc2  VSS  VSS  sg13_lv_nmos w=6u   l=0.13u ng=1
Xuc3P  uc   uc2  VDD  VDD  sg13_lv_pmos w=12u  l=0.13u ng=2

* weak cross-coupled pairs aligning the branches
Xuj1N  uc2  ut2  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
Xuj1P  uc2  ut2  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
Xuj2N  ut2  uc2  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
Xuj2P  ut2  uc2  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
Xuk1N  uc   ut   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
Xuk1P  uc   ut   VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
Xuk2N  ut   uc   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
Xuk2P  ut   uc   VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1

* output stages, 20-80 % edges of 25 ps at ss_hot
XuoTN  UPN  ut   VSS  VSS  sg13_lv_nmos w=12u  l=0.13u ng=3
XuoTP  UPN  ut   VDD  VDD  sg13_lv_pmos w=24u  l=0.13u ng=6
XuoCN  UPD  uc   VSS  VSS  sg13_lv_nmos w=12u  l=0.13u ng=3
XuoCP  UPD  uc   VDD  VDD  sg13_lv_pmos w=24u  l=0.13u ng=6

* ------------------------------------------------------------------------------
* DN path
* ------------------------------------------------------------------------------
* input buffer
XdiN   di   DN   VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1  ; about one kit inv_2 of load
XdiP   di   DN   VDD  VDD  sg13_lv_pmos w=3u   l=0.13u ng=1
XdsN   ds   di   VSS  VSS  sg13_lv_nmos w=4u   l=0.13u ng=1  ; about 2.7x the input stage
XdsP   ds   di   VDD  VDD  sg13_lv_pmos w=8u   l=0.13u ng=1

* enable gate, held high while EN is low so DNO is low and DND high
XdgN1  dx   ds   dm   VSS  sg13_lv_nmos w=8u   l=0.13u ng=1
XdgN2  dm   EN   VSS  VSS  sg13_lv_nmos w=8u   l=0.13u ng=1  ; stacked pair as strong as one 4u device
XdgP1  dx   ds   VDD  VDD  sg13_lv_pmos w=6u   l=0.13u ng=1
XdgP2  dx   EN   VDD  VDD  sg13_lv_pmos w=4u   l=0.13u ng=1

XdbN   db   dx   VSS  VSS  sg13_lv_nmos w=6u   l=0.13u ng=1  ; drives both branches, about 2x its gate
XdbP   db   dx   VDD  VDD  sg13_lv_pmos w=12u  l=0.13u ng=1

* pass-gate branch
XdtN   dt1  VDD  db   VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1
XdtP   dt1  VSS  db   VDD  sg13_lv_pmos w=3u   l=0.13u ng=1
Xdt2N  dt2  dt1  VSS  VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
Xdt2P  dt2  dt1  VDD  VDD  sg13_lv_pmos w=6u   l=0.13u ng=1
Xdt3N  dt   dt2  VSS  VSS  sg13_lv_nmos w=6u   l=0.13u ng=1
Xdt3P  dt   dt2  VDD  VDD  sg13_lv_pmos w=12u  l=0.13u ng=2

* inverter branch
Xdc1N  dc1  db   VSS  VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
Xdc1P  dc1  db   VDD  VDD  sg13_lv_pmos w=4u   l=0.13u ng=1
Xdc2N  dc2  dc1  VSS  VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
Xdc2P  dc2  dc1  VDD  VDD  sg13_lv_pmos w=6u   l=0.13u ng=1
Xdc3N  dc   dc2  VSS  VSS  sg13_lv_nmos w=6u   l=0.13u ng=1
Xdc3P  dc   dc2  VDD  VDD  sg13_lv_pmos w=12u  l=0.13u ng=2

* cross-coupled pairs
Xdj1N  dc2  dt2  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdj1P  dc2  dt2  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
Xdj2N  dt2  dc2  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdj2P  dt2  dc2  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
Xdk1N  dc   dt   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
Xdk1P  dc   dt   VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
Xdk2N  dt   dc   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
Xdk2P  dt   dc   VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1

* output stages
XdoTN  DND  dt   VSS  VSS  sg13_lv_nmos w=12u  l=0.13u ng=3
XdoTP  DND  dt   VDD  VDD  sg13_lv_pmos w=24u  l=0.13u ng=6
XdoCN  DNO  dc   VSS  VSS  sg13_lv_nmos w=12u  l=0.13u ng=3
XdoCP  DNO  dc   VDD  VDD  sg13_lv_pmos w=24u  l=0.13u ng=6

.ends cp_drv
