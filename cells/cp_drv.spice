* ==============================================================================
* cp_drv.spice -- complementary steering drivers for UP and DN
* ==============================================================================

* The UP and DN paths are the same circuit with the same loads, so their delays
* match by construction.
*
* The final stages are pmos-heavy, so a pair crosses at about 0.58 of VDD. On
* the leading edge the rising output is 7 to 14 ps ahead of the falling one,
* and on the trailing edge the two are within 5 ps. Both gates of a pair are
* then briefly high, which keeps the nmos halves of both switches on through
* the switch-over. Of the crossing levels tried (0.39, 0.53, 0.63 and 0.73 of
* VDD at typical), this one gave the smallest drain excursion and charge error.

.subckt cp_drv VDD VSS EN UP DN UPN UPD DNO DND

* ------------------------------------------------------------------------------
* UP path
* ------------------------------------------------------------------------------
* enable gate, held high while EN is low so UPD is low and UPN high
XugN1  ux   UP   um   VSS  sg13_lv_nmos w=3.4u l=0.13u ng=1  ; pull-down set for equal rise and fall delay
XugN2  um   EN   VSS  VSS  sg13_lv_nmos w=3.4u l=0.13u ng=1
XugP1  ux   UP   VDD  VDD  sg13_lv_pmos w=4u   l=0.13u ng=1
XugP2  ux   EN   VDD  VDD  sg13_lv_pmos w=4u   l=0.13u ng=1

* true branch, pass gate in place of one inverter delay
XutN   uxt  VDD  ux   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XutP   uxt  VSS  ux   VDD  sg13_lv_pmos w=2u   l=0.13u ng=1

* complement branch
XucN   uy   ux   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XucP   uy   ux   VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1

* weak cross-coupled pair aligning the branches
Xuk1N  uy   uxt  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
Xuk1P  uy   uxt  VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
Xuk2N  uxt  uy   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
Xuk2P  uxt  uy   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1

* output stages, 35 fF each
XuoTN  UPD  uxt  VSS  VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XuoTP  UPD  uxt  VDD  VDD  sg13_lv_pmos w=4.5u l=0.13u ng=1  ; pmos-heavy, rising edge leads
XuoCN  UPN  uy   VSS  VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XuoCP  UPN  uy   VDD  VDD  sg13_lv_pmos w=4.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* DN path
* ------------------------------------------------------------------------------
* enable gate, held high while EN is low so DNO is low and DND high
XdgN1  dx   DN   dm   VSS  sg13_lv_nmos w=3.4u l=0.13u ng=1
XdgN2  dm   EN   VSS  VSS  sg13_lv_nmos w=3.4u l=0.13u ng=1
XdgP1  dx   DN   VDD  VDD  sg13_lv_pmos w=4u   l=0.13u ng=1
XdgP2  dx   EN   VDD  VDD  sg13_lv_pmos w=4u   l=0.13u ng=1

* true branch
XdtN   dxt  VDD  dx   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XdtP   dxt  VSS  dx   VDD  sg13_lv_pmos w=2u   l=0.13u ng=1

* complement branch
XdcN   dy   dx   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XdcP   dy   dx   VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1

* cross-coupled pair
Xdk1N  dy   dxt  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
Xdk1P  dy   dxt  VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
Xdk2N  dxt  dy   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
Xdk2P  dxt  dy   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1

* output stages
XdoTN  DNO  dxt  VSS  VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XdoTP  DNO  dxt  VDD  VDD  sg13_lv_pmos w=4.5u l=0.13u ng=1
XdoCN  DND  dy   VSS  VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XdoCP  DND  dy   VDD  VDD  sg13_lv_pmos w=4.5u l=0.13u ng=1

.ends cp_drv
