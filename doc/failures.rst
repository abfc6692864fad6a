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

4. Clamp on inside the window, and noise through it
===================================================

The first cut of ``cp_ota`` had its VBP clamp references set against 10 uA,
while the VPB and VNB lines carry 12.3 to 13.9 uA over corners (their sinks
run at a VDS of 0.6 to 0.9 V). The low clamp then conducted inside the
window, REP sat 47 mV above OUT at tt and 580 mV at ff_hot, and the noise
bench at tt gave 27 pA/rtHz at 1 MHz, with the clamp's sense and reference
devices the largest single contributors (a per-device breakdown of the
``.noise`` run at OUT = 0.4 V).

Fix: the clamp references were set by length against the real line
currents, the sense copies given the finger width of the P source unit, and
the high-clamp mirror lengthened to 4 um. The noise bench then gave 12.0
pA/rtHz at 1 MHz at tt.

5. Compensation inside the amplifier hid a loop from the probe
==============================================================

With Cc and Rz inside ``cp_ota`` (from its input INP to its output), the
stability probe between REP and INP left a positive loop through Cc
unbroken, and Tian's method read a right-half-plane pole with margins near
400 degrees. Fix: Cc and Rz were moved to ``cp_top``, between REP and VBP,
so the probe breaks every loop and Cc stays a local loop around the P
sources.

6. A reference source with an AC value
======================================

The harness gave the reference current an AC magnitude of 1 so that
``.noise`` would accept it as its input source. The stability bench then
injected 1 A into IREF in every AC run, and the loop gain read -1 at every
frequency. Fix: the reference source carries an AC magnitude of 0, which
``.noise`` accepts.

7. Drivers that stretch or swallow short pulses
===============================================

The lead response (change of net charge when UP or DN leads by 40 ps,
against 4 fC) and the pulse widths were missed by three driver designs in
turn, each run on ``cp_bias``, ``cp_drv`` and ``cp_core`` with OUT held by a
source (scratch runs).

- First cut: pulse width 8 to 13 ps short at the ss corners, and a charge
  error of up to -10 fC a pulse at ss_hot. It was sized for 4u/8u switches.
- Second cut, resized for the widened switches with skewed output stages
  for make-before-break: lead error 13 to 24 % at tt and up to 223 % at
  ss_hot, where a 200 ps pulse reached the switch as 87 ps. The skew that
  suits one window end hurts the other, and the skewed gates no longer
  cancel their feedthrough onto the source nodes.
- Third cut, with identical UP and DN paths, tapered full-swing stages with
  4 um fingers and the weak half of every steering gate widened so all four
  driver lines carry 32u PMOS plus 16u NMOS: 20-80 % edges of 16 to 26 ps,
  lead error under 6 % at tt and ff_hot, but 12.9 to 17.7 % at ss_hot. The
  residue was traced to the kit input inverters (+3 %), the internal driver
  edges (+5 %) and the switch channel charge (+4.5 %). Larger early stages
  made it worse, because they slow the kit inverter that drives them.

The third cut is in the design. Its driver current is about 210 uA at tt.

8. Dummy node disturbed within the cycle
========================================

In the function bench each 1 ns lead moves OUT by 12.5 mV on C2 and DUM by
100 fC over Cdum in the opposite direction. At the trailing edge of the
lead the source node of the other side, which sat at DUM, is connected to
OUT and shares C(node) times (VDUM - VOUT). With the second buffer design
(Cdum of 6 pF, DUM moving 17 mV) the pump current read 6.3 % low on the DN
side at tt and missed the 5 % row (function bench, schematic).

Fix: the third buffer design ties Cdum from DUM to OUT, so DUM follows the
OUT jump of each lead and the difference at the trailing edge shrinks. The
function bench then reads 2.95 % at tt and 5.68 % at worst (ff_hot).

9. Dummy-node buffer weak under a steady load
=============================================

