# apus-pump

apus-pump is a low-noise charge pump with its second-order loop filter, for the fractional-N synthesizer of a serial-link clock on IHP SG13G2. It runs from one supply of 1.14 to 1.26 V over -20 to 105 C on sg13_lv devices only, and delivers a nominal 100 uA into the filter over a control window of 0.4 to 0.7 V.

Each of the two current sources is steered by a pair of transmission gates either to the output or to a dummy node DUM. A class-AB buffer holds DUM at the control voltage, so the source drains stay put whether a switch is on or off, and no charge is shared at switch-over. A 1:1 replica of both sources, with its switches held on, meets at node REP. A folded-cascode servo with complementary input pairs drives the gate line VBP of every PMOS source until REP equals OUT, so IUP follows IDN at any control voltage. The sources, the mirror and the servo are sized by gm/ID for noise within the headroom left at 1.14 V.

## 1. Block diagram

The pump is five blocks and the loop filter, each a hand-written SPICE subcircuit in `cells/`.

```
  IREF      EN               UP    DN
   |         |                |     |
   v         v                v     v
 +---------+ |          +-------------+
 | cp_bias |<+--------->|   cp_drv    |
 +---------+            +-------------+
   | VBN VCN VCP           | UPN UPD DNO DND
   | VPB VNB               v
   |    +--------------------------------------+
   +--->| cp_core  P and N sources, cascodes,  |--- OUT --+------> to the VCO
        |          steering pairs, replica     |          |
        +--------------------------------------+      +-------+
           ^ VBP       | REP       ^ DUM   | OUT      | cp_lf |
           |           v           |       v          +-------+
        +-----------------+     +-----------------+
        | cp_ota  servo   |     | cp_buf  DUM     |
        | REP against OUT |     | buffer and Cdum |
        +-----------------+     +-----------------+
```

## 2. Results

The table gives each row of `signoff/cp.toml` with its worst figure over the five corners (tt, ss_cold, ss_hot, ff_hot and ss_hot_bcs), from the `.ci/run` of commit 3433939 on a clean clone with an empty HOME on this machine (26 December 2026, 2458 s on 8 cores); `doc/results.tcl` writes the table from that run's `report.json`. The core is its extracted layout (capacitance only, `make extract`), and the other blocks are schematics with estimated wire loads. The noise figures are estimates from `.noise` on a frozen switch state, because ngspice has no periodic noise analysis, and the random mismatch rows take 30 fixed seeds. The run labels every figure "on the schematic", because the configuration is of kind models, while the core netlist in every bench is the extraction. Rows marked pending stand in `signoff/pending` with their reasons and best figures; dum_noise, marked error, is pending too: its 0.40 V point at ss_cold finds no operating point (doc/failures.rst, item 25), and it misses at the other corners.

That run ended SIGNOFF OPEN for `signoff/cp.toml` (every failing row is pending; the planted faults were caught) and SIGNOFF PASS for `signoff/cp_core.toml`. No run has signed the whole design off.

