* ==============================================================================
* cp_lf.spice -- second-order passive loop filter
* ==============================================================================
* Sized for a 1 MHz crossover with 60 deg margin at Icp 100 uA, KVCO 1 GHz/V,
* N 80: zero at 268 kHz, pole at 3.7 MHz.

.subckt cp_lf VCTRL VSS

* ------------------------------------------------------------------------------
* R1, 5.4 kOhm
* ------------------------------------------------------------------------------
* rppd at 260 ohm/sq: 2u wide by 41.6u is 5.4 kOhm at tt, heads included.
xr1    VCTRL mid VSS rppd w=2u l=41.6u

* ------------------------------------------------------------------------------
* C1, 110 pF
* ------------------------------------------------------------------------------
* Sixteen 67.7u squares of cap_cmim (1.5 fF/um2), 6.88 pF each.
xc1_0  mid VSS cap_cmim w=67.7u l=67.7u
xc1_1  mid VSS cap_cmim w=67.7u l=67.7u
xc1_2  mid VSS cap_cmim w=67.7u l=67.7u
xc1_3  mid VSS cap_cmim w=67.7u l=67.7u
xc1_4  mid VSS cap_cmim w=67.7u l=67.7u
xc1_5  mid VSS cap_cmim w=67.7u l=67.7u
xc1_6  mid VSS cap_cmim w=67.7u l=67.7u
xc1_7  mid VSS cap_cmim w=67.7u l=67.7u
xc1_8  mid VSS cap_cmim w=67.7u l=67.7u
xc1_9  mid VSS cap_cmim w=67.7u l=67.7u
xc1_10 mid VSS cap_cmim w=67.7u l=67.7u
xc1_11 mid VSS cap_cmim w=67.7u l=67.7u
xc1_12 mid VSS cap_cmim w=67.7u l=67.7u
xc1_13 mid VSS cap_cmim w=67.7u l=67.7u
xc1_14 mid VSS cap_cmim w=67.7u l=67.7u
xc1_15 mid VSS cap_cmim w=67.7u l=67.7u

* ------------------------------------------------------------------------------
* C2, 8.0 pF
* ------------------------------------------------------------------------------
* 8.5 pF less the 0.2 pF VCO load and about 0.3 pF of pump, buffer and servo
* input on the control line.
xc2_0  VCTRL VSS cap_cmim w=51.6u l=51.6u
xc2_1  VCTRL VSS cap_cmim w=51.6u l=51.6u

.ends cp_lf
