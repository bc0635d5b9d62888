* amp_loop: phase margin of the amplifier's self-bias loop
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
* The loop is broken at the gate end of the feedback resistor xdut.xrf. The series test
* voltage vz of Tian's method is applied as its Norton equivalent, a current vz/R across the
* resistor, so the cell stays whole. R is read from the DC shift that a known current across
* it causes, because gate and capacitor leave it the only DC path. The gain stage's
* gate-drain capacitance stays closed as a local path.
iv xdut.out1 xdut.g dc 0 ac 0
ii 0 xdut.g dc 0 ac 0

.csparam itest={itest}

.control
set num_threads=1
save v(xdut.g) v(xdut.out1)

* settle from the supply ramp
tran 10n 12u
let g_ramp = v(xdut.g)[length(v(xdut.g)) - 1]
let out1_ramp = v(xdut.out1)[length(v(xdut.out1)) - 1]
set ramp_plot = $curplot

* check the operating point against the ramp
op
let op_error = abs(v(xdut.g) - {$ramp_plot}.g_ramp) + abs(v(xdut.out1) - {$ramp_plot}.out1_ramp)
set op_plot = $curplot

* measure the resistor across the break
alter @iv[dc] = $&itest
op
let rbreak = (v(xdut.g) - v(xdut.out1)) / itest
set break_plot = $curplot
alter @iv[dc] = 0

* voltage injection
alter @iv[acmag] = 1
ac dec 50 10 1g
let vx_v = v(xdut.g)
set voltage_plot = $curplot

* current injection
alter @iv[acmag] = 0
alter @ii[acmag] = 1
ac dec 50 10 1g
let vx_i = v(xdut.g)
let vout1_i = v(xdut.out1)

* combine the two injections (Middlebrook)
* iy flows from the junction into the resistor, ix into the gate side.
let vz = {$break_plot}.rbreak
let tv = (vz - {$voltage_plot}.vx_v) / {$voltage_plot}.vx_v
let iy = (vx_i - vout1_i) / {$break_plot}.rbreak
let ix = 1 - iy
let ti = iy / ix
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = cph(loop) * 180 / pi

* find the unity-gain crossing
let unity_hz = -1
meas ac unity_hz when loop_mag=1 fall=1
let ok = (unity_hz gt 0) & ({$op_plot}.op_error lt 5m)
if ok
  meas ac unity_phase_deg find loop_deg at=unity_hz
  let pm_deg = 180 + unity_phase_deg
  echo "pm_deg = $&pm_deg"
else
  echo "amp_loop: no unity-gain crossing or the operating point moved"
end
.endc
.end
