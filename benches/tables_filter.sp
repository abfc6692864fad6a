tables filter bench: admittance of the loop filter with the VCO load
* ==============================================================================
* tables_filter.sp -- admittance of the loop filter with the VCO load
* ==============================================================================
* One frequency far below the 268 kHz zero and one far above it.

.param vset=0.55

vin    in 0 dc {vset} ac 1
xlf    in 0 cp_lf
xvco   in 0 cap_cmim w=11.5u l=11.5u

.control
set wr_singlescale
set wr_vecnames
save i(vin)

ac lin 1 1k 1k
let y = -i(vin)
wrdata tables_filter_low.txt y

ac lin 1 30meg 30meg
let y = -i(vin)
wrdata tables_filter_high.txt y
.endc
.end
