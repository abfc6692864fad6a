* ==============================================================================
* cp_drv.spice -- complementary steering drivers for UP and DN
* ==============================================================================

* Each pair crosses near the rail where the switch half whose source is the
* current-source node conducts, because that half corrects itself as the node
* moves. On the UP pair that is the 32u PMOS, so the UP outputs fall fast and
* rise slowly, and both gates are low at the switch-over. On the DN pair it
* is the 16u NMOS, so the DN outputs rise fast and both gates are high.
*
* The two paths share the front end. Their output stages are mirrored, so the
* UP and DN delays match by sizing and not by construction. The sizes are
* set at tt. At the ss corners a 200 ps pulse is not fully developed, and the
* widths and the 40 ps lead charge still miss there.

.subckt cp_drv VDD VSS EN UP DN UPN UPD DNO DND

* ------------------------------------------------------------------------------
* UP path
* ------------------------------------------------------------------------------
* enable gate, held high while EN is low so UPD is low and UPN high
XugN1  ux   UP   um   VSS  sg13_lv_nmos w=3.4u l=0.13u ng=1  ; pull-down set for equal rise and fall delay
XugN2  um   EN   VSS  VSS  sg13_lv_nmos w=3.4u l=0.13u ng=1
XugP1  ux   UP   VDD  VDD  sg13_lv_pmos w=4u   l=0.13u ng=1
XugP2  ux   EN   VDD  VDD  sg13_lv_pmos w=4u   l=0.13u ng=1

* true branch
* The pass gate is half the inverter width. At that size the UP and DN
* widths from a 200 ps pulse agreed within 2 ps at tt (2u/4u gave 32 ps).
XutN   uxt  VDD  ux   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XutP   uxt  VSS  ux   VDD  sg13_lv_pmos w=2u   l=0.13u ng=1

* complement branch
XucN   uy   ux   VSS  VSS  sg13_lv_nmos w=2u   l=0.13u ng=1  ; drives 12 um of output gate
XucP   uy   ux   VDD  VDD  sg13_lv_pmos w=4u   l=0.13u ng=1

* weak cross-coupled pair aligning the branches
Xuk1N  uy   uxt  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
Xuk1P  uy   uxt  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
Xuk2N  uxt  uy   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
Xuk2P  uxt  uy   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1

* output stages, about 100 fF of switch gate each
XuoTN  UPD  uxt  VSS  VSS  sg13_lv_nmos w=6u   l=0.13u ng=2  ; nmos-heavy, falling edge leads
XuoTP  UPD  uxt  VDD  VDD  sg13_lv_pmos w=6u   l=0.13u ng=2
XuoCN  UPN  uy   VSS  VSS  sg13_lv_nmos w=6u   l=0.13u ng=2
XuoCP  UPN  uy   VDD  VDD  sg13_lv_pmos w=6u   l=0.13u ng=2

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
XdcN   dy   dx   VSS  VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XdcP   dy   dx   VDD  VDD  sg13_lv_pmos w=4u   l=0.13u ng=1

* cross-coupled pair
Xdk1N  dy   dxt  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdk1P  dy   dxt  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
Xdk2N  dxt  dy   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdk2P  dxt  dy   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1

* output stages
XdoTN  DNO  dxt  VSS  VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XdoTP  DNO  dxt  VDD  VDD  sg13_lv_pmos w=10u  l=0.13u ng=3  ; pmos-heavy, rising edge leads
XdoCN  DND  dy   VSS  VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XdoCP  DND  dy   VDD  VDD  sg13_lv_pmos w=10u  l=0.13u ng=3

.ends cp_drv
