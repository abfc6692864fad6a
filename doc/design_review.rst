=============================
apus-pump design review table
=============================

1. Review of the plan
=====================

The plan was reviewed before design work by working concrete cases through
it at the worst corner, and the plan was fixed. A second review of the plan
added cases S1 and S2, and a review of the layout, the model and the
revisions after the first cut added T1 to T7. The repaired bias had a
review of its own, given the specification and the change, which added B1
to B5, and so had the fourth buffer design, which added U1 to U12. The runs
at the crossings and on the extracted core added C1 to C3. The third round
of the review, the review of the planned work after it and the review of
the fifth buffer design are in section 5. The table gives
each failing case, its severity, the fix and the run that covers it. A
bench named here is a deck in ``benches/`` that ``signoff run
signoff/cp.toml`` runs at every corner of the configuration unless the row
says otherwise.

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
     - Timing read where each steering pair's lines cross, whole charge of
       lone pulses tabled at 100, 150, 300 and 600 ps, DUM - OUT a state of
       the model with tau(VOUT) from a charge packet into DUM. The model is
       compared over equal pulses and both 40 ps leads at three window
       points.
     - model bench, row ``model_agreement`` at every corner; ``make
       model-test``
   * - T6
     - CI time about doubles with the extracted core.
     - minor
     - The hold run of the function bench became the recovery bench and
       runs with a 100 ps maximum step (same figure as 10 ps at tt). The
       qnet runs measure six cycles after eight (within 0.008 fC of ten
       after ten). A 20 ps maximum step on the qnet runs moved the charge
       per cycle by up to 0.09 fC against 10 ps, but against a 5 ps step
       (tt, 0.40 and 0.70 V) 10 ps and 20 ps both erred by up to 0.044 fC,
       so the qnet deck now holds its step to 20 ps. The model bench runs
       its qnet and table decks four at a time, and the core's
       configuration signs off beside the pump's (``doc/failures.rst``,
       item 18). The whole ``.ci/run`` of commit a7850cd then took 1642 s, against 2119 s before.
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
     - Comment corrected, README results taken again from bench runs of
       the design as committed, on the extracted core.
     - README section 2
   * - U1
     - The fourth buffer design misses the own row ``dum_tracking`` at the
       1.14 V corners: 2.48 mV at ss_hot (function bench), 3.69 mV at
       ss_hot_bcs and 1.80 mV at ss_cold_bcs.
     - serious
     - None yet. The row stays on the pending list with its figures.
     - function bench, row ``dum_tracking``
   * - U2
     - DN held for 320 ns takes OUT to 0.10 V. DUM is then 2.96 mV off OUT
       five cycles after release at ss_hot and up to 6.32 mV ten cycles
       after at ss_hot_bcs. At ss_cold the fifth cycle lands on a zero
       crossing (-0.25 mV) while DUM is 3.1 mV off over cycles 10 to 16.
       No row covers a held DN or later cycles.
     - serious
     - None yet, listed in ``signoff/pending``.
     - scratch run of the review, outside CI
   * - U3
     - After the held UP of the recovery bench DUM settles 1.2 mV above OUT
       at ss_hot and 1.3 mV at ss_hot_bcs (cycles 60 to 149), against
       0.2 mV without the hold, and decays over tens of microseconds. The
       servo floor keeps integrating during the hold.
     - serious
     - None yet, listed in ``signoff/pending``.
     - scratch run of the review (recovery bench run to 150 cycles)
   * - U4
     - At ss_hot_bcs the buffer cannot sink 100 uA. With DN held and OUT
       forced, DUM is 55.9 mV above OUT at 0.40 V and 44 mV at 0.50 V, with
       the servo at the end of its range, and the buffer loop's unity-gain
       frequency falls to 5.3 MHz at 0.40 V.
     - serious
     - None yet. Two scratch changes missed: six injection units in place
       of four (50.7 mV) and the N output with its diode at twice the width
       (45.8 mV). Listed in ``signoff/pending``.
     - scratch DC sweep of the review, outside CI
   * - U5
     - The servo's DC gain is about 30. At ss_hot a steady 100 uA leaves
       -2.6 to -3.5 mV sourcing and +4.5 to +5.0 mV sinking inside the
       window, which feeds U1.
     - moderate
     - None yet, with U1.
     - scratch DC sweep of the review, outside CI
   * - U6
     - The frozen servo still integrates on its floor. After UP held for
       10 us at 1.05 V (ss_hot) DUM is 3.4 mV off OUT 1 us after release
       and under 1 mV only after about 20 us.
     - moderate
     - None yet, listed in ``signoff/pending`` with U3.
     - scratch run of the review, outside CI
   * - U7
     - DUM sits near 0 V while disabled, so enable moves Cdum times V(OUT)
       onto the filter. The startup bench prints 6192 fC and a 47.6 mV step
       of OUT at ss_hot, and no row judges them. From OUT = 1.09 V, OUT
       peaks at 1.32 V (ss_hot) and 1.48 V (ss_cold), above VDD.
     - moderate
     - None yet, listed in ``signoff/pending``.
     - startup bench (printed figures ``q_enable_fc``, ``out_step_mv``),
       scratch runs of the review
   * - U8
     - Cx is shorted while EN is low, so the servo restarts from zero after
       every enable: DUM is 2.7 mV off OUT 1 us after enable and 1.18 mV
       after 12 us at ss_hot.
     - moderate
     - None yet, listed in ``signoff/pending`` with U7.
     - scratch run of the review, outside CI
   * - U9
     - Servo mismatch alone gives a static DUM - OUT of sigma 1.32 mV at
       ss_hot (30 seeds, pump idle), and 14 seeds exceed 1 mV. The row
       ``dum_tracking`` is judged at nominal only.
     - serious
     - None yet, listed in ``signoff/pending``.
     - scratch run of the review with 30 seeds, outside CI
   * - U10
     - Unloaded, DUM is more than 1 mV off OUT above 0.98 V at ss_hot, at
       0.82 to 0.965 V at ss_hot_bcs and below 0.115 V at ss_cold. Inside
       the window it stays within 0.46 mV.
     - minor
     - None, outside the window.
     - scratch DC sweep of the review, outside CI
   * - U11
     - The README gave the buffer phase margin of the third design
       (73.2 deg), against 57.5 deg at ss_cold for the fourth.
     - minor
     - README results taken again from runs of this design.
     - README section 2
   * - U12
     - While EN is low DUM discharges by about 24 mV/us and drags OUT
       through Cdum (11 mV in 5 us at ss_hot), and OUT overshoots by up to
       210 mV at the next enable.
     - moderate
     - None yet, listed in ``signoff/pending`` with U7.
     - scratch run of the review, outside CI
   * - C1
     - At ss_cold the operating point of the qnet bench, with OUT set by
       ``.ic``, fell back to a transient start that left the buffer servo
       frozen, and the bench gave -30 fC per cycle.
     - serious
     - The bench holds OUT through 10 MEG from a source at the window point
       plus a slow servo's correction (doc/failures.rst, items 15 and 26).
       1.08 fC at ss_cold (``.ci/run`` of 3433939, extracted core).
     - qnet bench, row ``charge_per_cycle``
   * - C2
     - At ss_cold and OUT = 0.70 V the noise bench found no operating
       point, so the noise rows had no value.
     - serious
     - The noise bench starts from the bias values of the mismatch bench.
     - noise bench, rows ``noise_1mhz`` and ``noise_10khz``
   * - C3
     - With the extracted core, mismatch samples 3 and 4 at ff_hot found no
       operating point, so the rows ``mismatch_random`` had no value.
     - serious
     - The mismatch bench runs with vntol of 1e-6 V and abstol of 1e-12 A.
       Every sample then converges at the four corners, and the nominal
       figures do not move.
     - mismatch bench with 30 seeds at every corner
   * - C5
     - A fixed source behind the 10 MEG left OUT up to 19 mV below the
       window points at ss_cold; neither end of the window was measured.
     - serious
     - A slow servo sets the source (doc/failures.rst, item 26).
     - qnet bench, row ``out_hold``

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
the recovery bench on the extracted core (``signoff sim signoff/cp.toml
recovery``, one corner a run) DUM is 2.3 mV off OUT at ss_cold and 8.9 mV
at ss_hot five cycles after release, against 24 mV for the third design at
ss_hot on the earlier bias lines. What remains is DUM lagging the falling
OUT, which drops by about 6 mV/ns at that point. In the function bench on
the extracted core the edge error is 1.69 mV at tt and 1.28 to 2.48 mV over
the other corners. The rows ``dum_tracking`` and ``dum_recovery`` stay on
the pending list with their figures (doc/failures.rst, item 14).

