=============================
apus-pump design review table
=============================

1. Review of the plan
=====================

The plan was reviewed before design work by working concrete cases through
it at the worst corner, and the plan was fixed. A second review of the plan
added cases S1 and S2, and a review of the layout, the model and the
revisions after the first cut added T1 to T7. The repaired bias had a
review of its own, given the specification and the change, which added
B1 to B5. The table gives each failing case, its severity, the
fix and the run that covers it. A bench named here is a deck in
``benches/`` that ``signoff run signoff/cp.toml`` runs at every corner of
the configuration unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With UP leading by 1 ns, DUM loses 100 fC a cycle. A servo-sized
       follower on DUM drifts until the idle NMOS stack collapses.
     - serious
     - Dedicated buffer ``cp_buf`` with class-AB output and 10 pF Cdum.
     - function bench (``vdum_err_mv``, ``vdum_edge_mv``), and recovery
       bench (``dum_hold_mv`` five cycles after 50 cycles of UP held high)
   * - R2
     - The stacks did not fit 0.40 and 0.44 V at ss_hot.
     - serious
     - Sources at gm/ID 16 to 18 and cascodes at 22 to 25 at tt, steering
       gates whose current-carrying half is widened at its tight window
       end, cascode bias resistors set for 0.2 V on each source.
     - mismatch bench (``margin_mv``, smallest VDS - VDSAT of every stack
       device over the window), section 2.2
   * - R3
     - Short input devices leave both amplifier input pairs off at
       mid-window at ss_cold.
     - serious
     - Long input pairs in weak inversion in ``cp_ota`` (complementary
       pairs) and ``cp_buf``.
     - common-mode sweep of both amplifiers at ss_cold, section 2.1
   * - R4
     - Below the window the servo collapses IUP, so a discharged filter may
       never charge.
     - serious
     - VBP clamp in ``cp_ota`` that holds IUP within 50 to 150 % outside the
       window.
     - startup bench (enable and supply ramp from a discharged filter, UP
       held high)
   * - R5
     - Servo bandwidth and second pole were set at tt without the VBP load.
     - serious
     - Cc of 5 pF from the lowest Gm1 (198 uS), p2 with all twenty P source
       gates on VBP.
     - stability bench (Tian's method at 0.4, 0.55 and 0.7 V, VBP loaded
       by its real gates), noise bench
   * - R6
     - Charge from voltage times nominal capacitance reads 11 % high at
       ff_hot, and qnet held OUT with an ideal source.
     - serious
     - Every transient bench keeps ``cp_lf`` and takes charge from the
       filter's ground-return current.
     - ``tests/charge.test`` (known charge in both signs)
   * - R7
     - At enable the NMOS side starts before the PMOS side and pulls OUT
       down.
     - minor
     - VBP preset from a PMOS diode carrying the mirrored reference.
     - startup bench (``q_enable_fc``, ``out_step_mv``)
   * - R8
     - The stretch mismatch row may print unmet at ss_cold.
     - minor
     - None. The stretch row is printed and gates nothing.
     - mismatch bench with 30 seeds at every corner
   * - R9
     - The qnet bench needs more cycles than planned.
     - minor
     - The filter is preset by ``.ic`` at each window point, so ten cycles
       settle and ten are measured.
     - qnet bench
   * - S1
     - A 0.5 mS buffer on 10 pF recovers a quarter of each 100 fC step in
       the 5 ns before the next edge, so VDUM - VOUT builds up and is
       shared onto the source nodes at every switch-over.
     - serious
     - Buffer of about 5 mS with Cdum tied from DUM to OUT and a slow
       offset servo (section 3).
     - function bench, own row ``dum_tracking`` (``vdum_edge_mv`` at most
       1 mV at every corner)
   * - S2
     - A pump that swallows 200 ps pulses has a dead zone but passes the
       equal-pulse qnet row.
     - serious
     - The qnet bench also runs UP and then DN leading by 40 ps.
     - qnet bench, own row ``lead_response`` (``lead_err_pct`` at most
       10 % at every corner)
   * - T1
     - With the layout key set, the extracted core is flat and renumbered,
       so benches that probe ``xmn0`` or ``xmp0`` inside the core stop with
       an error and the mismatch and startup rows fail as broken runs.
     - serious
     - Benches probe nets only. The startup bench settles from REP against
       OUT and the filter current. The mismatch bench reads the stack
       margins from the labelled stack nets, with VDSAT from bench-side twin
       devices biased by those nets (identical figures to the device probes
       at tt, 62.33 mV).
     - whole sign-off with the layout key set
   * - T2
     - A source VDS of IREF times an rppd resistor cannot hold 30 mV on both
       source and cascode across the rppd corners. At ss_hot with bcs
       passives the N source margin is 9.2 mV (mismatch bench at the
       crossing ss_hot_bcs, schematic, first cut).
     - serious
     - The N split is a unit cascode diode over a triode device (L = 1 um,
       gate on VCN), which tracks the source VDSAT and does not depend on
       rppd. The P split is a triode PMOS in series with 15 squares of
       rppd. Margins of 32.4 mV or more at the four corners and five
       crossings (mismatch bench, schematic core).
     - crossings table (section 4), own row ``stack_margin``
   * - T3
     - A bias leg cascoded from VCN never starts, because VCN comes from a
       leg whose own cascode needs VCN.
     - serious
     - Every leg is cascoded from VCN. A small start-up device between VPB
       and VCN, gated from the reference follower, conducts while VCN is
       still 0 and carries 3.1 nA or less once the bias runs.
     - startup bench at every corner, and from enable at ss_cold with 30
       mismatch seeds (section 4)
   * - T4
     - After 50 cycles of UP held high, OUT sits above the buffer's input
       range, and DUM is still 24 to 26 mV off OUT five cycles after release
       at the 1.14 V corners.
     - serious
     - Fourth buffer design: complementary input pairs folded as in
       ``cp_ota``, an uncascoded P output, and a bump circuit on an
       amplified DUM - INP whose middle leg is the servo tail, so the servo
       stops integrating while the difference is large.
     - recovery bench, own row ``dum_recovery`` at every corner and
       crossing
   * - T5
     - A model fed by lone pulses into a held OUT has no edge to read, and
       fitting it to pulse totals makes the model agreement true by
       construction.
     - serious
     - Timing read at the steering gates, charge tables at widths other
       than 200 ps, DUM - OUT as a state of the model. Taken up with the
       model, which is not built yet.
     - model bench (not built, listed in ``signoff/pending``)
   * - T6
     - CI time about doubles with the extracted core.
     - minor
     - The hold run of the function bench became the recovery bench and
       runs with a 100 ps maximum step (same figure as 10 ps at tt). The
       qnet runs measure six cycles after eight (within 0.008 fC of ten
       after ten). A 20 or 100 ps maximum step on the charge benches moved
       the charge per cycle by up to 0.09 fC, so they keep 10 ps.
     - whole CI run on a clean clone
   * - T7
     - Cascodes interleaved in pairs (AABB) are not common centroid, and
       every A-B boundary joins psd to rpsd.
     - minor
     - ABBA order with the diffusion broken at every A-B boundary.
     - centroid report of the layout script, ``tests/layout.test``
   * - B1
     - The repaired bias has a new port (REFGATE), but the core's own bench
       still placed ``cp_bias`` with nine nodes, so the row of
       ``signoff/cp_core.toml`` gave no value and CI failed.
     - serious
     - The core bench ties REFGATE to IREF as ``cp_top`` does.
     - ``signoff run signoff/cp_core.toml``
   * - B2
     - The recorded OTA noise run in ``tests/cases`` was made with the first
       bias, so ``tests/otanoise.test`` failed and its corner figures no
       longer described the design.
     - serious
     - The case was written again from the repaired bias.
     - ``tests/otanoise.test``
   * - B3
     - The N source VDS split of one 2u/1u triode device follows its own
       threshold almost volt for volt. With 30 mismatch seeds at ss_cold,
       five seeds left the N source under 30 mV (lowest 25.4 mV), while
       the nominal margin met the row.
     - minor
     - The split is a 2 by 2 array of the same unit, which keeps W/L and
       quarters the mismatch variance. The same 30 seeds then give 28.1 to
       34.4 mV (sigma 1.39 mV) against a nominal 31.8 mV. The row
       ``stack_margin`` is judged at nominal, so the seeds under 30 mV
       stand as a known residue.
     - mismatch bench with 30 seeds at ss_cold, outside CI
   * - B4
     - The startup bench's reference is an ideal 10 uA source behind
       10 MEG, so during the supply ramp IREF rises to 4.7 V, which no real
       reference can do.
     - minor
     - None in the benches. A PMOS mirror as the bench reference would add
       its own current noise, ten times over, to the noise rows. Scratch
       runs with a kit PMOS mirror as the reference settle in 1.0 us (1 us
       ramp, ss_cold, seeds 1 to 4) and 0.6 us from enable.
     - scratch runs of the review, outside CI
   * - B5
     - The README results and one bias comment still gave figures of the
       first bias (stack margin 62.3 mV at tt, loop margin from 73.7 deg).
     - minor
     - Comment corrected, README results taken from the whole sign-off run
       of the design as committed.
     - README section 3

