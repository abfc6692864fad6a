==========================================
apus-pump charge pump with loop filter
==========================================

1. Description
==============

apus-pump is a replica-biased current-steering charge pump with a passive
second-order loop filter, for a fractional-N synthesizer on IHP SG13G2. It
uses sg13_lv devices only, runs from one supply of 1.14 to 1.26 V over -20
to 105 C, and delivers a nominal 100 uA into the filter over a control
window of 0.4 to 0.7 V at a reference frequency of 156.25 MHz.

Each current source is steered by a pair of transmission gates either to
OUT or to a dummy node DUM, which a class-AB buffer holds at the control
voltage. The source drains therefore stay at the same voltage whether a
gate is on or off, and no charge is shared at switch-over. A 1:1 replica of
both sources, with its gates held on, meets at node REP, and a
folded-cascode servo drives the gate line of every PMOS source until REP
equals OUT. IUP then follows IDN at any control voltage. Sources, mirror and
servo are sized by gm/ID for noise within the headroom left at 1.14 V.

Every figure in this datasheet names the run that made it and says whether
it comes from the extracted core, a schematic or the real-number model. In
every ``signoff/cp.toml`` run the core (``cp_core``) is its
capacitance-only extraction and the other blocks are schematics with
estimated wire loads. ``signoff`` labels such figures "on the schematic",
because the configuration is of kind models.

2. Block diagram
================

The diagram shows the signal path. The loop filter is placed beside the VCO
and is not part of ``cp_top``.

::

                IREF 10 uA        EN                  UP      DN
                    |             |                    |       |
               +---------+        |               +---------------+
               | cp_bias |<-------+-------------->|    cp_drv     |
               +---------+                        +---------------+
      VBN VCN VCP | VPB VNB                        UPN UPD  DNO DND
                  v                                    |
      +----------------------------------------------------------+
      | cp_core    P source -- cascode --+-- UPN/UPD gate --> OUT ---+--> OUT
      |                                  +-- UPD/UPN gate --> DUM    |     |
      |            N source -- cascode --+-- DNO/DND gate <-- OUT    |  +-------+
      |                                  +-- DND/DNO gate <-- DUM    |  | cp_lf |
      |   replica P -- cascode -- gate on -- REP -- gate on --       |  +-------+
      |                         cascode -- replica N                 |
      +----------------------------------------------------------+
           ^ VBP              | REP                 ^ DUM
           |                  v                     |
      +------------------------+          +------------------------+
      | cp_ota  servo, clamp   |          | cp_buf  class AB, Cdum |
      | in+ REP, in- OUT       |          | in+ OUT, out DUM       |
      +------------------------+          +------------------------+

3. Pins
=======

The top level ``cp_top`` has the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V
   * - EN
     - input
     - high enables; low turns the pump off and leaves OUT floating, and IREF still sinks the reference current
   * - IREF
     - input
     - 10 uA reference current, sunk by the pump
   * - UP, DN
     - input
     - phase-detector pulses at 156.25 MHz
   * - OUT
     - output
     - control voltage, to ``cp_lf`` and the VCO

4. Operating conditions
=======================

The design holds its rows under the conditions below. The filter values
are those of ``cells/cp_lf.spice`` at the typical corner.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.14 to 1.26 V
   * - Temperature
     - -20 to 105 C
   * - Reference current
     - 10 uA from a source of about 10 MEG and 1 pF
   * - UP and DN
     - 156.25 MHz (6.4 ns), from kit inverters
   * - Control window
     - 0.4 to 0.7 V
   * - Loop filter
     - R1 5.4 kOhm (rppd) in series with C1 110 pF, parallel to C2 8.0 pF
       (cap_cmim)
   * - Load on OUT
     - 200 fF VCO input
   * - Loop design
     - 1 MHz bandwidth, KVCO 1 GHz/V, division by 80

The sign-off corners are those of ``signoff/cp.limits.toml``, given in the
next table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.14 V
     - -20 C
     - wcs
   * - ss_hot
     - ss
     - 1.14 V
     - 105 C
     - wcs
   * - ff_hot
     - ff
     - 1.26 V
     - 105 C
     - bcs

5. Electrical characteristics
=============================

5.1 Results at every corner
---------------------------

