* ==============================================================================
* cp_core.spice -- steered current sources and replica branch
* ==============================================================================
* Main and replica sources are ten matched units each, so the common-centroid
* layout draws one unit cell. The replica repeats the main stack exactly,
* including its transmission gates held on, so REP sits at the drain voltages
* of the main stack and the servo copies IDN onto IUP.

.subckt cp_core VDD VSS VBP VBN VCP VCN UPN UPD DNO DND OUT DUM REP

* ------------------------------------------------------------------------------
* Main P source, 10 units
* ------------------------------------------------------------------------------
* 16u/0.6u at 10 uA: ID/W 0.63 uA/um, gm/ID about 15 at tt (VDSAT about 0.13 V,
* 0.16 V at ss_hot). Area 96 um2 for 100 uA keeps sigma(dI/I) near 0.5 %.
xmp0   psd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u
xmp1   psd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u
xmp2   psd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u
xmp3   psd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u
xmp4   psd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u
xmp5   psd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u
xmp6   psd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u
xmp7   psd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u
xmp8   psd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u
xmp9   psd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u

* cascode 200u/0.4u: ID/W 0.5 uA/um, gm/ID about 18, drop about 0.17 V
xmpc   pcd VCP psd VDD sg13_lv_pmos w=200u l=0.4u ng=20

* ------------------------------------------------------------------------------
* Main N source, 10 units
* ------------------------------------------------------------------------------
* 12u/2.5u at 10 uA: ID/W 0.83 uA/um, gm/ID about 15 at tt. Long L for flicker
* noise and output resistance; 300 um2 for 100 uA holds sigma(dI/I) near 0.5 %.
xmn0   nsd VBN VSS VSS sg13_lv_nmos w=12u l=2.5u
xmn1   nsd VBN VSS VSS sg13_lv_nmos w=12u l=2.5u
xmn2   nsd VBN VSS VSS sg13_lv_nmos w=12u l=2.5u
xmn3   nsd VBN VSS VSS sg13_lv_nmos w=12u l=2.5u
xmn4   nsd VBN VSS VSS sg13_lv_nmos w=12u l=2.5u
xmn5   nsd VBN VSS VSS sg13_lv_nmos w=12u l=2.5u
xmn6   nsd VBN VSS VSS sg13_lv_nmos w=12u l=2.5u
xmn7   nsd VBN VSS VSS sg13_lv_nmos w=12u l=2.5u
xmn8   nsd VBN VSS VSS sg13_lv_nmos w=12u l=2.5u
xmn9   nsd VBN VSS VSS sg13_lv_nmos w=12u l=2.5u

* cascode 60u/0.5u: ID/W 1.7 uA/um, gm/ID about 19, drop about 0.16 V
xmnc   ncd VCN nsd VSS sg13_lv_nmos w=60u l=0.5u ng=10

* ------------------------------------------------------------------------------
* Steering pairs
* ------------------------------------------------------------------------------
* Transmission gates, because at 1.14 V neither device alone conducts across
* the whole window. 16u/8u at minimum L drop 30 to 70 mV at the window ends,
* where the stacks have least headroom, and up to 160 mV mid-window at
* ss_cold, where headroom is largest. About 50 fF on each driver output.
xsuop  OUT UPN pcd VDD sg13_lv_pmos w=16u l=0.13u
xsuon  pcd UPD OUT VSS sg13_lv_nmos w=8u l=0.13u
xsudp  DUM UPD pcd VDD sg13_lv_pmos w=16u l=0.13u
xsudn  pcd UPN DUM VSS sg13_lv_nmos w=8u l=0.13u

xsdon  OUT DNO ncd VSS sg13_lv_nmos w=8u l=0.13u
xsdop  ncd DND OUT VDD sg13_lv_pmos w=16u l=0.13u
xsddn  DUM DND ncd VSS sg13_lv_nmos w=8u l=0.13u
xsddp  ncd DNO DUM VDD sg13_lv_pmos w=16u l=0.13u

* ------------------------------------------------------------------------------
* Replica P source, 10 units
* ------------------------------------------------------------------------------
xrp0   rpsd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u
xrp1   rpsd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u
xrp2   rpsd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u
xrp3   rpsd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u
xrp4   rpsd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u
xrp5   rpsd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u
xrp6   rpsd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u
xrp7   rpsd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u
xrp8   rpsd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u
xrp9   rpsd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u
xrpc   rpcd VCP rpsd VDD sg13_lv_pmos w=200u l=0.4u ng=20

* ------------------------------------------------------------------------------
* Replica N source, 10 units
* ------------------------------------------------------------------------------
xrn0   rnsd VBN VSS VSS sg13_lv_nmos w=12u l=2.5u
xrn1   rnsd VBN VSS VSS sg13_lv_nmos w=12u l=2.5u
xrn2   rnsd VBN VSS VSS sg13_lv_nmos w=12u l=2.5u
xrn3   rnsd VBN VSS VSS sg13_lv_nmos w=12u l=2.5u
xrn4   rnsd VBN VSS VSS sg13_lv_nmos w=12u l=2.5u
xrn5   rnsd VBN VSS VSS sg13_lv_nmos w=12u l=2.5u
xrn6   rnsd VBN VSS VSS sg13_lv_nmos w=12u l=2.5u
xrn7   rnsd VBN VSS VSS sg13_lv_nmos w=12u l=2.5u
xrn8   rnsd VBN VSS VSS sg13_lv_nmos w=12u l=2.5u
xrn9   rnsd VBN VSS VSS sg13_lv_nmos w=12u l=2.5u
xrnc   rncd VCN rnsd VSS sg13_lv_nmos w=60u l=0.5u ng=10

* ------------------------------------------------------------------------------
* Replica gates, held on
* ------------------------------------------------------------------------------
* Same sizes as the steering gates so the replica sees the main stack's drop.
xrsp   REP VSS rpcd VDD sg13_lv_pmos w=16u l=0.13u
xrsn   rpcd VDD REP VSS sg13_lv_nmos w=8u l=0.13u
xrdn   REP VDD rncd VSS sg13_lv_nmos w=8u l=0.13u
xrdp   rncd VSS REP VDD sg13_lv_pmos w=16u l=0.13u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xwpsd  psd  VSS cparasitic c=15f
xwpcd  pcd  VSS cparasitic c=10f
xwnsd  nsd  VSS cparasitic c=15f
xwncd  ncd  VSS cparasitic c=10f
xwrps  rpsd VSS cparasitic c=15f
xwrpc  rpcd VSS cparasitic c=10f
xwrns  rnsd VSS cparasitic c=15f
xwrnc  rncd VSS cparasitic c=10f
xwrep  REP  VSS cparasitic c=10f
xwout  OUT  VSS cparasitic c=20f
xwdum  DUM  VSS cparasitic c=20f
xwvbp  VBP  VSS cparasitic c=40f
xwvbn  VBN  VSS cparasitic c=40f

.ends cp_core