The second buffer design added a low-frequency doublet that halves the
buffer's transconductance below a few MHz, so that its static error cancels
the lag behind the falling OUT ramp between pulses. In the function bench at
tt it brought ``vdum_edge_mv`` from 4.5 to 2.2 and ``dum_hold_mv`` from 7.2
to 2.0. Under a steady 100 uA, as in the mismatch bench with UP alone or
during acquisition with UP held high, DUM then sat so far from OUT that the
main N cascode on DUM had a margin of -69 mV at ss_hot (mismatch bench),
against 16 mV with the first cut. The first cut was put back.

Fix (third design): Cdum was tied from DUM to OUT instead of ground, so DUM
rides the OUT ramp and the OUT jump of each lead, the doublet was dropped,
and a slow offset servo (a second amplifier integrating DUM - OUT on 5 pF,
settling in about 7 us) removes the static error. Under a steady 100 uA DUM
then sits 1.8 to 5.3 mV off OUT over the corners (block runs), and the
smallest stack margin at ss_hot is 31.9 mV. ``vdum_edge_mv`` is 1.5 to 2.2
mV over the corners, still above the 1 mV row.

10. Bias legs and reference cascode off their design point
==========================================================

The operating point of the mismatch bench at OUT = 0.55 V shows the VPB,
VNB and VCN legs of ``cp_bias`` at 12.3 to 13.9 uA over corners instead of
one core unit, because their N sinks run uncascoded at a VDS of 0.6 to
0.9 V. The reference cascode sits in triode at tt, ss_hot and ff_hot, so a
core N unit carries 0.5 % (ss_cold) to 5.0 % (ff_hot) more than IREF, and
the pump current at ff_hot is 5 to 6 % high before any switching error.

Fix: the reference leg drives VBN through a follower, so its cascode sits in
saturation like the core cascode, and every bias leg is cascoded from VCN
(section 12 gives the steps that missed on the way). A core unit then copies
the current into the IREF pin within 1 % at the four corners and the five
crossings (worst -0.81 % at ss_cold, mismatch bench, schematic core), and
the function bench gives 1.86 % at tt and 2.35 % at ff_hot (schematic core).

11. Port labels left beside shortened rails
===========================================

After the OUT, DUM and REP rails of the drawn core were shortened to cut
their capacitance, their labels still stood at the old rail ends. The kit's
DRC in ``signoff run signoff/cp_core.toml`` reported three Pin.f_M3 errors,
and LVS saw the three ports open.

Fix: the labels were placed on the rails themselves, and DRC and LVS of the
core then passed.

12. Bias repair steps that missed
=================================

Three steps of the ``cp_bias`` repair missed before the design in place, each
in a scratch DC run or a bench run on the schematic core.

- The first N source VDS split was a triode device of L = 4 um with its gate
  on VCN. Its drop rose by about 100 mV from ss_cold to ss_hot, while the
  window that keeps 30 mV on both the N source and its cascode at ss_hot is
  only 194 to 210 mV wide. A triode device of L = 1 um, with no resistor,
  moves by under 4 % between ss and ff at 105 C and is in the design.
- The VPB leg, cascoded from IREF, ran 9 % high at tt, because its source
  sat at 0.30 V against 0.17 V in the reference leg. It is cascoded from VCN,
  with a start-up device that feeds the VCN leg while VCN is still 0.
- With the lines at 10 uA, the servo's high VBP clamp was half on at
  ff_hot: the replica servo unity-gain frequency fell to 0.54 to 0.93 MHz
  (stability bench), the replica N cascode margin to -43 mV at ff_hot_wcs
  and ``worst_pct`` rose to 0.62 % (mismatch bench). The clamp references
  had been set by length against 13 uA lines. Their lengths and the servo's
  cascode bias resistors were rescaled for 10 uA, and the unity-gain
  frequency returned to 5.0 to 7.6 MHz.

13. Gate lines coupled into the cascode drains
==============================================