2. First runs
=============

2.1 Common-mode range at ss_cold
--------------------------------

The first run of the design swept the input common mode of both amplifiers
from 0.35 to 0.75 V at ss_cold (1.14 V, -20 C), where the thresholds are
highest. For ``cp_ota`` (bias from ``cp_bias``) both inputs move together
with a 1 mV differential and VBP held at 0.65 V, and Gm1 is the change of
output current. For ``cp_buf`` (bias from two 10 uA reference diodes) the
figure is the follower's transconductance G, the loop gain at 1 MHz times
the admittance of Cdum. The buffer sweep was run on the first buffer
design, again on the third, and on the fourth, which is the one in the
design. For the fourth, G was read as the real part of the output current
per volt with DUM driven at 1 MHz. All are schematic block runs outside the
benches. The table gives them in steps of 0.05 V.

.. list-table::
   :header-rows: 1

   * - Common mode (V)
     - 0.35
     - 0.40
     - 0.45
     - 0.50
     - 0.55
     - 0.60
     - 0.65
     - 0.70
     - 0.75
   * - ``cp_ota`` Gm1 (uS)
     - 274
     - 292
     - 298
     - 300
     - 299
     - 291
     - 269
     - 235
     - 198
   * - ``cp_buf`` G, first design (mS)
     - 3.86
     - 5.02
     - 5.38
     - 5.47
     - 5.51
     - 5.54
     - 5.55
     - 5.55
     - 5.56
   * - ``cp_buf`` G, third design (mS)
     - 1.51
     - 2.40
     - 3.02
     - 3.28
     - 3.37
     - 3.42
     - 3.47
     - 3.50
     - 3.52
   * - ``cp_buf`` G, fourth design (mS)
     - 4.33
     - 5.05
     - 5.37
     - 5.49
     - 5.55
     - 5.52
     - 5.25
     - 4.72
     - 4.15

