==========================
apus-pump design failures
==========================

Each failure met during the design is kept here with its cause and its fix.
The run that showed it is named, with its corner.

1. Threshold depends on finger width
====================================

The first headroom run at ss_hot (core with ``cp_bias`` and an ideal VBP
servo, scratch run outside the benches) showed the P cascode bias unit at
a VSG 0.14 V above the core cascode it was meant to copy, and the UP switch
dropping 105 mV at OUT = 0.7 V. The unit was one 32 um finger and the core
cascode ten 10 um fingers. A diode test at ss_hot gave VSG of 0.53 V for
32u/0.4u in one finger and 0.38 V for the same device in four fingers, both
at 10 uA.

Fix: every matched device keeps the finger width of its partner (P cascode
8 um, N cascode 10 um, N source units 12 um, P source units 8 um), and the
steering switches use 4 um fingers. The UP switch drop at OUT = 0.7 V fell
to 29 mV.

2. Stacks short of headroom at ss_hot
=====================================

With N source units of 12u/2.5u, a 60u/0.5u N cascode and 8u/16u steering
gates, the same scratch run gave VDS - VDSAT of -4 mV on the N cascode at
OUT = 0.4 V and -23 mV on the P cascode at OUT = 0.7 V, both at ss_hot.

Fix: N source units widened to 24u/2.5u (VDSAT 0.16 V at ss_hot), N cascode
200u/0.5u, P cascode 320u/0.4u, the current-carrying half of each steering
gate doubled, and the cascode bias resistors set to 56 and 62 squares. The
smallest margin is then 31 mV (N source at ff_hot, OUT = 0.4 V), and every
stack device keeps 30 mV or more at the four corners and both window ends.

3. PMOS thermal noise factor above the plan
===========================================

``make gmid`` gives gamma of 1.2 to 1.6 for sg13_lv_pmos over the lengths
swept (the kit's model sets fnto to 1.85), and 0.67 to 0.87 for
sg13_lv_nmos. The noise budget assumed gamma of at most 0.87 on both sides.
The PMOS paths of the noise budget are therefore about 30 % higher in
current noise density than allocated. The noise bench is the check.