The first drawn core passed DRC, LVS and its own row, but the qnet bench
on its extraction gave -1.55 fC per cycle at tt and OUT = 0.40 V, against
-0.40 fC on the schematic core and the limit of 1.5 fC. Scratch runs that
added groups of the extracted capacitors to the schematic core traced it to
the steering gate lines. The pcd and ncd trunks crossed the gate lines of
the other stack (2.0 fF in all, -0.63 fC), the two lines of a pair coupled
unequally to the node they switch (UPN to pcd 1.34 fF against UPD to pcd
0.88 fF, -0.55 fC), so the feedthrough that the drivers cancel by crossing
the pair together no longer cancelled, and the four gate lines ran side by
side (about 9.8 fF between neighbours, -0.5 fC).

Fix: the gate-line trunks were moved to one side of the core and the
cascode-drain trunks to the other, so no drain trunk crosses a gate line,
every gate line runs between two supply shields, and the four lines were
given equal lengths. Each pair now couples equally to its node (0.76 and
0.76 fF on pcd, 0.75 and 0.75 fF on ncd), and the same scratch check gives
-0.13 fC at 0.40 V and +0.15 fC at 0.70 V. Two layout attempts on the way
missed: one moved the P steering row twice as far as the N row, which
lengthened the channel and added 5 fF from OUT and DUM to pcd and ncd, and
one left the nested gate lines unequal in length by 2.4 to 2.6 fF within a
pair.

14. Dummy node late after a held UP
===================================

Fifty cycles of UP held high lift OUT to about 1.05 V at 1.14 V, above the
input range of the third buffer design, and its slow servo winds up against
the load while DUM cannot follow. Five cycles after release DUM was still 24
to 26 mV off OUT at ss_cold and ss_hot (row ``dum_recovery``, limit 1 mV,
hold run of the function bench on the schematic core). Three attempts
missed the row. The figures of the second and third come from
the recovery bench on the extracted core.

- Freezing the servo of the third design while DUM is far from OUT, with the
  same input stage, left 28 mV (the figure of review case T4).
- The fourth design, with complementary folded input pairs, an uncascoded P
  output and a bump circuit of 2 uA whose middle leg set the servo tail,
  left 4.0 mV at ss_cold and 10.5 mV at ss_hot.
- The same design with a bump of 1.3 uA, a 12 nA floor in the servo tail
  and smaller servo mirrors, which is the one in place, leaves 2.3 mV at
  ss_cold and 8.9 mV at ss_hot. Of the crossings, ff_lowv and ff_lowv_wcs
  give 4.3 and 6.0 mV and ss_hot_bcs 8.7 mV.

What remains is DUM lagging OUT, which still falls by about 6 mV/ns five
cycles after release, while the servo is frozen. The row stays on the
pending list.

15. Operating point of the charge bench at ss_cold
==================================================

With the fourth buffer design the qnet bench gave -30 fC per cycle at
ss_cold and OUT = 0.40 V, far outside the 1.5 fC row. Its log showed that
the operating point, with OUT set by ``.ic``, failed gmin and source stepping
and fell back to a transient start. That start left the buffer's servo
frozen with DUM 52 mV below OUT, and a frozen servo recovers in
microseconds, against the 90 ns of each run. A DC sweep of the pump with OUT
held by a source gives DUM 0.1 mV above OUT at the same corner, and a
scratch run with an ideal follower on DUM gave -0.35 fC.

Fix: the bench holds OUT at the window point through 10 MEG from a source,
in place of ``.ic``, and the operating point then converges by gmin stepping
at every corner. The bench gives 1.00 fC at ss_cold and 0.14 fC at tt on
the extracted core. The startup bench (row ``startup``) still judges only the settling of the
replica loop from enable. How DUM settles after enable is given by review
cases U7 and U8 in doc/design_review.rst.

16. Model refused a swallowed pulse
===================================

The first model bench run at ss_cold stopped before the comparison. The
model read its charge table and rejected the row of the 100 ps UP pulse at
0.40 V, whose charge was -4.2e-20 C. At ss_cold the 100 ps source pulse
reaches the pin as 90 ps, the drivers swallow it, and the steering pair
never switches, so the measured charge is zero to within the integration
error. The model had taken every charge at or below zero as a garbled row.