| Row | Limit | Worst over the corners | Status |
|---|---|---|---|
| mismatch_systematic | at most 1.5 % | 0.00670776 % (ff_hot) | met |
| mismatch_random | at most 4 % | 1.981885 % (ss_cold) | met |
| noise_1mhz | at most 25 pA/rtHz | 12.4142 pA/rtHz (ss_hot) | met |
| noise_10khz | at most 150 pA/rtHz | 59.6906 pA/rtHz (ss_cold) | met |
| charge_per_cycle | at most 1.5 fC | 1.08177 fC (ss_cold) | met |
| supply_current | at most 1 mA | 0.8233324 mA (tt) | met |
| function_typical | at most 5 % | 2.70511 % (tt) | met |
| function | at most 10 % | 3.60249 % (ss_hot_bcs) | met |
| replica_loop_pm | at least 45 deg | 83.0581 deg (ff_hot) | met |
| buffer_loop_pm | at least 45 deg | 57.5338 deg (ss_cold) | met |
| startup | at most 10 us | 1.56357 us (ss_cold) | met |
| model_agreement | at most 0.5 fC | 0.21378 fC (ff_hot) | met |
| stack_margin | at least 30 mV | 31.8799 mV (ss_cold) | met |
| bias_copy | at most 1 % | 0.812015 % (ss_cold) | met |
| bias_loop_pm | at least 45 deg | 73.3833 deg (ff_hot) | met |
| dum_tracking | at most 1 mV | 3.76835 mV (ss_hot_bcs) | pending |
| dum_recovery | at most 1 mV | 9.122505 mV (ss_hot) | pending |
| dum_held_dn | at most 1 mV | 5.681523 mV (ff_hot) | pending |
| dum_windup | at most 1 mV | 16.74655 mV (ss_hot_bcs) | pending |
| dum_sink | at most 1 mV | 55.83215 mV (ss_cold) | pending |
| enable_step | at most 5 mV | 61.6322 mV (ff_hot) | pending |
| enable_dum | at most 1 mV | 1.76133 mV (ss_hot_bcs) | pending |
| dum_offset | at most 1 mV | 4.955516 mV (ss_cold) | pending |
| dum_noise | | no value at one corner or more | error |
| lead_response | at most 10 % | 11.6686 % (ss_hot) | pending |
| lead_symmetry | at most 5 % | 4.79686 % (ff_hot) | met |
| out_hold | at most 1 mV | 0.693472 mV (ss_cold) | met |
| model_charge_per_cycle | at most 1.5 fC | 1.06295 fC (ss_cold) | met |

