qnet seeds bench: net charge per cycle of the equal pulses, one sample
* ==============================================================================
* qnet_seeds.sp -- charge per cycle with equal pulses at the window points
* ==============================================================================
* The equal-pulse runs of qnet.sp at 0.40, 0.55 and 0.70 V, at its 5 ps step
* and over its window (cycles 9 to 14). Run with mismatch, each seed gives
* the charge per cycle of one sample, the buffer's offset among the rest.
* Outside CI: run with
*   signoff sim benches/seeds.toml qnet_seeds --corner tt
* The charge is read from the integrator at the window's ends; ngspice's
* meas interpolates between time points as meas/charge.tcl does.

.include harness.spice
.include ../cells/cp_top.spice

.include qnet_circuit.spice

.control
save v(qfc)
set worst = 0
foreach point 0.40 0.55 0.70
  alterparam vset=$point
  alterparam uplead=0
  alterparam dnlead=0
  reset
  tran 10p 90n 0 5p
  meas tran qa find v(qfc) at=51.2n
  meas tran qb find v(qfc) at=89.6n
  let q = (qb - qa)/6
  echo "point $point V: $&q fC per cycle with equal pulses"
  let aq = abs(q)
  if aq > $worst
    set worst = "$&aq"
  end
  destroy all
end
echo "worst_fc = $worst"
.endc
.end