Fix: the model accepts a lone charge down to -0.05 fC, the same bound at
which ``meas/tables.tcl`` fails a measurement, and ``tests/model.test`` holds
both sides of that bound. The same bench then gave 0.17 fC of model error
at ss_cold.

17. Planted driver fault not caught at ss_hot
=============================================

The faults check of a clean-clone ``.ci/run`` (commit da130e5) failed on
``upd_pulldown_width``. With the fault planted, the DC table run of the
model bench at ss_hot found no operating point with UP held: gmin and
source stepping failed, the transient start stopped on "timestep too
small" at the kit inverter node ``upb``, and the row
``model_charge_per_cycle`` had no value at that corner, so the fault did not
count as caught. Only the bias nodes had nodesets, and the logic nodes and
the four steering lines started from nothing.

Fix: ``benches/tables_dc.sp`` and ``benches/tables_mismatch.sp`` set the
logic nodes and the steering lines from the held inputs, and the third DC
state sets its input by ``alterparam`` so that those nodesets follow it. The
faulty deck then converged in 20 s. On the good circuit at ss_hot the
currents and the leakage agreed with the earlier run within 3e-14 A.

18. Whole CI run over 30 minutes
================================

The same ``.ci/run`` took 2119 s on 8 cores. ``signoff run signoff/cp.toml``
spent 1305 s in its spec check and 658 s in its faults check. The model bench
starts last in the spec check, and each of its corners ran the nine qnet
transients in one chain of about 650 s beside the table runs, which ran one
at a time. The faults check reran that bench at every corner.

Fix: the model bench queues the qnet deck as three runs, one a window point,
and every table run, and runs four at a time. The qnet deck holds its step
to 20 ps (see its header for the accuracy against 5 ps), and
``signoff/cp_core.toml`` runs beside ``signoff/cp.toml``. The ``.ci/run`` of
commit a7850cd on a clean clone then took 1642 s, with 1103 s in the spec
check and 482 s in the faults check of ``signoff/cp.toml``.

19. Lead stretched by driver nodes that had not settled
=======================================================

With the qnet step at 5 ps, a 40 ps lead at ss_hot and 0.55 V added 18.7 %
more charge than 4 fC. Scratch runs of the whole pump with OUT held by a
source at 0.55 V, reading the 50 % width of each pulse at every driver node,
traced about half of it to the drivers. The lead reached the switches as
43.4 ps. Two kit inverters on their own pass a 40 ps lead as 40.0 ps into
one inv_2 of load but as 41.8 ps into an inv_8, and the difference is gone
for pulses of 400 ps. The excess comes from nodes that have not settled when
the next edge of a 200 ps pulse arrives, so the delay of each edge depends on
the width. The enable gate loaded the kit inverter with 8 um of gate, and
the enable gate itself drove 12 um with two 4 um devices in series.

Four front ends were tried (scratch runs, ss_hot, 0.55 V):

- Smaller enable gate and first inverter (2u/1.5u, 1.5u/3u): the lead
  arrived clean at the gate output, but the weak inverter after it stretched
  it to 47.3 ps.
- All stages small (down to 1u/2u): 43.4 ps, the stretch moving to the
  inverter that drives both branches.
- Two inverters before the enable gate, 1.5u/3u and 4u/8u, an enable gate
  with 8 um devices in series, and 6u/12u after it: 41.9 ps at the switches,
  and 10.4 % with Cdum returned to VSS.
- The same with the cross-coupled pairs halved: 41.8 ps and 9.4 %, but the
  spread of the crossing levels grew to 0.62 to 0.67 V, the equal-pulse
  charge rose to 0.74 fC at ff_hot and the UP-DN difference to 4.9 % at tt.