Case S2 was simulated in the qnet bench, which now also runs UP and then DN
leading by 40 ps at each window point, and the own row ``lead_response``
holds the change of net charge to 4 fC within 10 %. The second driver design
swallowed short pulses at the ss corners (lead error up to 223 % at
ss_hot), so the case holds. The third design meets the row at tt and ff_hot
and misses it at the ss corners (doc/failures.rst, item 7).

4. Crossings
============

Every bench was run once, outside CI, at the crossings that the supply and
temperature ranges allow and that ``signoff/cp.toml`` does not hold, with
the core extracted. The corners are kept in ``benches/crossings.toml``; the
fifth crossing, ss with best-case passives at 105 C and 1.14 V, became the
corner ss_hot_bcs of ``signoff/cp.toml`` and is judged in every CI run.
``make crossings`` runs

``signoff sim -j 7 --out build/signoff/crossings benches/crossings.toml BENCHES --corner ss_cold_bcs,ff_lowv,ff_lowv_wcs,ff_hot_wcs --samples 0``

with every bench of ``signoff/cp.toml`` (function and model among them,
the qnet bench at its 5 ps step, the drivers and the fourth buffer design as
committed), and ``doc/crossings.tcl`` writes the table below from that
run's ``spec/values.csv``. The rows and their limits are those of
``signoff/cp.limits.toml`` and ``signoff/cp.toml``; ``--samples 0`` leaves
out the rows that need mismatch samples (mismatch_random, dum_offset).