The rows on the dummy node (dum_tracking to dum_noise) are those of the fourth buffer design. A fifth design was tried and taken out after its review (doc/failures.rst, item 22). The qnet rows (charge_per_cycle, lead_response, lead_symmetry, out_hold) are read with OUT at the window points: the qnet deck holds OUT through 10 MEG from a source at the window point plus the correction of a slow servo, and row out_hold judges OUT of the equal pulses, averaged over the measured cycles. The crossings table in doc/design_review.rst, section 4, comes from `make crossings` on the design and benches of commit 51c54ce (26 December 2026, every bench at the four crossings, with the first form of the qnet deck's servo); at ss_cold_bcs three decks and at ff_lowv the mismatch bench found no operating point, listed in `signoff/pending`.

## 3. Datasheet

The datasheet, `doc/datasheet.rst`, gives the block diagram, the pins, the operating conditions, the results at every corner and at the crossings, the mismatch statistics, the noise spectrum, the real-number model with its agreement and its linearity record, and the layout.

## 4. Blocks and ports

The IP is built from the blocks below, one hand-written SPICE subcircuit a file in `cells/`.

| Block | Contents | Ports |
|---|---|---|
| cp_bias | cascoded 1:10 NMOS mirror from IREF with a follower on VBN, cascode bias for both stacks, 10 uA lines for the amplifiers, enable gating | VDD VSS EN IREF REFGATE VBN VCN VCP VPB VNB |
| cp_drv | UP and DN drivers, two complementary gates per steering pair | VDD VSS EN UP DN UPN UPD DNO DND |
| cp_core | ten-unit P and N sources with cascodes, both steering pairs, replica branch | VDD VSS VBP VBN VCP VCN UPN UPD DNO DND OUT DUM REP |
| cp_ota | servo OTA with VBP clamp and enable preset | VDD VSS EN INP INN OUT VPB VNB |
| cp_buf | dummy-node buffer with complementary folded inputs, class-AB output, Cdum and a slow offset servo that freezes while DUM is far from OUT | VDD VSS EN INP INN OUT VPB VNB |
| cp_lf | R1 in series with C1, in parallel with C2 | VCTRL VSS |
| cp_top | one of each block but the filter, and the servo's Cc and Rz | VDD VSS EN IREF UP DN OUT |

The top level has these pins.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| EN | input | high enables; low turns the pump off and leaves OUT floating, and IREF still sinks the reference current |
| IREF | input | 10 uA reference current, sunk by the pump |
| UP, DN | input | phase-detector pulses at 156.25 MHz |
| OUT | output | control voltage, to cp_lf and the VCO |

### 4.1 Sizing

Sizes follow the gm/ID flow of the lecture slides "Analog design using gm/Id and ft metrics" (gm from the requirement, then L, then gm/ID, then W from the current density), with gamma and the flicker corner taken against gm/ID and L as in "A gm/ID-Based Noise Optimization for CMOS Folded-Cascode Operational Amplifier" (Sections II and IV). `make gmid` sweeps both sg13_lv devices at tt and ss_hot and writes the tables to `build/gmid/`. The sources run at gm/ID of 16 to 18 and the cascodes at 22 to 25 at tt, which, in a DC run of the core and bias with OUT and DUM held at the same voltage and a scratch-only ideal amplifier in place of the servo (doc/design_review.rst, section 2.2), leaves every stack device 31 mV or more above its VDSAT at both window ends and every corner. In the whole pump, with the real servo and buffer, the mismatch bench on the extracted core gives a smallest margin of 31.9 mV at ss_cold (row stack_margin). Matched devices keep the same finger width, because the sg13_lv threshold depends strongly on it.

The servo OTA's noise corner is predicted as the weighted per-device sum of that reference (Section V, eq. 20), with each device's share of the thermal output noise as its weight and its own flicker corner, and compared with `.noise` of the OTA by `make otanoise` (schematic, output held by a source; run on 25 December 2026 at commit 9e0bda4). The prediction is 134.5 kHz against 134.4 kHz from the spectrum at tt, and 124.2 kHz against 124.2 kHz at ss_hot. The two folded-cascode top sources carry 19 % of the OTA's thermal share each and the PMOS input devices 15 % each. The high-side VBP clamp, which carried up to 61 % with the first bias, no longer leads.

### 4.2 Changes against the plan

Cdum is placed inside cp_buf, so the buffer is one block with its own load, and it is tied from DUM to OUT rather than to ground. DUM then rides OUT through every pulse and every ramp of the filter, and the buffer only has to remove the charge of the lead. Below the buffer's bandwidth Cdum carries no signal and does not load the filter. The servo's Cc and Rz stay in cp_top, between REP and VBP, because a probe between REP and the servo input must leave them on the replica side to break every loop. cp_buf has a separate sense input INN, tied to its output in cp_top, so the stability bench can open the buffer loop. In the same way cp_bias has a separate input REFGATE, the gate of its VBN follower, tied to IREF in cp_top for the reference loop. The steering switches are transmission gates, because at 1.14 V neither device type alone conducts across the whole window. A held UP lifts OUT to about 1.05 V at 1.14 V, above the window, so the buffer's input pairs are folded and complementary like the servo's, and its P output is not cascoded and reaches about 1.0 V while sourcing 100 uA.

The bias block copies IREF into every line with one core unit of current. IREF drives the gate line VBN through a follower, which lifts the reference cascode's drain one VGS above VBN, so that cascode is saturated like the core cascode, and every leg that feeds VPB, VNB, VCN and VCP is cascoded from VCN. A small start-up device feeds the VCN leg while VCN is still at 0 V. The VDS of the N sources comes from a unit cascode diode over a triode device (L = 1 um, gate on VCN), which tracks the source VDSAT and does not depend on the resistor corner, and the VSD of the P sources from a triode PMOS in series with 15 squares of rppd. The reference loop (follower, 2.4 pF on IREF, about 6.8 pF of gates on VBN) has a row of its own, bias_loop_pm, and the copy of IREF into a core unit the row bias_copy (1 %).

### 4.3 Core layout

The core is drawn by `layout/cp_core.tcl`, a Magic script that places the kit's sg13_lv device generators and paints the wiring itself. `make layout` writes `build/layout/cp_core.gds`. The block measures 114.0 um by 129.2 um (14729 um2). Every PMOS sits in one n-well inside an n-tap ring, every NMOS inside a p-tap ring, and tie strips run between the rows of each stack.

![cp_core layout](doc/cp_core_layout.png)

The table gives the matched groups from top to bottom. A is a main unit and B its replica, and every unit has two fingers.

| Group | Units | Arrangement |
|---|---|---|
| P sources | 10 A + 10 B, fingers of 8 um, l 0.6 um | two rows, ABBAABBAAB over BAABBAABBA, one shorted dummy at each row end |
| P cascodes | 20 A + 20 B, fingers of 8 um, l 0.4 um | one row in ABBA order, each unit on its own diffusion with the drain in the middle, one shorted dummy at each row end (on psd at the left, on rpsd at the right) |
| Steering and replica gates | 6 PMOS of 8 fingers over 6 NMOS of 4 fingers | one transmission gate a column: replica UP, UP to DUM, UP to OUT, DN to OUT, DN to DUM, replica DN |
| N cascodes | 10 A + 10 B, fingers of 10 um, l 0.5 um | one row in ABBA order, each unit on its own diffusion, one shorted dummy at each row end (on nsd and on rnsd) |
| N sources | 10 A + 10 B, fingers of 12 um, l 2.5 um | two rows in the pattern of the P sources, with dummies |

Metal3 buses run along each row, metal4 trunks join the rows, and the stripes of the steering gates cross a channel of metal3 rails (pcd, rpcd, OUT, DUM, REP, rncd, ncd). OUT and DUM are adjacent rails of equal length. The drain trunks of pcd, ncd, rpcd and rncd sit on the left of the channel and the trunks of the gate lines (UPN, UPD, DNO, DND) on the right, and neither the drain rails nor the gate lines reach the other side. Each gate line runs on metal3 between two supply shields (VSS above the gates, VDD below), each gate trunk on metal4 between two VSS shield trunks, and all four gate lines have the same length. `make layout` also writes the gate-area weighted centroid of each group to `build/layout/cp_core.centroids`, and `tests/layout.test` fails when a main group and its replica are more than 0.005 um apart. In the layout as committed, all five groups have both centroids at x = 0 and at the same y.

The two lines of a complementary pair do not couple equally to the node they switch. `make extract` prints the wiring capacitance of each gate line to OUT and DUM from the extraction with `meas/coupling.tcl`, and the table gives the figures for the layout as committed.

| Gate line | To OUT | To DUM |
|---|---|---|
| UPN (PMOS of UP to OUT, NMOS of UP to DUM) | 0.507 fF | 0.263 fF |
| UPD (NMOS of UP to OUT, PMOS of UP to DUM) | 0.261 fF | 0.505 fF |
| DND (PMOS of DN to OUT, NMOS of DN to DUM) | 0.503 fF | 0.259 fF |
| DNO (NMOS of DN to OUT, PMOS of DN to DUM) | 0.260 fF | 0.504 fF |

Each node couples about twice as much to the gate line of its PMOS half as to that of its NMOS half, which is the ratio of the two halves (32 um and 16 um). The layout does not balance the wiring, because the devices' own gate overlap scales with the same widths, and a stub on the NMOS lines would leave the pair unbalanced. The charge fed through at the leading edge of a pulse is returned at its trailing edge, and the qnet bench measures what remains on the extracted core.

The tie strips and the metal1 of both rings are 0.5 um wide. Via stacks join each tie network to its rail wherever a centre supply trunk crosses a strip or an outer ring side. A metal4 trunk over each ring side, fed by the supply buses of the source rows, takes a stack at both corners, at every strip and at every bus. The ring sides that face the rail channel lie under its metal3, so on that side the p-tap ring meets the five VSS shield trunks beside the channel, and the n-tap ring has contacts at its two corners only. The kit's generators leave metal1 text in every device cell, which the layout script erases before it places the core's own labels.

Fill is left to the chip, because the core will sit in a macro beside about 94,000 um2 of MIM whose plates set the metal densities there. A metal fill block (NoMetFiller, layer 160/0) covers both tap rings, and with them every matched row, so the kit's metal filler places nothing over the core on Metal1 to TopMetal2. The core carries no Activ or GatPoly nofill marker (1/23, 5/23), because Magic reads these back as obstruction types over the devices of the flattened core and the extraction then fails. The chip must therefore keep its Activ and GatPoly fill off the core outline. The metals' own nofill markers (datatype 23) were left out too, because as obstruction types they shielded the wiring in the capacitance extraction (340 fF of wiring in place of 1252 fF in a scratch extraction). The table gives each layer's density over the core outline, from the rule script.

| Layer | Density |
|---|---|
| Activ | 25.32 % |
| GatPoly | 15.74 % |
| Metal1 | 10.98 % |
| Metal2 | 5.49 % |
| Metal3 | 31.35 % |
| Metal4 | 5.14 % |
| Metal5, TopMetal1, TopMetal2 | 0.00 % |

The drawn core has a sign-off of its own, `signoff/cp_core.toml`, with the corners tt, ss_hot and ff_hot and one row on the core alone: the worst |IUP - IDN| over the 0.4 to 0.7 V window as a share of their mean, with the gate lines from cp_bias, cp_ota and cp_comp and with OUT and DUM held by the bench (`benches/core.sp`). The table gives the results of `signoff run signoff/cp_core.toml` on the layout as committed (run in a work tree on 25 December 2026, not in `.ci/run`), on the extracted layout.

| Check | Result |
|---|---|
| DRC, kit deck in KLayout | no violation |
| LVS, Magic and netgen | 56 devices and 13 ports match |
| Extraction, capacitance only | 1252 fF of wiring |
| core_mismatch, at most 1.5 % | 0.0018 % (tt), 0.0044 % (ss_hot), 0.0065 % (ff_hot) |
| Planted fault replica_in_main_slot | caught by tests/layout.test |

Every bench of `signoff/cp.toml` simulates the capacitance-only extraction of the drawn core, and the benches probe only nets of the core (ports and the labelled stack nets psd, pcd, nsd, ncd and their replica twins), because the extraction is flat and renumbered. `make extract` runs the extraction of `signoff/cp_core.toml`, prints the gate-line coupling, and runs `layout/merge.tcl`, which merges the extracted fingers back into the devices of the schematic and keeps every extracted capacitor, because one device a finger doubled the time of every transient. `tests/merge.test` checks the merge on a small typed-in case.

Two of the kit's rules are also measured by the project's own script, `meas/rules.tcl`, which `make rules` runs on the core's GDS inside `make test`: every part of an N+ area outside a well lies within 20 um of a substrate tie (LU.b), and the space beside a wide line holds the wide-metal limits of Metal1 to Metal5 and TopMetal2. The script also counts the rail contacts of each tie network (a via stack from the network's metal1 up to metal4) and fails on a network without one, prints the density of each layer over the cell outline, and fails on any text below the top cell. The geometry (merging, spacing checks, growing the substrate ties, tracing the stacks) is done in `meas/rules.py` with KLayout's `klayout.db` module run by `$PYTHON_EXE`, because Tcl has no polygon library. On the core as committed it gives a worst LU.b distance of 12.85 um, no wide-line violation (smallest spaces beside wide lines 0.50 um on Metal3 and 0.40 um on Metal4; Metal1 and Metal2 carry no wide line where the rule applies), 20 rail contacts on the p-tap network and 15 on the n-tap network, and no text below the top cell.