The third is in the design. The qnet bench at ss_hot then gives 11.6 %
(extracted core, trapezoid sum of the current), against 18.7 %. The rest is
the source drain nodes pcd and ncd. Both switches of a pair are off for
about 20 ps at the crossing, which lifts pcd by about 10 mV, and pcd settles
back with a time constant of about 300 ps, so a wider pulse takes more of
that charge to OUT. ``lead_response`` stays in ``signoff/pending``.

20. Charge per cycle summed from a stiff current
================================================

The time-step check of the qnet centre runs (``make step-check``, tt, OUT at
0.55 V) first gave 0.176 fC between 5 ps and 2.5 ps, where 0.02 fC is asked.
The benches summed the filter's ground-return current by the trapezoid
rule over the points of a gear run, which does not follow the charge that
gear integrates on the filter capacitors. Scratch runs with an integrator
in the deck (a current-controlled source into 1 nF, 1 V per fC) gave 4.2655
and 4.2430 fC for the UP lead at 5 ps and 2.5 ps, where the trapezoid sum gave
4.4194 and 4.2438 fC from the same runs. The lead changes agreed within
0.007 fC and every charge within 0.023 fC. At 10 ps and 20 ps the lead
changes were off by up to 0.065 fC, not in step order.

Fix: the qnet deck and its step check charge the integrator, and
``meas/qnet.tcl`` reads the charge from it. The other benches still sum the
current at their own steps.

21. Nofill markers broke the sign-off extraction
================================================

Magic read the per-layer nofill markers (datatype 23) back as obstruction
types. With the Activ and GatPoly markers, LVS extracted 116 NMOS and 180
PMOS devices in place of 10 and 10. With the metal markers alone, the
extracted wiring fell from 1252 fF to 340 fF, because the obstructions
shielded the metal in the capacitance extraction.

Fix: one metal fill block (160/0) on Magic's comment plane over both tap
rings, which the kit's metal filler keeps clear and the extraction ignores.
Activ and GatPoly fill are left to the chip, and the README says so.

22. Fifth dummy-node design
===========================

The benches of the dummy-node cases (``dummy``, ``dummy_mismatch``,
``dummy_noise`` and the enable runs of ``startup``) were written first and
run on the fourth design, which misses all of them (``signoff/pending``).
Four changes were then tried on the extracted core at tt and ss_hot:

- Cdum returned to VSS with a hold switch: the noise ratio fell from 6.25 to
  0.99 at tt and the enable step to 1.79 mV, but DUM then lags every ramp of
  OUT by the slope over the buffer's unity-gain frequency (64 to 67 MHz),
  and the held DN, windup and sink figures rose to 8.0, 16.0 and 11.1 mV at
  tt and 18.5, 49.8 and 23.8 mV at ss_hot. A smaller Cdum took the phase
  margin to 40 deg at 5 pF and 25 deg at 3.3 pF.
- A feedforward of the slope of OUT into the buffer, with Cdum to VSS: into
  the fold node it brought the noise ratio to 2.77; through a common-gate leg
  into the N path alone the function error reached 11.4 % at ss_hot; into
  both output paths the noise ratio was 1.71 and the windup 31 mV at ss_hot.
- A servo input pair and mirror four times larger: dum_offset 1.12 mV at tt
  and 1.43 mV at ss_hot against 3.68 mV, but the slower servo gave 17.9 mV
  of windup and 2.82 mV of DUM after enable at ss_hot.
- The fourth design with a transmission gate holding DUM at OUT while EN is
  low: the enable step fell from 60.4 to 2.88 mV at ss_hot, and nothing else
  moved. Its review (doc/design_review.rst, section 5) then showed that the
  switch ties the floating filter to the leakage of the core's dummy side,
  so OUT fell by 184 to 208 mV in 10 us with EN low at ff_hot against 6 to
  9 mV without it (case V2), and that OUT still swings by about 0.2 V after
  enable, because VBN wakes before the buffer's bias (case V1).

The switch was taken out, and the fourth design stands. Every dummy-node
row stays in ``signoff/pending`` with its best figure. What the figures
point to is a buffer whose bias is alive before the sources and whose servo
keeps its state while disabled, and a Cdum that does not couple the
buffer's noise onto OUT, which in turn needs a buffer fast enough to follow
OUT at several mV/ns.