The table gives every row of ``signoff/cp.toml`` at each corner, from the
``signoff run signoff/cp.toml`` inside the ``.ci/run`` of commit 3433939
on a clean clone with an empty HOME (26 December 2026); ``doc/crossings.tcl``
writes it from that run's ``spec/values.csv`` (``tclsh doc/crossings.tcl
build/signoff/cp/spec/values.csv tt ss_cold ss_hot ff_hot ss_hot_bcs >
doc/corners_table.rst`` after ``make test``). The core is its extracted
layout in every row, and the model rows come from the real-number model
with tables made at the same corner. Noise figures are estimates from
``.noise`` on a frozen switch state, because ngspice has no periodic noise
analysis. A row over mismatch samples shows the mean minus and plus
3 sigma of its 30 fixed-seed samples; those rows run at the four corners
that they name, so they have no value at ss_hot_bcs. dum_noise is missing,
because its 0.40 V point found no operating point at ss_cold
(doc/failures.rst, item 25) and ``signoff`` then leaves the row out. The
limits are in the README, section 2, beside the worst corner of each row;
the rows that miss stand in ``signoff/pending``.

.. include:: corners_table.rst

The rows supply_current and function_typical are judged at tt only, so
they have no value at the other corners.

5.2 Source currents
-------------------

IUP and IDN with OUT held from 0.3 to 0.9 V are tabled by the DC block run
of the model bench (``benches/tables_dc.sp``, extracted core) at each
corner. The plot comes from ``make plots`` on commit a7850cd.

.. image:: iup_idn.png

5.3 Crossings
-------------

Every bench was run once, outside CI, at the four crossings of process,
supply, temperature and passives that ``signoff/cp.toml`` does not hold
(``benches/crossings.toml``: ss_cold_bcs, ff_lowv, ff_lowv_wcs and
ff_hot_wcs), with the core extracted, by ``make crossings`` on the design
and benches of commit 51c54ce on 26 December 2026, with the first form of
the qnet deck's servo (doc/failures.rst, item 26); the fifth crossing,
ss_hot_bcs, is a corner of every CI run. The full table is in ``doc/design_review.rst``, section 4.
The next table gives the worst crossing of each row that has a value at all
four.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Crossing
   * - charge_per_cycle
     - at most 1.5 fC
     - 1.125 fC
     - ss_cold_bcs
   * - supply_current
     - at most 1.0 mA (tt only)
     - 0.8787 mA
     - ff_hot_wcs
   * - function
     - at most 10 %
     - 3.509 %
     - ff_lowv
   * - replica_loop_pm
     - at least 45 deg
     - 82.98 deg
     - ff_lowv
   * - buffer_loop_pm
     - at least 45 deg
     - 61.56 deg
     - ff_hot_wcs
   * - startup
     - at most 10 us
     - 1.466 us
     - ff_lowv_wcs
   * - bias_loop_pm (own)
     - at least 45 deg
     - 73.41 deg
     - ff_lowv
   * - dum_tracking (own)
     - at most 1 mV
     - **1.769 mV**
     - ss_cold_bcs
   * - dum_recovery (own)
     - at most 1 mV
     - **6.133 mV**
     - ff_lowv_wcs
   * - dum_held_dn (own)
     - at most 1 mV
     - **5.492 mV**
     - ff_lowv
   * - dum_windup (own)
     - at most 1 mV
     - **6.45 mV**
     - ff_lowv_wcs
   * - dum_sink (own)
     - at most 1 mV
     - **49.85 mV**
     - ss_cold_bcs
   * - enable_step (own)
     - at most 5 mV
     - **61.51 mV**
     - ff_lowv
   * - enable_dum (own)
     - at most 1 mV
     - **1.277 mV**
     - ff_lowv
   * - lead_response (own)
     - at most 10 %
     - 7.320 %
     - ss_cold_bcs
   * - lead_symmetry (own)
     - at most 5 %
     - 4.811 %
     - ff_lowv
   * - out_hold (own)
     - at most 1 mV
     - 0.7216 mV
     - ss_cold_bcs