### 4.4 Real-number model

`model/` holds a timed real-number SystemVerilog model of the pump and its filter, run in Icarus. It steers each side's current I(VOUT) to OUT between the instants at which the steering gates switch, adds each pulse's switching charge from a table of whole charge against pulse width, carries DUM - OUT as a state that drains into OUT with the buffer's time constant, and updates R1, C1 and C2 exactly between edges. The command bench `model` of `signoff/cp.toml` (`benches/model.tcl`) makes its tables at each corner from block runs of the circuit (`benches/tables_*.sp`, measured by `meas/tables.tcl`), runs the model, runs the deck of the qnet bench on transistors beside the table runs (one deck a tran run, at a 20 ps step in place of the qnet bench's 5 ps), and prints the worst difference of net charge per cycle (row model_agreement). It also prints the model's lead_response and lead_symmetry beside the transistors' (`model_lead_err_pct`, `model_lead_sym_pct` and their `spice_` twins), and the mean plus 3 sigma of the worst IUP - IDN for model seeds 1 to 30 beside that of the 30 table samples. The tables hold lone pulses of 0 to 2200 ps (a row of width 0 with no charge, then 100, 150, 300, 600, 1200 and 2200 ps), never the 200 and 240 ps of the comparison, and currents from 0 V to VDD; every model step whose VOUT lies outside the currents table is counted, and the bench fails a run that counts one. `make model-test` runs the model's self-checking testbench on typed-in tables in `tests/cases/model/`, and `tests/model.test` shows that it fails on five planted bugs (UP and DN swapped, half the current, a pump that never re-reads VOUT, the pump on the filter's V1, a buffer table read at its centre row). The planted circuit fault `upd_pulldown_width` narrows one driver device of `cp_drv` and must fail the project's row model_charge_per_cycle through the model's tables; its test is the model bench at ss_hot (`signoff sim signoff/cp.toml model --corner ss_hot` in the faulty copy), so that the faults check does not rerun the model bench at all five corners.

