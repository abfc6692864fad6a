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
* 16u/0.6u in two fingers at 10 uA: ID/W 0.63 uA/um, gm/ID 15.6 at tt, VDSAT
* 0.17 V at ss_hot. Area 96 um2 for 100 uA keeps sigma(dI/I) near 0.5 %.
xmp0   psd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u ng=2
xmp1   psd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u ng=2
xmp2   psd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u ng=2
xmp3   psd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u ng=2
xmp4   psd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u ng=2
xmp5   psd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u ng=2
xmp6   psd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u ng=2
xmp7   psd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u ng=2
xmp8   psd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u ng=2
xmp9   psd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u ng=2

* cascode in 8 um fingers like its bias unit: gm/ID 22, VDSAT 0.15 V at ss_hot
xmpc   pcd VCP psd VDD sg13_lv_pmos w=320u l=0.4u ng=40

* ------------------------------------------------------------------------------
* Main N source, 10 units
* ------------------------------------------------------------------------------
* 24u/2.5u in two fingers at 10 uA: ID/W 0.42 uA/um, gm/ID 18 at tt, VDSAT
* 0.16 V at ss_hot. Long L for flicker noise and output resistance, and 600 um2
* for 100 uA holds sigma(dI/I) near 0.5 %.
xmn0   nsd VBN VSS VSS sg13_lv_nmos w=24u l=2.5u ng=2
xmn1   nsd VBN VSS VSS sg13_lv_nmos w=24u l=2.5u ng=2
xmn2   nsd VBN VSS VSS sg13_lv_nmos w=24u l=2.5u ng=2
xmn3   nsd VBN VSS VSS sg13_lv_nmos w=24u l=2.5u ng=2
xmn4   nsd VBN VSS VSS sg13_lv_nmos w=24u l=2.5u ng=2
xmn5   nsd VBN VSS VSS sg13_lv_nmos w=24u l=2.5u ng=2
xmn6   nsd VBN VSS VSS sg13_lv_nmos w=24u l=2.5u ng=2
xmn7   nsd VBN VSS VSS sg13_lv_nmos w=24u l=2.5u ng=2
xmn8   nsd VBN VSS VSS sg13_lv_nmos w=24u l=2.5u ng=2
xmn9   nsd VBN VSS VSS sg13_lv_nmos w=24u l=2.5u ng=2

* cascode in 10 um fingers like its bias unit: gm/ID 25, VDSAT 0.14 V at ss_hot
xmnc   ncd VCN nsd VSS sg13_lv_nmos w=200u l=0.5u ng=20

* ------------------------------------------------------------------------------
* Steering pairs
* ------------------------------------------------------------------------------
* Transmission gates, because at 1.14 V neither device alone conducts across
* the whole window. Every pair is 32u PMOS and 16u NMOS, so all four driver
* lines carry the same gate load. The PMOS carries the current at OUT = 0.7 V
* and the NMOS at OUT = 0.4 V. At ss_hot the UP pair drops 19 to 29 mV and
* the DN pair 17 to 35 mV across the window.
* Fingers stay at 4 um, because a wide single finger of sg13_lv has a much
* higher threshold and doubled the drop.
xsuop  OUT UPN pcd VDD sg13_lv_pmos w=32u l=0.13u ng=8
xsuon  pcd UPD OUT VSS sg13_lv_nmos w=16u l=0.13u ng=4
xsudp  DUM UPD pcd VDD sg13_lv_pmos w=32u l=0.13u ng=8
xsudn  pcd UPN DUM VSS sg13_lv_nmos w=16u l=0.13u ng=4

xsdon  OUT DNO ncd VSS sg13_lv_nmos w=16u l=0.13u ng=4
xsdop  ncd DND OUT VDD sg13_lv_pmos w=32u l=0.13u ng=8
xsddn  DUM DND ncd VSS sg13_lv_nmos w=16u l=0.13u ng=4
xsddp  ncd DNO DUM VDD sg13_lv_pmos w=32u l=0.13u ng=8

* ------------------------------------------------------------------------------
* Replica P source, 10 units
* ------------------------------------------------------------------------------
xrp0   rpsd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u ng=2
xrp1   rpsd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u ng=2
xrp2   rpsd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u ng=2
xrp3   rpsd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u ng=2
xrp4   rpsd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u ng=2
xrp5   rpsd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u ng=2
xrp6   rpsd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u ng=2
xrp7   rpsd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u ng=2
xrp8   rpsd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u ng=2
xrp9   rpsd VBP VDD VDD sg13_lv_pmos w=16u l=0.6u ng=2
xrpc   rpcd VCP rpsd VDD sg13_lv_pmos w=320u l=0.4u ng=40

* ------------------------------------------------------------------------------
* Replica N source, 10 units
* ------------------------------------------------------------------------------
xrn0   rnsd VBN VSS VSS sg13_lv_nmos w=24u l=2.5u ng=2
xrn1   rnsd VBN VSS VSS sg13_lv_nmos w=24u l=2.5u ng=2
xrn2   rnsd VBN VSS VSS sg13_lv_nmos w=24u l=2.5u ng=2
xrn3   rnsd VBN VSS VSS sg13_lv_nmos w=24u l=2.5u ng=2
xrn4   rnsd VBN VSS VSS sg13_lv_nmos w=24u l=2.5u ng=2
xrn5   rnsd VBN VSS VSS sg13_lv_nmos w=24u l=2.5u ng=2
xrn6   rnsd VBN VSS VSS sg13_lv_nmos w=24u l=2.5u ng=2
xrn7   rnsd VBN VSS VSS sg13_lv_nmos w=24u l=2.5u ng=2
xrn8   rnsd VBN VSS VSS sg13_lv_nmos w=24u l=2.5u ng=2
xrn9   rnsd VBN VSS VSS sg13_lv_nmos w=24u l=2.5u ng=2
xrnc   rncd VCN rnsd VSS sg13_lv_nmos w=200u l=0.5u ng=20

* ------------------------------------------------------------------------------
* Replica gates, held on
* ------------------------------------------------------------------------------
* Same sizes as the steering gates so the replica sees the main stack's drop.
xrsp   REP VSS rpcd VDD sg13_lv_pmos w=32u l=0.13u ng=8
xrsn   rpcd VDD REP VSS sg13_lv_nmos w=16u l=0.13u ng=4
xrdn   REP VDD rncd VSS sg13_lv_nmos w=16u l=0.13u ng=4
xrdp   rncd VSS REP VDD sg13_lv_pmos w=32u l=0.13u ng=8

.ends cp_core
