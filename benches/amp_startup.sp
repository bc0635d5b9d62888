* amp_startup: amplifier bias settling from the supply ramp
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
save v(xdut.g) v(xdut.out1)

* final bias point
op
let g_final = v(xdut.g)
let out1_final = v(xdut.out1)
set op_plot = $curplot

* supply ramp
tran 2n 10u

* last time either node is outside the tolerance
let g_error = abs(v(xdut.g) - {$op_plot}.g_final)
let out1_error = abs(v(xdut.out1) - {$op_plot}.out1_final)
let error = 0.5 * (g_error + out1_error + abs(g_error - out1_error))
let outside = error gt tolerance
let settle_us = vecmax(outside * time) * 1e6

* the ramp must end at the same bias, away from the rails
let n = length(time)
let end_error = error[n - 1]
let out1_end = v(xdut.out1)[n - 1]
let biased = (end_error lt tolerance) & (out1_end gt 0.25 * vsupply) & (out1_end lt 0.75 * vsupply)
if biased
  echo "settle_us = $&settle_us"
else
  echo "amp_startup: the gain stage did not reach its bias point"
end
.endc
.end
