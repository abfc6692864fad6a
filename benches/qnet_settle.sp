qnet settle bench: the measured cycles of the qnet bench against later ones
* ==============================================================================
* qnet_settle.sp -- cycles 9 to 14 against cycles 21 to 26
* ==============================================================================
* The circuit of the qnet bench (qnet_circuit.spice), run for 26 cycles
* instead of 14, with equal pulses and with UP and DN leading by 40 ps at
* each window point. For each run the deck prints the charge per cycle over
* cycles 9 to 14, which the qnet bench measures, and over cycles 21 to 26,
* and OUT averaged over both. It ends with the largest change of a charge
* (drift_fc), of a lead change against the equal pulses (lead_drift_fc), and
* the largest distance of OUT from its point in any run, leads included
* (out_shift_mv).
* Run outside CI with make settle-check (benches/settle.toml); nine runs of
* 170 ns at 5 ps take about 30 minutes of one core.

.include harness.spice
.include ../cells/cp_top.spice

.include qnet_circuit.spice

.control
save v(qfc) v(out)
set drift = 0
set leaddrift = 0
set outshift = 0
foreach point 40 55 70
  alterparam vset=0.$point
  * lead 0: equal pulses; 1: UP leading by 40 ps; 2: DN leading by 40 ps
  foreach lead 0 1 2
    if $lead = 0
      set tag = "eq_0p$point"
      alterparam uplead=0
      alterparam dnlead=0
    end
    if $lead = 1
      set tag = "up_0p$point"
      alterparam uplead=40p
      alterparam dnlead=0
    end
    if $lead = 2
      set tag = "dn_0p$point"
      alterparam uplead=0
      alterparam dnlead=40p
    end
    reset
    tran 10p 170n 0 5p
    meas tran q1 find v(qfc) at=51.2n
    meas tran q2 find v(qfc) at=89.6n
    meas tran q3 find v(qfc) at=128n
    meas tran q4 find v(qfc) at=166.4n
    meas tran v1 avg v(out) from=51.2n to=89.6n
    meas tran v2 avg v(out) from=128n to=166.4n
    let early = (q2 - q1)/6
    let late = (q4 - q3)/6
    echo "fc_early_$tag = $&early"
    echo "fc_late_$tag = $&late"
    echo "out_early_$tag = $&v1"
    echo "out_late_$tag = $&v2"
    let d = abs(late - early)
    if d > $drift
      set drift = "$&d"
    end
    if $lead = 0
      set eqearly = "$&early"
      set eqlate = "$&late"
    else
      let dl = abs((late - $eqlate) - (early - $eqearly))
      if dl > $leaddrift
        set leaddrift = "$&dl"
      end
    end
    let e = 1000*abs(v1 - 0.$point)
    if e > $outshift
      set outshift = "$&e"
    end
    let e = 1000*abs(v2 - 0.$point)
    if e > $outshift
      set outshift = "$&e"
    end
    destroy all
  end
end
echo "drift_fc = $drift"
echo "lead_drift_fc = $leaddrift"
echo "out_shift_mv = $outshift"
.endc
.end