23. Mismatch table sample without an operating point near 0 V
=============================================================

In the ``.ci/run`` of commit 44ac02b the model bench at ss_hot stopped on
its mismatch table: sample 20 found no operating point at OUT = 0.05 V
(trouble with node ``xtop.xbias.pct``), in the part of the sweep from 0.55 V
down to 0 V that repair M1 added. Gmin and source stepping failed, and the
transient start stopped on a time step too small. The other four corners
ran through. In the same run the mismatch bench lost sample 25 at ss_hot
the same way, although its deck now starts the logic nodes and steering
lines from the held inputs. Not mended yet: the rows mismatch_random,
model_agreement and model_charge_per_cycle stand in ``signoff/pending``.

Fix (2026-12-26): the DC decks share two starting files.
``benches/bias_nodesets.spice`` starts the bias lines and the inner nodes
of ``cp_bias`` (``pct``, ``pcp``, ``nref`` and the cascode feet) near their
operating points and the enable logic of the blocks at EN high;
``benches/logic_nodesets.spice`` starts the harness inverters and the
steering lines from the held inputs, and ``benches/driver_nodesets.spice``
every node of both driver chains, whose two cross-coupled pairs a start from
nothing can leave between their states. With them, mismatch sample 25 at
ss_hot converged (``signoff sim signoff/cp.toml mismatch --corner ss_hot``:
30 of 30 samples, mismatch_random 1.46 %), but sample 22 at ss_cold, which
had converged before, then found no operating point (trouble with node
iref). In scratch runs of that sample, leaving out either the driver chains
or the inner bias nodes mended it, so the mismatch bench leaves out the
driver chains; the other DC decks keep them. The table decks also sweep in 10 mV
steps (item 24), so no step of a sweep starts far from the last point.
Sample 20 of the model's mismatch table at ss_hot converged on this machine
with the earlier deck too, so that failure of the CI run was not reproduced
here; the model bench at ss_hot, rerun with the new decks, is the run that
covers it.

24. Table sweeps that stalled above the supply
==============================================

Timed here at ss_hot, one sample of the model's mismatch table took 102 s,
of which about 80 s went into the last step of the upper sweep, from 1.10 to
1.15 V, above the supply of 1.14 V, where the UP current falls steeply. At
tt, where the last point is the supply itself, a sample took 13 s. Thirty
samples at four corners, and the same again in the faults check, made the
model bench the largest part of the CI time after the qnet bench.

Fix: ``benches/tables_dc.sp`` and ``benches/tables_mismatch.sp`` sweep in
10 mV steps, and ``tables::joined`` in ``meas/tables.tcl`` keeps the points
of the 50 mV grid (known-answer case tables-6.17). The same sample then took
10 s, and the model bench at ss_hot 1067 s of processor time on 4 runs at a
time (``signoff sim signoff/cp.toml model --corner ss_hot``, 276 s), with
model_agreement 0.154 fC and model_charge_per_cycle 0.461 fC.

25. Dummy-node decks without an operating point at ss_cold
==========================================================

In the ``.ci/run`` of 209347b every one of the 30 dummy mismatch samples at
ss_cold and the dummy noise bench at ss_cold (here, its 0.40 V point) found
no operating point; gmin and source stepping and the transient start failed,
with the trouble moving between ``upb``, ``xtop.xbias.enb``,
``xtop.xdrv.ui`` and ``iref`` as nodesets were added (scratch runs of
sample 1). With the pump idle, an operating point at OUT = 0.40 V failed
from any start tried, while one at 0.55 V, where the nodesets put DUM and
REP, converged at once.