## 5. Set-up

The project needs ngspice 45, Magic 8.3, the IHP SG13G2 kit under `PDK_ROOT`, tclsh 8.6 with tcllib, Icarus Verilog, gnuplot, GNU make and the `signoff` command, which judges every bench against the specification. `.ci/run` installs what is missing from Debian's packages and then runs the tests.

```
export PDK_ROOT=/opt/pdk
make test
```

`make` runs the main job, the function bench at the typical corner. `make test` draws, checks and extracts the core, and then runs `signoff run` on each configuration in `signoff/`, with the Tcl measurement tests and the model's self-checking testbench (`make unit model-test`) beside it on one core; their log is printed after the sign-off. `make layout` draws the core with Magic and writes its centroid table, `make extract` extracts and merges it, and `make picture` renders `doc/cp_core_layout.png` with KLayout's Python module. `make gmid` writes the gm/ID sizing tables to `build/gmid/`, and `make otanoise` compares the servo's predicted noise corner with `.noise`. `make records` runs the model bench at every corner and then the model's linearity and ripple records on each corner's tables (`build/model/CORNER/`), and `make plots` adds the noise bench at tt and writes the datasheet's plots into `doc/`. `make step-check` runs the qnet bench's centre runs at 5 ps and at 2.5 ps (`benches/step.toml`, outside CI) and prints the largest difference of a charge and of a lead change. `make settle-check` runs the qnet deck's equal and 40 ps lead runs for 26 cycles at ss_cold (`benches/settle.toml`, outside CI) and prints the charge per cycle over cycles 9 to 14, which the qnet bench measures, beside that over cycles 21 to 26. `make seeds` runs the qnet deck's equal-pulse runs over 30 fixed-seed mismatch samples at tt (`benches/seeds.toml`), the record of review case Z3, and `make crossings` runs every bench at the four crossings of `benches/crossings.toml` and writes the table of `doc/design_review.rst`, section 4 (`doc/crossings_table.rst`, generated by `doc/crossings.tcl`). The `.ci/run` of commit a7850cd took 27 minutes (1642 s) on 8 cores; that of commit 44ac02b, with the 5 ps qnet step and the fifth corner, was still in its faults check after 65 minutes; that of commit ca7427e took 3452 s (spec check 2904 s, faults 538 s); those of commits 799e3df and 3433939, each with nothing else running on the machine, took 2332 s and 2458 s (spec checks 1979 and 2050 s, faults 340 and 400 s), against the 45 minutes asked; the platform CI of the landing before this work took 3618 s, so the CI time stands in `signoff/pending`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.
