noise bench: output current noise with both sources on
* ==============================================================================
* noise.sp -- output current noise at three window points
* ==============================================================================
* UP and DN are held high so both sources face OUT, and OUT is held by vout.
* hout turns the current in vout into the output voltage (1 V per A), so the
* output noise density reads in A/rtHz. ngspice has no periodic noise
* analysis, so for the clocked pump this frozen state gives an estimate.

.include harness.spice
.include ../cells/cp_top.spice

.param vset=0.55

vupsrc upsrc 0 {vdd}
vdnsrc dnsrc 0 {vdd}
vensrc ensrc 0 {vdd}

xtop   vdda 0 en iref up dn out cp_top
vout   out 0 {vset}
hout   nout 0 vout 1

* Without a start near the bias values, the operating point at ss_cold and
* OUT = 0.70 V failed every stepping method. The same start as in the
* mismatch bench finds it.
.include bias_nodesets.spice

* both sides held on, the frozen switch state of the estimate
.param upon=1 dnon=1
.include logic_nodesets.spice
.include driver_nodesets.spice
.nodeset v(xtop.dum)={vset} v(xtop.rep)={vset}
.option vntol=1e-5 abstol=1e-11

.control
set wr_singlescale
set wr_vecnames
let worst1m = 0
let worst10k = 0
foreach point 0.40 0.55 0.70
  alterparam vset=$point
  reset
  noise v(nout) iiref dec 10 1k 10meg
  setplot noise1
  wrdata noise_{$point}.txt onoise_spectrum
  let n10k = onoise_spectrum[10]*1e12
  let n1m = onoise_spectrum[30]*1e12
  echo "point $point V: $&n10k pA/rtHz at 10 kHz, $&n1m pA/rtHz at 1 MHz"
  if n1m > const.worst1m
    let const.worst1m = n1m
  end
  if n10k > const.worst10k
    let const.worst10k = n10k
  end
  destroy all
end
echo "estimate from .noise on a frozen switch state"
echo "in_1m_est_pa = $&const.worst1m"
echo "in_10k_est_pa = $&const.worst10k"
.endc
.end
