* amp_noise: amplifier noise referred to the band-pass output
.param tramp=1u vdc_level=1.5 rdc=10k amp=0.6m fin=4meg flow=0.1meg fhigh=100meg

* supplies and bias
vamp vdd_amp 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vcore vdd_core 0 dc {vdd} pwl(0 0 {tramp} {vdd})
ibias 0 ibias dc 1u pwl(0 0 {tramp} 1u)

* IM2 ripple source through the rectifier's output impedance
vsig vdc_src 0 dc {vdc_level} ac 1
rdc vdc_src vdc {rdc}
xbp vdc bp 0 incilock_bandpass
xdut bp out vdd_amp 0 incilock_amp

* pulse generator as load
xbias ibias vbn vbp vdd_core 0 incilock_bias
xpg out pulse vbn vbp vdd_core 0 incilock_pulsegen

* integration check
* Two ideal 10 kohm resistors, apart from the amplifier, give a known 4kTR over the band at
* the run's own temperature, which btemp reads.
vcheck check_src 0 dc 0 ac 1
rcheck1 check_src check 10k
rcheck2 check 0 10k
btemp celsius 0 v=temper
rtemp celsius 0 1k

* amp is amp_floor's drive, so the two decks must change together.
.csparam amp={amp}
.csparam fin={fin}
.csparam flow={flow}
.csparam fhigh={fhigh}

.control
set num_threads=1
save v(xdut.g1) v(xdut.out1) v(xdut.g2) v(xdut.out2)

* settle from the supply ramp, saving only the bias nodes
tran 10n 12u
set ramp_plot = $curplot
delete all

* check the operating point against the ramp
op
set op_plot = $curplot
let n = length({$ramp_plot}.time)
let op_error = 0
foreach node xdut.g1 xdut.out1 xdut.g2 xdut.out2
  let op_error = op_error + abs(v($node) - {$ramp_plot}.v($node)[n - 1])
end
let celsius = v(celsius)

* gain from the band-pass output to out2 at the tone
ac lin 1 $&fin $&fin
let gain = mag(v(xdut.out2)) / mag(v(bp))
set gain_plot = $curplot

* known resistor noise over the band
noise v(check) vcheck dec 100 $&flow $&fhigh
setplot previous
let s = onoise_spectrum
let m = length(s)
let f = frequency
let power = 0.5 * (s[0, m - 2]^2 + s[1, m - 1]^2) * (f[1, m - 1] - f[0, m - 2])
let check_v = sqrt(mean(power) * length(power))
let kelvin = {$op_plot}.celsius + 273.15
let hand_v = sqrt(4 * 1.380649e-23 * kelvin * 5e3 * (fhigh - flow))
let check_error = abs(check_v / hand_v - 1)
set check_plot = $curplot

* main contributors at out2, integrated over the band
noise v(xdut.out2) vsig dec 100 $&flow $&fhigh 1
set total_plot = $curplot
let stage1 = sqrt(onoise_total.m.xdut.xg1n.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xdut.xg1p.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xdut.xl1n.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total_r.xdut.xrs.rbody^2 + onoise_total_r.xdut.xrs.rhead^2)
let feedback1 = sqrt(onoise_total_r.xdut.xrf1.rbody^2 + onoise_total_r.xdut.xrf1.rhead^2)
let stage2 = sqrt(onoise_total.m.xdut.xg2n.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xg2p.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total_r.xdut.xrf2.rbody^2 + onoise_total_r.xdut.xrf2.rhead^2)
let source = sqrt(onoise_total_rdc^2 + onoise_total_r.xbp.xr1.rbody^2 + onoise_total_r.xbp.xr1.rhead^2 + onoise_total_r.xbp.xr2.rbody^2 + onoise_total_r.xbp.xr2.rhead^2)
let total_v = onoise_total

* integrated noise at out2 from its spectrum
setplot previous
let s = onoise_spectrum
let m = length(s)
let f = frequency
let power = 0.5 * (s[0, m - 2]^2 + s[1, m - 1]^2) * (f[1, m - 1] - f[0, m - 2])
let out_v = sqrt(mean(power) * length(power))
let total_error = abs(out_v / {$total_plot}.total_v - 1)

* refer to the band-pass output
let gain = {$gain_plot}.gain
let noise_uv = out_v / gain * 1e6
let floor_ratio = amp * 1e6 / noise_uv
let stage1_uv = {$total_plot}.stage1 / gain * 1e6
let rf1_uv = {$total_plot}.feedback1 / gain * 1e6
let stage2_uv = {$total_plot}.stage2 / gain * 1e6
let source_uv = {$total_plot}.source / gain * 1e6
let check_error = {$check_plot}.check_error
let op_error = {$op_plot}.op_error
let integral_ok = (check_error lt 0.01) & (total_error lt 0.01)
if op_error gt 10m
  echo "amp_noise: the operating point differs from the settled ramp by $&op_error V"
else
  if integral_ok
    echo "gain = $&gain"
    echo "noise_uv = $&noise_uv"
    echo "floor_ratio = $&floor_ratio"
    echo "noise_stage1_uv = $&stage1_uv"
    echo "noise_rf1_uv = $&rf1_uv"
    echo "noise_stage2_uv = $&stage2_uv"
    echo "noise_source_uv = $&source_uv"
    let check_pct = 100 * check_error
    echo "noise_check_pct = $&check_pct"
  else
    echo "amp_noise: the band integral misses 4kTR or ngspice's own total by more than 1 %"
  end
end
.endc
.end