Figures in bold miss their row; each also misses at a sign-off corner and
stands in ``signoff/pending``. At ss_cold_bcs the noise bench (at 0.70 V),
the dummy noise bench (at 0.40 V) and the model bench's DC table (at
OUT = 0.22 V) found no operating point, so noise_1mhz, noise_10khz,
dum_noise, model_agreement and model_charge_per_cycle have no value there;
at the other three crossings the noise estimates were at most 12.33 and
54.38 pA/rtHz, the dummy noise ratio at most 7.23, the model agreement at
most 0.226 fC and the model's charge per cycle at most 0.567 fC. At ff_lowv
the mismatch bench found no operating point, so mismatch_systematic,
stack_margin and bias_copy have no value there; at the other three
crossings they were at most 0.0094 %, at least 31.87 mV and at most
0.812 %. Both crossings stand in ``signoff/pending``
(``crossings-ss-cold-bcs``, ``crossings-ff-lowv``).


5.4 Mismatch
------------

The mismatch bench (``benches/mismatch.sp``) sweeps OUT from 0.4 to 0.7 V
with UP alone and then DN alone, and takes the worst ``|IUP - IDN|`` as a share
of the mean pump current. The table gives its statistics over the 30 fixed
seeds at each corner, from the sample runs of the ``.ci/run`` of commit
a7850cd on a clean clone, 25 December 2026 (extracted core, seeds 1 to 30).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Mean plus 3 sigma
   * - tt
     - 0.456 %
     - 0.310 %
     - 1.387 %
   * - ss_cold
     - 0.519 %
     - 0.344 %
     - 1.551 %
   * - ss_hot
     - 0.375 %
     - 0.265 %
     - 1.169 %
   * - ff_hot
     - 0.381 %
     - 0.269 %
     - 1.187 %

The model's own mismatch table comes from the same kit mismatch models in
a separate DC block run (``benches/tables_mismatch.sp``, seeds 1 to 30,
both sides on, 0.3 to 0.9 V). Its sigma of IUP - IDN is 0.46 uA (ss_hot) to 0.62 uA (ss_cold) at 0.55 V, about 0.5 % of the
pump current, in the model bench runs of ``make records`` on commit a7850cd.

5.5 Output current noise
------------------------

The noise bench (``benches/noise.sp``) holds OUT with a source at 0.40,
0.55 and 0.70 V with both sources steered to OUT and reads the output
current noise from ``.noise``. The spectrum below is an estimate for a
clocked circuit (extracted core, tt, from ``make plots`` on commit a7850cd). Above about
300 kHz the sources' thermal noise and the servo's thermal noise through
the mirror dominate, and below it the flicker noise of the long N sources
and of the servo.

.. image:: noise.png

The servo OTA's flicker corner is predicted as the weighted per-device sum
of "A gm/ID-Based Noise Optimization for CMOS Folded-Cascode Operational
Amplifier" (Section V, eq. 20) and compared with ``.noise`` of the OTA by
``make otanoise`` (schematic, output held by a source), run on 25 December
2026 at commit 9e0bda4. The table gives both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Predicted corner
     - Corner from ``.noise``
   * - tt
     - 134.45 kHz
     - 134.43 kHz
   * - ss_hot
     - 124.21 kHz
     - 124.19 kHz

6. Real-number model
====================

6.1 Equations
-------------

``model/cp_pump_model.sv`` is a timed real-number SystemVerilog model of
the pump, ``model/cp_lf_model.sv`` of the filter, and ``model/cp_model.sv``
joins them with OUT as the filter's C2 voltage. Edges are those of the UP
and DN pins. A side's steering gate turns on at its pin's rising edge plus
the rise delay and off at the falling edge plus the fall delay. While it is
on, the side's current I(VOUT) is steered to OUT. At turn-off the side adds
the switching charge Q(w, VOUT) - I(VOUT) w_gate, where Q is the tabled
whole charge of a lone pulse of pin width w and w_gate the width at the
gates. Leakage flows into the filter directly. DUM - OUT is a state x with

    Cdum dx/dt = -i_steer - Cdum x / tau(VOUT),

and the filter receives -Cdum x / tau, so a lone pulse reaches OUT over the
nanoseconds in which the buffer restores DUM. Between edges both this state
and the filter's two capacitor voltages are updated exactly for a constant
input. A seeded instance draws one normal value and moves IUP and IDN apart
by sigma(VOUT) times that value.

6.2 Tables
----------

The model bench (``benches/model.tcl``, a command bench of
``signoff/cp.toml``) makes the tables at each corner from block runs of the
circuit through the corner's models and the extracted core, and never from
the qnet runs that the model is compared with. The table lists them.

