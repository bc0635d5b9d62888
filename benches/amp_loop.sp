* amp_loop: phase margin of each amplifier stage's self-bias loop
.param tramp=1u vdc_level=1.5 rdc=10k itest=1n

* supplies and bias
vamp vdd_amp 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vcore vdd_core 0 dc {vdd} pwl(0 0 {tramp} {vdd})
ibias 0 ibias dc 1u pwl(0 0 {tramp} 1u)

* rectifier output impedance and band-pass
vdc vdc_src 0 {vdc_level}
rdc vdc_src vdc {rdc}
xbp vdc bp 0 incilock_bandpass
xdut bp sq vdd_amp 0 incilock_amp

* pulse generator as load
xbias ibias vbn vbp vdd_core 0 incilock_bias
xpg sq pulse vbn vbp vdd_core 0 incilock_pulsegen

* loop injection
* Each stage's loop is broken at the gate end of its feedback resistor xdut.xrfN. The series
* test voltage vz of Tian's method is applied as its Norton equivalent, a current vz/R across the
* resistor, so the cell stays whole. R is read from the DC shift that a known current across it
* causes, because gate and coupling capacitors leave it the only DC path. The inverter's
* gate-drain capacitance stays closed as a local path, and the other stage stays biased.
iv1 xdut.out1 xdut.g1 dc 0 ac 0
ii1 0 xdut.g1 dc 0 ac 0
iv2 xdut.out2 xdut.g2 dc 0 ac 0
ii2 0 xdut.g2 dc 0 ac 0

.csparam itest={itest}

.control
set num_threads=1
save v(xdut.g1) v(xdut.out1) v(xdut.g2) v(xdut.out2)

* settle from the supply ramp
tran 10n 12u
set ramp_plot = $curplot

* check the operating point against the ramp
op
set op_plot = $curplot
let n = length({$ramp_plot}.time)
let op_error = 0
foreach stage 1 2
  set gate = "xdut.g$stage"
  set drain = "xdut.out$stage"
  let op_error = op_error + abs(v({$gate}) - {$ramp_plot}.v({$gate})[n - 1]) + abs(v({$drain}) - {$ramp_plot}.v({$drain})[n - 1])
end
let pm_deg = 1000
let failed = 0

foreach stage 1 2
  set gate = "xdut.g$stage"
  set drain = "xdut.out$stage"
  set across = "iv$stage"
  set into = "ii$stage"

  * measure the resistor across the break
  alter @{$across}[dc] = $&itest
  op
  let rbreak = (v({$gate}) - v({$drain})) / itest
  set break_plot = $curplot
  alter @{$across}[dc] = 0

  * voltage injection
  alter @{$across}[acmag] = 1
  ac dec 50 10 1g
  let vx_v = v({$gate})
  set voltage_plot = $curplot
  alter @{$across}[acmag] = 0

  * current injection
  alter @{$into}[acmag] = 1
  ac dec 50 10 1g
  let vx_i = v({$gate})
  let vout_i = v({$drain})
  alter @{$into}[acmag] = 0

  * combine the two injections (Middlebrook)
  * iy flows from the junction into the resistor, ix into the gate side.
  let vz = {$break_plot}.rbreak
  let tv = (vz - {$voltage_plot}.vx_v) / {$voltage_plot}.vx_v
  let iy = (vx_i - vout_i) / {$break_plot}.rbreak
  let ix = 1 - iy
  let ti = iy / ix
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_deg = cph(loop) * 180 / pi

  * find the unity-gain crossing
  let unity_hz = -1
  meas ac unity_hz when loop_mag=1 fall=1
  let ok = (unity_hz gt 0) & ({$op_plot}.op_error lt 10m)
  if ok
    meas ac unity_phase_deg find loop_deg at=unity_hz
    let stage_pm = 180 + unity_phase_deg
    let unity_mhz = unity_hz / 1e6
    echo "pm_stage{$stage}_deg = $&stage_pm"
    echo "unity_stage{$stage}_mhz = $&unity_mhz"
    let {$op_plot}.pm_deg = min({$op_plot}.pm_deg, stage_pm)
  else
    echo "amp_loop: stage $stage has no unity-gain crossing or the operating point moved"
    let {$op_plot}.failed = 1
  end
end

setplot $op_plot
if failed eq 0
  echo "pm_deg = $&pm_deg"
end
.endc
.end