Gm1 stays above zero over the whole range, so one pair or both conduct at
every point. Its lowest value, 198 uS at 0.75 V, sets Cc at 5 pF for a
servo unity-gain frequency of at least 3 MHz at every corner and window
point. The third buffer design has one NMOS pair, whose tail is in triode
at the bottom of the range (27 mV across it at 0.35 V), so its G is lowest
there. G stays above zero over the range, and DUM - INP stays within
0.02 mV. Above the range its G fell to 0.32 mS at 1.05 V (ss_cold), where
a held UP takes OUT. The fourth design folds an NMOS and a PMOS pair into one load,
and the same block run continued to 1.05 V gives G of 3.46 mS there at
ss_cold and 2.02 mS at ss_hot (lowest over 0.35 to 1.05 V at ss_hot).

2.2 Stack headroom at ss_hot
----------------------------

The DC run at ss_hot (1.14 V, 105 C) holds OUT and DUM at each window end
with both sources facing OUT, and prints VDS - VDSAT of every stack device
from the model's own VDSAT. It was run on ``cp_core`` and ``cp_bias`` with a
scratch-only ideal amplifier in place of the servo, before the servo was
sized, and first failed (doc/failures.rst, items 1 and 2). The table gives
the margins of the resized stacks in mV. One unit of each ten-unit source
stands for all, and the replica gives the same figures to within 0.1 mV.