Fix: ``benches/dummy_mismatch.sp`` sweeps from 0.55 V down to 0.40 V and
from 0.55 V up to 0.70 V and takes the larger offset of the two; with the
starting files of item 23 all 30 samples at ss_cold converged
(``signoff sim signoff/cp.toml dummy_mismatch --corner ss_cold``;
dum_offset 4.96 mV, still pending). Not mended: the dummy noise bench runs
a fresh operating point at each window point, and at ss_cold its 0.40 V
point still fails, so dum_noise has no value there; the row stands in
``signoff/pending`` with its figures from the other corners.

The run of every bench at the crossings (``make crossings``) then found
three more at ss_cold_bcs, each with trouble at node ``iref``: the model
bench's DC table at OUT = 0.22 V in its sweep down from 0.55 V, the noise
bench at 0.70 V and the dummy noise bench at 0.40 V. Scratch runs of those
decks: IREF started at 0.66 V (its operating point is 0.70 V at ss_cold)
mended the table and the noise point, but sample 25 of the model's mismatch
table at ss_hot then found no operating point at 0.55 V (IREF 0.55 V
there); from 0.60 V the table still failed; with no IREF nodeset the table
and sample 25 failed. A diode clamp from IREF to the supply in the harness, so that the
reference source cannot drive IREF far above VDD while the loop has not
found its point, mended the noise point but not the table, and was not
taken, because it would change the fixture of every bench. IREF starts at
0.5 VDD as before, and the crossing stands in ``signoff/pending``
(``crossings-ss-cold-bcs``).

26. Charge bench measured below the window points
=================================================

The qnet deck held OUT through 10 MEG from a fixed source at each window
point (item 15). At ss_cold the idle pump draws 1 to 2 nA from OUT, so OUT
sat at 0.389, 0.535 and 0.681 V and neither end of the window was
measured; no bench printed OUT. The charge per cycle rises steeply toward
the top of the window at the slow cold corners, so charge_per_cycle read
0.885 fC at ss_cold, where OUT at 0.70 V gives 1.08 fC, and lead_response
read 11.97 %, where it is 7.47 %. The same deck fed the transistor runs of
the model bench, ``make step-check``, ``make seeds`` and ``make crossings``.

Fix: every run of the qnet bench writes OUT, ``meas/qnet.tcl`` averages it
over the measured cycles, and the project row ``out_hold`` fails when OUT
of the equal pulses lies more than 1 mV from its point. On the deck with
the fixed source it missed at ss_cold (``signoff sim signoff/cp.toml qnet
--corner ss_cold`` at 101f283: 22.03 mV over all thirteen runs; 19.10 mV
over the equal pulses, from the same files). A servo now sets the source
behind the 10 MEG (``benches/qnet_circuit.spice``), so OUT sits at the point
at the operating point and the source stays put over a run; the same run at
51c54ce gave 0.70 mV, charge_per_cycle 1.0817 fC and lead_response
7.47 %. A 40 ps lead puts about 0.6 uA through R1 and moves OUT by about
3 mV, as it does in the loop, so the row judges the equal pulses only.
``make settle-check`` at ss_cold: the charges of cycles 9 to 14 lie within
0.012 fC of those of cycles 21 to 26, and the lead changes within 0.014 fC.

The first form of the servo set the source by its own node alone, so the
solver started from a hold at 0 V. The CI run of 799e3df and the crossings
run found every operating point of the qnet deck, but ``make seeds`` on
that form lost mismatch sample 7 at tt and 0.40 V: gmin and source stepping
failed, and the transient start gave -32.6 fC per cycle. With the source at
vset plus the servo's node, which starts from 0 V, sample 7 converged by
gmin stepping (2.24 fC, against 2.25 fC with the fixed source), but the
next ``make seeds`` lost sample 25 at 0.40 V in the same way (-40.9 fC). In
scratch runs of that sample's deck, the servo's gain cut from 10 to
0.2 uA/V (a DC gain of about 1000) or a nodeset of the servo's node at 0 V
mended it; the nodeset lost the nominal ss_cold point at 0.40 V, and the
lower gain did not (OUT 0.39998 and 0.70069 V, charge 0.0021 and
1.0818 fC). The deck keeps the lower gain.
