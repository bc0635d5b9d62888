* amp_startup: settling of each amplifier stage's bias from the supply ramp
.param tramp=1u vdc_level=1.5 rdc=10k tolerance=5m

* supplies and bias
vamp vdd_amp 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vcore vdd_core 0 dc {vdd} pwl(0 0 {tramp} {vdd})
ibias 0 ibias dc 1u pwl(0 0 {tramp} 1u)

* quiet vdc through the rectifier's output impedance
vdc vdc_src 0 {vdc_level}
rdc vdc_src vdc {rdc}
xbp vdc bp 0 incilock_bandpass
xdut bp out vdd_amp 0 incilock_amp

* pulse generator as load
xbias ibias vbn vbp vdd_core 0 incilock_bias
xpg out pulse vbn vbp vdd_core 0 incilock_pulsegen

.csparam tolerance={tolerance}
.csparam vsupply={vdd}

.control
set num_threads=1
save v(xdut.g1) v(xdut.out1) v(xdut.vs1) v(xdut.g2) v(xdut.out2)

* final bias point
op
set op_plot = $curplot

* supply ramp
tran 2n 10u
let n = length(time)
let settle_us = 0
let failed = 0

foreach stage 1 2
  set gate = "xdut.g$stage"
  set drain = "xdut.out$stage"

  * last time either node is outside the tolerance
  let gate_error = abs(v({$gate}) - {$op_plot}.v({$gate}))
  let drain_error = abs(v({$drain}) - {$op_plot}.v({$drain}))
  let error = 0.5 * (gate_error + drain_error + abs(gate_error - drain_error))
  let outside = error gt tolerance
  let stage_us = vecmax(outside * time) * 1e6

  * the ramp must end at the same bias, inside the stage's own supply
  let stage_supply = vsupply
  if $stage eq 1
    let stage_supply = v(xdut.vs1)[n - 1]
  end
  let drain_end = v({$drain})[n - 1]
  let biased = (error[n - 1] lt tolerance) & (drain_end gt 0.25 * stage_supply) & (drain_end lt 0.75 * stage_supply)
  if biased
    echo "settle_stage{$stage}_us = $&stage_us"
    let settle_us = max(settle_us, stage_us)
  else
    echo "amp_startup: stage $stage did not reach its bias point"
    let failed = 1
  end
end

if failed eq 0
  echo "settle_us = $&settle_us"
end
.endc
.end