.. list-table::
   :header-rows: 1

   * - Device
     - OUT = 0.4 V
     - OUT = 0.7 V
   * - N source unit
     - 39
     - 52
   * - N cascode
     - 37
     - 273
   * - P source unit
     - 48
     - 45
   * - P cascode
     - 339
     - 52

The same run at tt, ss_cold and ff_hot gave no margin under 31 mV (N source
at ff_hot, OUT = 0.4 V). The mismatch bench repeats the measurement on the
whole pump with the real servo at every corner and prints the smallest
margin as ``margin_mv``.

3. Dummy-node settling
======================

Case S1 was simulated in the function bench, which holds the filter and the
VCO load and takes DUM - OUT 50 ps before the first edge of every measured
cycle. The DUM, charge and error figures in this section come from that
bench or the qnet bench on the schematic, run by ``signoff``; the 0.35 pF
node capacitance is an estimate. The first buffer (about 5 mS on 10 pF at
tt, unity-gain frequency near 90 MHz) leaves 4.5 mV there at tt, so the case
holds. Two further effects were found in the same runs.

- OUT itself jumps by about 12.5 mV on C2 during each 1 ns lead, while DUM
  moves the other way. At the trailing edge of the lead the source node of
  the other side, which sat at DUM, joins OUT and shares about 0.35 pF times
  the difference. That costs about 4 % of the charge per cycle in both
  directions, and no buffer slower than the edge can remove the OUT part of
  it.
- Between pulses OUT falls at about 1.7 mV/ns as C2 discharges into C1, and
  a follower lags that ramp by its slope times its time constant.

A second buffer with a low-frequency doublet halved the edge error but left
DUM far from OUT under a steady load (doc/failures.rst, item 9). The third
buffer ties Cdum from DUM to OUT, so DUM rides the OUT jump and ramp and the
charge sharing at the trailing edge falls with it, and adds a slow offset
servo for the static error. It brings the edge error to 1.5 to 2.2 mV over
the corners. The fourth buffer adds an input stage and an output that
follow OUT to about 1.0 V after a held UP, and a freeze of the servo. In
the hold run of the function bench (extracted core, 10 uA bias lines) DUM
is 2.6 mV off OUT at ss_cold and 9.3 mV at ss_hot five cycles after
release, against 24 mV for the third design at ss_hot (on the earlier
bias lines). What remains is DUM lagging the falling OUT, which drops by
about 6 mV/ns at that point. The rows ``dum_tracking`` and ``dum_recovery`` stay on the
pending list with their figures.

Case S2 was simulated in the qnet bench, which now also runs UP and then DN
leading by 40 ps at each window point, and the own row ``lead_response``
holds the change of net charge to 4 fC within 10 %. The second driver design
swallowed short pulses at the ss corners (lead error up to 223 % at
ss_hot), so the case holds. The third design meets the row at tt and ff_hot
and misses it at the ss corners (doc/failures.rst, item 7).
