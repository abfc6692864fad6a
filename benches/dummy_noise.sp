dummy noise bench: control-line noise with both sources on the dummy node
* ==============================================================================
* dummy_noise.sp -- v(OUT) noise from the pump against the filter's own
* ==============================================================================
* UP and DN are low, so both sources face DUM, and the filter and the VCO
* load sit on OUT as in the loop. A second filter with its own VCO load and
* no pump gives the filter's own noise. Each OUT is held at its window point
* by 10 H, which is noiseless and above 100 MOhm from 2 MHz up, so it only
* sets the operating point.
* Figures are the rms noise of each OUT over 2 to 50 MHz and their ratio,
* worst over the window.

.include harness.spice
.include ../cells/cp_top.spice

.param vset=0.55

vupsrc upsrc 0 0
vdnsrc dnsrc 0 0
vensrc ensrc 0 {vdd}

* ------------------------------------------------------------------------------
* Pump, loop filter and VCO load
* ------------------------------------------------------------------------------
xtop   vdda 0 en iref up dn out cp_top
xlf    out 0 cp_lf
xvco   out 0 cap_cmim w=11.5u l=11.5u
lhold  out vh 10
vh     vh 0 dc {vset} ac 0

* ------------------------------------------------------------------------------
* Filter alone
* ------------------------------------------------------------------------------
xlfa   outa 0 cp_lf
xvcoa  outa 0 cap_cmim w=11.5u l=11.5u
lholda outa vha 10
vha    vha 0 dc {vset} ac 0

* same start as the noise bench
.include bias_nodesets.spice
.nodeset v(xtop.dum)={vset} v(xtop.rep)={vset}

* Logic nodes, driver chains and steering lines of the idle pump, as in
* the dummy mismatch bench. With and without them the 0.40 V point at
* ss_cold finds no operating point (doc/failures.rst, item 25).
.param upon=0 dnon=0
.include logic_nodesets.spice
.include driver_nodesets.spice
.option vntol=1e-5 abstol=1e-11

.control
let worst = 0
let worst_pump = 0
let worst_filter = 0
let pump = 0
let filter = 0
let ratio = 0
foreach point 0.40 0.55 0.70
  alterparam vset=$point
  reset
  noise v(out) vh dec 50 2meg 50meg
  setplot noise2
  let const.pump = onoise_total*1e6
  destroy all
  noise v(outa) vha dec 50 2meg 50meg
  setplot noise2
  let const.filter = onoise_total*1e6
  destroy all
  setplot const
  let ratio = pump/filter
  echo "point $point V: $&pump uV rms with the pump, $&filter uV rms from the filter alone, ratio $&ratio"
  if pump > worst_pump
    let worst_pump = pump
  end
  if filter > worst_filter
    let worst_filter = filter
  end
  if ratio > worst
    let worst = ratio
  end
end
echo "estimate from .noise on a frozen switch state"
echo "out_noise_uv = $&worst_pump"
echo "filter_noise_uv = $&worst_filter"
echo "noise_ratio = $&worst"
.endc
.end