.. list-table::
   :header-rows: 1

   * - Table
     - Contents
     - Block run
   * - currents.tbl
     - IUP, IDN, leakage with both sides on DUM, and sigma of IUP - IDN,
       0.3 to 0.9 V
     - DC sweeps of ``cp_top`` with OUT held, and 30 fixed-seed mismatch
       samples
   * - timing.tbl
     - delay from each UP and DN pin edge to the crossing of its steering
       pair's lines
     - transient of the drivers on their gate load, OUT at 0.55 V
   * - charge.tbl
     - whole charge at OUT of lone UP and DN pulses of 100, 150, 300 and
       600 ps at 0.40, 0.55 and 0.70 V
     - transient of ``cp_top`` into a held OUT, three cycles a pulse
   * - buffer.tbl
     - tau and effective Cdum of DUM - OUT at 0.40, 0.55 and 0.70 V
     - a charge packet from a bench source into DUM
   * - filter.tbl
     - R1, C1, C2 with the VCO load
     - AC of ``cp_lf``

The 200 ps and 240 ps pulses of the comparison are not tabled, so the
agreement cannot hold by construction. The buffer's response is not a
single exponential (DUM - OUT stays flat for about 0.3 ns, then undershoots
by about 5 %), so tau and Cdum are first-moment values. At ss_cold the
100 ps source pulse reaches the pin as 90 ps and never switches the
steering pair, and its tabled charge is zero.

The table gives the main entries at each corner, from the model bench runs of ``make records`` on commit a7850cd (extracted core).

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - IUP at 0.55 V (uA)
     - 100.56
     - 99.92
     - 100.47
     - 101.32
   * - IDN at 0.55 V (uA)
     - 100.56
     - 99.92
     - 100.46
     - 101.32
   * - leakage into OUT at 0.55 V (nA)
     - -0.33
     - -0.37
     - 0.54
     - 1.09
   * - sigma of IUP - IDN at 0.55 V (uA)
     - 0.556
     - 0.622
     - 0.462
     - 0.473
   * - pin to steering gate (ps)
     - 217 to 220
     - 292 to 296
     - 302 to 308
     - 171 to 173
   * - buffer tau (ns)
     - 1.07 to 1.17
     - 0.77 to 1.29
     - 2.01 to 2.33
     - 1.55 to 1.71
   * - effective Cdum (pF)
     - 5.0 to 5.2
     - 4.3 to 6.1
     - 7.0 to 7.6
     - 5.5 to 5.7
   * - R1 (Ohm)
     - 5409
     - 5905
     - 6036
     - 4945
   * - C1 (pF)
     - 110.2
     - 121.2
     - 121.2
     - 99.2
   * - C2 with VCO load (pF)
     - 8.21
     - 9.03
     - 9.03
     - 7.39

6.3 Agreement with the transistors
----------------------------------

At each corner the model bench runs the model in Icarus and the deck of
the qnet bench on transistors, with equal 200 ps pulses and with UP and
then DN leading by 40 ps, at 0.40, 0.55 and 0.70 V. Both count the net
charge per cycle over cycles 9 to 14. The table gives the worst difference
(row model_agreement) and the model's own worst net charge with equal
pulses (own row model_charge_per_cycle), from the ``.ci/run`` of commit
3433939 on a clean clone, 26 December 2026. The transistor columns come
from the same bench's own runs of the qnet deck, at its 20 ps step, with
OUT held at the window points by the deck's servo.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model against transistors (model_agreement)
     - Model, worst net charge
     - Transistors, worst net charge
     - Model, lead error
     - Transistors, lead error
   * - tt
     - 0.201 fC
     - 0.276 fC
     - 0.390 fC
     - 3.6 %
     - 4.1 %
   * - ss_cold
     - 0.150 fC
     - 1.063 fC
     - 1.056 fC
     - 9.9 %
     - 8.5 %
   * - ss_hot
     - 0.146 fC
     - 0.459 fC
     - 0.426 fC
     - 14.0 %
     - 12.5 %
   * - ff_hot
     - 0.214 fC
     - 0.628 fC
     - 0.702 fC
     - 2.0 %
     - 2.7 %
   * - ss_hot_bcs
     - 0.186 fC
     - 0.563 fC
     - 0.523 fC
     - 13.8 %
     - 11.6 %