.. list-table::
   :header-rows: 1

   * - Name
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_bcs
     - ss
     - 1.14 V
     - -20 C
     - bcs
   * - ff_lowv
     - ff
     - 1.14 V
     - 105 C
     - bcs
   * - ff_lowv_wcs
     - ff
     - 1.14 V
     - 105 C
     - wcs
   * - ff_hot_wcs
     - ff
     - 1.26 V
     - 105 C
     - wcs

.. include:: crossings_table.rst

The run was made on the design and benches of commit 51c54ce on 26
December 2026 (15:17 to 15:42, 7 jobs, with two other benches running
beside it), with the first form of the qnet deck's servo (doc/failures.rst,
item 26), which found every operating point of the qnet deck there. ``signoff sim``
leaves a row out of ``values.csv`` when one of its runs gave no value, so
nine rows are missing from the table. At ss_cold_bcs the noise bench found
no operating point at 0.70 V and the dummy noise bench none at 0.40 V
("trouble with node iref"), and the model bench's DC table failed at
OUT = 0.22 V in its sweep down from 0.55 V, so noise_1mhz, noise_10khz,
noise_10khz_stretch, dum_noise, model_agreement and model_charge_per_cycle
have no value there. At ff_lowv the mismatch bench found no operating point
at 0.40 V (trouble with node ``xtop.xdrv.us``), so mismatch_systematic,
stack_margin and bias_copy have none there; the run of e9e61ea had given
them values, before 7fe1159 took the driver-chain nodesets out of that
bench. At the other crossings the same run printed:

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - ss_cold_bcs
     - ff_lowv
     - ff_lowv_wcs
     - ff_hot_wcs
   * - worst_pct (mismatch_systematic, at most 1.5 %)
     - 0.00086
     - no value
     - 0.0085
     - 0.0094
   * - margin_mv (stack_margin, at least 30 mV)
     - 31.87
     - no value
     - 37.57
     - 39.68
   * - copy_pct (bias_copy, at most 1 %)
     - 0.812
     - no value
     - 0.779
     - 0.791
   * - in_1m_est_pa (noise_1mhz, at most 25 pA/rtHz)
     - no value
     - 12.26
     - 12.33
     - 12.33
   * - in_10k_est_pa (noise_10khz, at most 150 pA/rtHz)
     - no value
     - 54.26
     - 54.29
     - 54.38
   * - noise_ratio (dum_noise, at most 1.5)
     - no value
     - 6.00
     - 7.23
     - 7.19
   * - qnet_err_fc (model_agreement, at most 0.5 fC)
     - no value
     - 0.226
     - 0.197
     - 0.183
   * - worst_fc of the model (model_charge_per_cycle, at most 1.5 fC)
     - no value
     - 0.407
     - 0.345
     - 0.567

