=============================
apus-pump design review table
=============================

1. Review of the plan
=====================

The plan was reviewed before design work by working concrete cases through
it at the worst corner. A second review of the plan added cases S1 and S2.
The table below gives each failing case, its severity, the fix and the run
that covers it. A bench named here is a deck in ``benches/`` run by
``signoff`` at every corner of the configuration unless the row says
otherwise.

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
     - Dedicated buffer ``cp_buf`` with class-AB output, 10 pF Cdum.
     - function bench (``vdum_err_mv``, ``vdum_edge_mv``, and
       ``dum_hold_mv`` five cycles after 50 cycles of UP held high)
   * - R2
     - The stacks did not fit 0.40 and 0.44 V at ss_hot.
     - serious
     - Sources at gm/ID about 15, cascodes about 18, transmission-gate
       switches whose drop is smallest at the window ends.
     - headroom bench, own row ``headroom_margin`` (30 mV at every corner)
   * - R3
     - Short input devices leave both amplifier input pairs off at
       mid-window at ss_cold.
     - serious
     - Long input pairs in weak inversion in ``cp_ota`` and ``cp_buf``.
     - common-mode sweep of both amplifiers at ss_cold, section 2
   * - R4
     - Below the window the servo collapses IUP, so a discharged filter may
       never charge.
     - serious
     - VBP clamp in ``cp_ota`` that holds IUP within 50 to 150 %.
     - startup bench (enable and supply ramp from a discharged filter, UP
       held high)
   * - R5
     - Servo bandwidth and second pole were set at tt without the VBP load.
     - serious
     - Cc from the lowest Gm1, p2 with all P source gates on VBP.
     - stability bench (Tian's method at 0.4, 0.55 and 0.7 V), noise bench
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
     - mismatch bench with 30 seeds
   * - R9
     - The qnet bench needs more cycles than planned.
     - minor
     - The operating point is solved with the filter preset, so ten
       cycles settle and ten are measured.
     - qnet bench
   * - S1
     - A 0.5 mS buffer on 10 pF recovers a quarter of each 100 fC step in
       the 5 ns before the next edge, so VDUM - VOUT builds up to 31 mV.
     - serious
     - See section 3.
     - function bench (``vdum_edge_mv``)
   * - S2
     - A pump that swallows 200 ps pulses has a dead zone but passes the
       equal-pulse qnet row.
     - serious
     - The qnet bench also runs UP and DN leading by 40 ps and checks the
       4 fC step.
     - qnet bench, own row ``lead_response`` (within 10 % at every corner)