The next table gives every case at tt, from the same run.

.. list-table::
   :header-rows: 1

   * - OUT
     - Equal pulses, model / transistors
     - UP leading, model / transistors
     - DN leading, model / transistors
   * - 0.40 V
     - 0.276 / 0.390 fC
     - 4.316 / 4.369 fC
     - -3.756 / -3.558 fC
   * - 0.55 V
     - 0.012 / 0.118 fC
     - 4.151 / 4.267 fC
     - -4.081 / -3.880 fC
   * - 0.70 V
     - 0.175 / 0.195 fC
     - 4.311 / 4.361 fC
     - -3.968 / -3.826 fC

6.4 Planted circuit fault
-------------------------

The fault ``upd_pulldown_width`` (``tests/faults/upd_pulldown_width.patch``)
writes the NMOS pull-down of the UPD output stage in ``cp_drv`` with a
width of 1.2 um in place of 12 um. UPD then falls late at the end of every
UP pulse, and the NMOS half of the UP steering pair keeps delivering
charge. The model's tables come from the faulty circuit, so its net charge
moves. In the faults check of the ``.ci/run`` of commit a7850cd (25
December 2026) the model's worst net
charge per cycle with equal pulses moved as the next table gives, and the
own row model_charge_per_cycle failed at every corner. The transistor runs
of the same faulty bench are given beside it. Since then the faults check
runs the model bench with the fault at ss_hot alone (``signoff sim
signoff/cp.toml model --corner ss_hot`` in the faulty copy, which must
print the row as missed), because a fault given as a row reran the model
bench at all five corners; a scratch run of that command on the faulty copy
gave 13.7 fC at ss_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, good circuit
     - Model, with the fault
     - Transistors, with the fault
   * - tt
     - 0.195 fC
     - 12.11 fC
     - 11.83 fC
   * - ss_cold
     - 1.047 fC
     - 11.86 fC
     - 11.15 fC
   * - ss_hot
     - 0.511 fC
     - 13.79 fC
     - 12.57 fC
   * - ff_hot
     - 0.170 fC
     - 12.65 fC
     - 12.35 fC

6.5 Linearity record
--------------------

``make records`` runs the model bench at every corner and then the model
alone on each corner's tables, with OUT held at 0.40, 0.55 and 0.70 V and a
phase error from -2 to +2 ns in 0.1 ns steps (positive when UP leads, the
leading pulse starting early and both ending together). The plot shows the
record at tt with the transistor points of the same model bench run. The
table gives the slope on each side of zero from a line fit over 0.2 to 2 ns
and the worst departure from a line through zero with the nominal 100 uA.
Plot and table come from ``make records`` and ``make plots`` on commit
a7850cd (model, tables from the extracted core; points from the extracted
core, with the qnet deck's fixed source behind the 10 MEG hold, before
51c54ce; not remade since).

.. image:: linearity.png

.. list-table::
   :header-rows: 1

   * - Corner
     - OUT
     - Slope, UP leading
     - Slope, DN leading
     - Largest departure
   * - tt
     - 0.40 V
     - 100.15 uA
     - 100.15 uA
     - 0.60 fC
   * - tt
     - 0.55 V
     - 100.56 uA
     - 100.55 uA
     - 1.51 fC
   * - tt
     - 0.70 V
     - 100.91 uA
     - 100.91 uA
     - 2.32 fC
   * - ss_cold
     - 0.40 V
     - 99.63 uA
     - 99.62 uA
     - 0.79 fC
   * - ss_cold
     - 0.55 V
     - 99.95 uA
     - 99.93 uA
     - 1.08 fC
   * - ss_cold
     - 0.70 V
     - 100.34 uA
     - 100.42 uA
     - 3.13 fC
   * - ss_hot
     - 0.40 V
     - 100.06 uA
     - 100.06 uA
     - 1.47 fC
   * - ss_hot
     - 0.55 V
     - 100.54 uA
     - 100.49 uA
     - 2.99 fC
   * - ss_hot
     - 0.70 V
     - 100.91 uA
     - 100.92 uA
     - 4.20 fC
   * - ff_hot
     - 0.40 V
     - 100.89 uA
     - 100.88 uA
     - 1.89 fC
   * - ff_hot
     - 0.55 V
     - 101.31 uA
     - 101.31 uA
     - 2.78 fC
   * - ff_hot
     - 0.70 V
     - 101.66 uA
     - 101.66 uA
     - 3.50 fC