Against the limits, the specification's rows hold at every crossing where
they have a value: charge per cycle at most 1.125 fC (ss_cold_bcs, 0.70 V,
with OUT held at 0.7007 V over the measured cycles), pump current error at
most 3.51 % (ff_lowv), stack margin at least 31.9 mV (ss_cold_bcs),
start-up within 1.47 us, loop phase margins of at least 61.6 deg. The
project's lead_response holds at every crossing (at most 7.32 %,
ss_cold_bcs), lead_symmetry with 4.81 % at ff_lowv, and out_hold with at
most 0.72 mV. Every dummy-node row misses at the crossings as at the
sign-off corners (the sink at 49.8 mV at ss_cold_bcs, where OUT ends at
0.38 V); those rows stand in ``signoff/pending``. The operating-point
failures stand there as ``crossings-ss-cold-bcs`` and ``crossings-ff-lowv``:
every deck is meant to find its operating point at every corner of the
specification's ranges (repairs M1 to M5, section 5), and at these
crossings some do not (doc/failures.rst, item 25, and
``benches/bias_nodesets.spice`` for the starting values tried).

5. Third round and the planned work
===================================

The third round of the review took the model, the drawn core and the
behaviour near zero phase (cases M1 to M5, F1 to F5 and Z1 to Z3), and a
review of the planned work after it added P1 to P5. The fifth buffer design
had a review of its own, given the specification, the dummy-node part of the
work and the change, which worked the cases at ss_hot_bcs and ss_hot and
added V1 onwards. The table gives each case as section 1 does. P4 concerns
the hard macro and is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - UP held for 320 ns at tt. The tables spanned 0.3 to 0.9 V and the
       model held the edge value beyond them without a word, so VCTRL
       reached 3.22 V where the transistors stop near 1.05 V.
     - serious
     - The DC and mismatch tables sweep OUT from 0 V to the first 50 mV
       step at or above VDD. The pump counts each step whose VOUT lies
       outside the currents table and warns at the first, and the model
       bench fails a run that counts one. With the model bench's tables the
       held UP ends at 1.151 V at tt and 1.091 V at ss_hot (scratch model
       runs). DUM - OUT after release is not modelled.
     - ``make model-test`` (held UP past the 1.2 V end of the typed-in
       tables), ``tests/model.test`` 1.7 and 2.9, model bench
       (``outside_steps``)
   * - M2
     - Three mutations passed every check: a pump that never re-reads
       VOUT, the pump on the filter's V1, and a buffer table without its
       VOUT dependence.
     - serious
     - A joined check of pump and filter on skewed tables, a held UP
       against VCTRL = (V1 + R1 IUP0) / (1 - R1 slope), and a DUM check at
       0.475 V against the tau and Cdum interpolated there. The three
       mutations are the planted patches ``frozen_vout``, ``pump_on_v1``
       and ``flat_buffer``.
     - ``make model-test``, ``tests/model.test`` 1.4 to 1.6
   * - M3
     - SEED was 0 in every run, so the mismatch table reached no figure.
     - serious
     - The model bench runs seeds 1 to 30 and prints the model's mean plus
       3 sigma of the worst IUP - IDN beside that of the 30 table samples,
       and the 3 sigma of the equal-pulse charge at each window point.
     - model bench (``model_mismatch_3sigma_pct``,
       ``spice_mismatch_3sigma_pct``)
   * - M4
     - Below the narrowest tabled pulse the charge was extrapolated and
       went negative (-7 fC for 20 ps at tt).
     - serious
     - Every side and point of the charge table starts at width 0 with
       charge 0, and the model rejects a table without it. The model's 10
       and 20 ps leads, its lead error and its symmetry are printed beside
       the transistors'.
     - ``tests/model.test`` 3.13 and 3.14, model bench
       (``model_lead_err_pct``, ``model_lead_sym_pct``)
   * - M5
     - Beyond 600 ps the linearity record restated the DC table.
     - serious
     - Lone pulses of 1200 and 2200 ps are tabled.
     - model bench tables, ``make records``
   * - C4
     - The DC table deck at ff, 105 C, 1.14 V and mismatch sample 22 at fs,
       -20 C, 1.14 V found no operating point (trouble with node enb).
     - serious
     - Nodesets on the EN inverter pair in both decks.
     - scratch runs of the DC deck and 30 samples at both corners, outside
       CI
   * - F1
     - Each tie network reached its rail through one via stack, and the
       tie strips were 0.16 um of Metal1 over 87 um.
     - serious
     - 0.5 um Metal1 on the strips and rings, stacks where the centre
       trunks cross a strip or an outer ring side, and a Metal4 trunk over
       each ring side fed by the source supply buses. The p-tap ring's
       channel side meets the five VSS shield trunks, the n-tap ring's
       channel side has its two corners only. 20 and 15 rail contacts,
       against 1 and 1.
     - ``make rules`` (fails on a tie network without a rail contact),
       ``tests/rules.test`` 5.1 to 5.3
   * - F2
     - Activ 26.2 %, Metal1 8.8 %, Metal5 and TopMetal 0 %, and no nofill
       marker.
     - serious
     - Density is left to the chip. A metal fill block (160/0) covers both
       tap rings, and the chip keeps its Activ and GatPoly fill off the
       core (doc/failures.rst, item 21). The rule script prints each
       layer's density.
     - ``make rules``, ``tests/rules.test`` 5.4, LVS and extraction in
       ``signoff run signoff/cp_core.toml``
   * - F3
     - 576 generator texts on Metal1 inside the device cells.
     - serious
     - The layout script erases the labels of every device cell before it
       labels the ports, and none remain.
     - ``make rules`` (fails on text below the top cell),
       ``tests/rules.test`` 5.5
   * - F4
     - The cascode rows had no end dummies.
     - minor
     - One shorted dummy at each end of both cascode rows, on psd and rpsd
       and on nsd and rnsd, so main and replica carry equal load.
     - LVS of ``signoff run signoff/cp_core.toml`` (56 devices, shorted
       dummies dropped), ``tests/layout.test``
   * - F5
     - The README claimed equal coupling of the complementary gate lines
       to the node they switch, but the extraction gives UPN to OUT
       0.507 fF against UPD to OUT 0.261 fF.
     - minor
     - Not balanced. The PMOS half of each pair is twice as wide as the
       NMOS half (32 um against 16 um), and its own gate overlap scales the
       same way, so a stub on the NMOS line would leave the pair unequal.
       The README and the datasheet give the eight extracted figures.
     - ``make extract`` (``meas/coupling.tcl``), ``tests/coupling.test``
   * - Z1
     - The charge against phase differed on the two sides of zero, read at
       a 20 ps step: 4.259 fC for a 40 ps UP lead and 3.970 fC for a DN
       lead at tt and 0.55 V, and a gain error of 19 % at ss_hot.
     - serious
     - The qnet bench runs at 5 ps and reads the charge from an integrator
       in the deck (doc/failures.rst, item 20), and prints 10 and 20 ps
       leads at 0.55 V. The drivers got two small inverters before the
       enable gate (item 19). UP and DN sides now agree within 4.8 % of
       4 fC at every corner (row ``lead_symmetry``), and the gain error at
       40 ps is 7.5 to 11.7 % at the ss corners (``.ci/run`` of 3433939),
       against 16 to 19 %.
     - qnet bench, rows ``lead_response`` (pending) and ``lead_symmetry``;
       ``make step-check``
   * - Z2
     - A lone 100 ps pulse did not switch the pump at ss_cold.
     - minor
     - None beyond the driver change of Z1. The 200 ps pulses of the
       specification pass, and the 10 and 20 ps leads are printed.
     - qnet bench (``dq_up10_0p55_fc`` to ``dq_dn20_0p55_fc``), row
       ``lead_response``
   * - Z3
     - A static DUM - OUT offset adds about 0.3 fC per mV to the charge per
       cycle, so the buffer's own mismatch reaches qnet.
     - serious
     - None yet. The buffer's offset is judged from a DC deck of the idle
       pump (row ``dum_offset``, pending). The seeded record ``make seeds``
       (``benches/seeds.toml``, the qnet deck's equal-pulse runs at its
       5 ps step for 30 fixed-seed samples at tt, with OUT held at the
       window points by the deck's servo, run on 26 December 2026 on the
       extracted core) gave a worst |net charge| per cycle of 0.13 to
       2.60 fC over the samples (sigma 0.69 fC), mean plus 3 sigma
       3.19 fC, against 0.37 fC without mismatch (qnet bench at tt); its
       own row, held to the 1.5 fC of charge_per_cycle, misses. The record
       stands in ``signoff/pending`` as ``qnet-buffer-seeds``.
     - dummy_mismatch bench, row ``dum_offset``; ``make seeds``
   * - P1
     - 30 seeds of the qnet deck at five corners would cost about an hour
       of CI, and the fifth corner adds a quarter to every bench.
     - serious
     - The buffer's mismatch is taken from a DC deck, the model bench runs
       its transistor comparison at 20 ps, and the qnet bench's step check
       is a make target outside CI.
     - the time of ``.ci/run`` on a clean clone
   * - P2
     - At a 20 ps step the bench could not resolve lead_symmetry.
     - serious
     - 5 ps step and the deck's integrator; the centre runs at 5 ps agree
       with 2.5 ps within 0.008 fC on the lead changes and 0.025 fC on the
       charges (``make step-check``, tt, extracted core, OUT held at the
       window points). The second misses the 0.02 fC asked and stands in
       ``signoff/pending``.
     - ``make step-check``
   * - P3
     - Enable within 2 us contradicted dum_tracking.
     - serious
     - The enable row reads DUM from 10 us after EN rising (row
       ``enable_dum``). The servo still restarts from zero (U8), and the
       row is pending.
     - startup bench, rows ``enable_step`` and ``enable_dum``
   * - P5
     - The buffer's noise reaches the VCO through Cdum: v(OUT) 104 uV rms
       over 5 to 50 MHz at tt, 94 % from cp_buf.
     - serious
     - None yet. Returning Cdum to VSS removes it (ratio 0.99 at tt) but
       leaves DUM far behind OUT after a hold (doc/failures.rst, item 22).
     - dummy_noise bench, row ``dum_noise`` (6.25 at tt, pending)
   * - V1
     - Enable from a preset filter: OUT dips by 129 to 231 mV and then
       overshoots by 163 to 189 mV within 0.4 us at ss_hot_bcs, with the
       hold switch, and by 417 mV without it. The startup bench printed
       only the step from EN to the end of the run.
     - serious
     - None yet. VBN wakes about 70 ns before the buffer's bias and 110 ns
       before VBP, so the N sources pull DUM down before the buffer is
       alive; the wake-up needs sequencing. The startup bench now prints
       the largest excursion as ``enable_swing_mv``.
     - startup bench (``enable_swing_mv``), ``tests/startup.test`` 1.11a
   * - V2
     - With the hold switch and EN low for 10 us, OUT fell by 184 to 208 mV
       at ff_hot (6 to 9 mV without the switch): the switch ties the
       floating filter to about 2 uA of leakage on the core's dummy side.
     - serious
     - The switch was taken out (doc/failures.rst, item 22).
     - scratch runs of the review, outside CI
   * - V3
     - The sink hold held OUT at 0.10 V, where the servo still nulled the
       offset, so no row saw the 55.9 mV of case U4.
     - serious
     - The sink hold now holds OUT at 0.40 V.
     - dummy bench, row ``dum_sink``
   * - V4
     - Enable followed by the lead bursts of the function bench: DUM edge
       error 7.22 mV and OUT swinging by about 0.19 V at ss_hot_bcs.
     - serious
     - None yet; follows from V1 and U8.
     - scratch run of the review, outside CI; ``signoff/pending``
   * - V5
     - The windup figure is read while OUT still falls toward C1.
     - minor
     - None yet.
     - ``signoff/pending``
   * - V6
     - The held-DN run starts with C1 at 0.8 V, not at the window centre.
     - minor
     - None yet. From OUT at 0.26 V every DC stepping method failed at tt.
     - ``signoff/pending``
   * - V7
     - dum_offset takes mean plus 3 sigma of the largest magnitude of the offset over the
       window, which reads near 2.6 sigma of a signed offset.
     - minor
     - None yet.
     - ``signoff/pending``
   * - V8
     - The supply-ramp run of the startup bench does not save DUM.
     - minor
     - None yet; no failure was shown.
     - ``signoff/pending``
   * - V9
     - The nodesets added to the function bench with the hold switch might
       hide a second operating point.
     - minor
     - None found: without them the operating point converges at tt,
       ss_cold and ss_hot_bcs with DUM within 0.4 mV of OUT. They went out
       with the switch.
     - scratch runs of the review, outside CI