6.6 Ripple in lock
------------------

The same make target runs the whole model with the filter from 0.55 V,
with UP leading by the offset that nulls the net charge per cycle, and
reads the control voltage over the last 20 of 200 cycles. The table gives
the offset, the ripple within a cycle and its 156.25 MHz component, from
the same ``make records`` run (model).

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset that nulls the charge
     - Ripple, peak to peak
     - At 156.25 MHz
   * - tt
     - 1.39 ps
     - 4.02 uV
     - 1.01 uV
   * - ss_cold
     - 0.31 ps
     - 2.48 uV
     - 0.52 uV
   * - ss_hot
     - 2.34 ps
     - 3.23 uV
     - 0.98 uV
   * - ff_hot
     - -1.60 ps
     - 1.85 uV
     - 0.55 uV

7. Layout
=========

The core is drawn by ``layout/cp_core.tcl``, a Magic script that places the
kit's sg13_lv device generators. It measures 114.0 um by 129.2 um. Main and
replica sources and cascodes are interleaved in common centroid with a
shorted dummy at each row end, every PMOS sits in one n-well inside an
n-tap ring, and every NMOS inside a p-tap ring. The tie strips and the ring
metal are 0.5 um wide, and via stacks join the p-tap network to VSS in 20
places and the n-tap network to VDD in 15, on every ring side.
``signoff run signoff/cp_core.toml`` on the layout as committed (work tree,
25 December 2026) gave no DRC violation, an LVS match of 56 devices and 13
ports, 1252 fF of extracted wiring capacitance, and a core mismatch of at
most 0.0065 %.

.. image:: cp_core_layout.png

7.1 Fill and density
--------------------

Fill is left to the chip. A metal fill block (NoMetFiller, 160/0) covers
both tap rings and every matched row, so the kit's metal filler leaves the
core empty on Metal1 to TopMetal2. The core carries no Activ or GatPoly
nofill marker, because Magic reads those markers back over the devices and
the extraction fails, so the chip must keep its Activ and GatPoly fill off
the core outline. The table gives each layer's density over the core
outline, as printed by ``meas/rules.tcl``.

.. list-table::
   :header-rows: 1

   * - Layer
     - Activ
     - GatPoly
     - Metal1
     - Metal2
     - Metal3
     - Metal4
     - Metal5 to TopMetal2
   * - Density
     - 25.32 %
     - 15.74 %
     - 10.98 %
     - 5.49 %
     - 31.35 %
     - 5.14 %
     - 0.00 %

7.2 Gate-line coupling
----------------------

Each switched node couples about twice as much to the gate line of the
PMOS half of its transmission gate (32 um) as to that of the NMOS half
(16 um), which is the ratio of their widths. The wiring is not balanced,
because the gate overlap of the devices themselves scales with the same
widths. The charge fed through at the leading edge of a pulse returns at
its trailing edge. The table gives the wiring capacitance from the
extraction, as printed by ``meas/coupling.tcl``.

.. list-table::
   :header-rows: 1

   * - Gate line
     - To OUT
     - To DUM
   * - UPN
     - 0.507 fF
     - 0.263 fF
   * - UPD
     - 0.261 fF
     - 0.505 fF
   * - DND
     - 0.503 fF
     - 0.259 fF
   * - DNO
     - 0.260 fF
     - 0.504 fF

8. Open items
=============

The rows and review cases not met stand in ``signoff/pending``, each with
its best figure and reason, and CI prints that list. They are the project's
own rows on the dummy node (dum_tracking, dum_recovery, dum_held_dn,
dum_windup, dum_sink, enable_step, enable_dum, dum_offset and dum_noise),
the own row lead_response, the time-step check of the qnet charges, the
seeded qnet record of the mismatch (made, and over the 1.5 fC of
charge_per_cycle in mean plus 3 sigma), the operating points that the
crossings ss_cold_bcs and ff_lowv do not find, the CI time, and the open
cases of the buffer reviews (U12, V1, V4 to V8). Every row of the
specification is met in the run that the README names (the ``.ci/run`` of
commit 3433939). Five
buffer designs are recorded in ``doc/failures.rst`` (items 8, 9, 14 and
22), and four driver designs (items 7 and 19).
