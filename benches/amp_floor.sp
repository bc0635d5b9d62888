* amp_floor: amplifier output from a small 4 MHz input
.param tramp=1u vdc_level=1.5 rdc=10k amp=0.6m fin=4meg

* supplies and bias
vamp vdd_amp 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vcore vdd_core 0 dc {vdd} pwl(0 0 {tramp} {vdd})
ibias 0 ibias dc 1u pwl(0 0 {tramp} 1u)

* IM2 ripple on vdc
* rdc stands for the rectifier's output impedance at 4 MHz (about 4.5 pF on vdc).
vsig vdc_src 0 dc {vdc_level} ac 1 sin({vdc_level} {amp} {fin})
rdc vdc_src vdc {rdc}
xbp vdc bp 0 incilock_bandpass
xdut bp out vdd_amp 0 incilock_amp

* pulse generator as load
xbias ibias vbn vbp vdd_core 0 incilock_bias
xpg out pulse vbn vbp vdd_core 0 incilock_pulsegen

.csparam amp={amp}
.csparam fin={fin}
.csparam vdc_level={vdc_level}
.csparam vsupply={vdd}


.control
set num_threads=1
save v(out) v(bp) i(vamp)

* scale the source so that the loaded band-pass output carries amp
ac lin 1 $&fin $&fin
let bp_gain = mag(v(bp))
let source_amp = amp / bp_gain
alter @vsig[sin] = [ $&vdc_level $&source_amp $&fin 0 0 0 ]

* Cap the step at 0.05 ns, because 0.3 ns edges need it for 10 to 90 % times within a few percent.
* Judge 4 to 8 us, after the amplifier's start-up of at most 3.3 us at any corner or crossing.
tran 0.1n 8u 0 0.05n

* sample pairs for crossings
let n = length(time)
let t0 = time[0, n - 2]
let t1 = time[1, n - 2 + 1]
let y0 = v(out)[0, n - 2]
let y1 = v(out)[1, n - 2 + 1]
let window = (t0 ge 4u) & (t1 le 8u)
let period = 1 / fin
let periods = floor(4u * fin + 0.5)
let after_run = 1

* levels reached in every period
let out_high_v = 10
let out_low_v = -10
let k = 0
while k lt periods
  let inside = (time ge 4u + k * period) & (time lt 4u + (k + 1) * period)
  let high = vecmax(v(out) * inside - 10 * (1 - inside))
  let low = vecmin(v(out) * inside + 10 * (1 - inside))
  if high lt out_high_v
    let out_high_v = high
  end
  if low gt out_low_v
    let out_low_v = low
  end
  let k = k + 1
end
let swing = out_high_v - out_low_v

* rising edges at half the supply
let mid = 0.5 * vsupply
let rising = (y0 lt mid) & (y1 ge mid) & window
let falling = (y0 gt mid) & (y1 le mid) & window
let edges = mean(rising) * length(rising)
let t_mid = t0 + (mid - y0) * (t1 - t0) / (y1 - y0 + 1e-30)
let first_fall = vecmin(falling * t_mid + (1 - falling) * after_run)
let first_rise = vecmin(rising * t_mid + (1 - rising) * after_run)

* rise time over whole periods bounded by falling mid-crossings
let lo10 = out_low_v + 0.1 * swing
let hi90 = out_low_v + 0.9 * swing
let t_lo = t0 + (lo10 - y0) * (t1 - t0) / (y1 - y0 + 1e-30)
let t_hi = t0 + (hi90 - y0) * (t1 - t0) / (y1 - y0 + 1e-30)
let span = (t0 ge first_fall) & (t1 le first_fall + (periods - 1) * period)
let up_lo = (y0 lt lo10) & (y1 ge lo10) & span
let up_hi = (y0 lt hi90) & (y1 ge hi90) & span
let n_up_lo = mean(up_lo) * length(up_lo)
let n_up_hi = mean(up_hi) * length(up_hi)
let rise_ns = (mean(up_hi * t_hi) - mean(up_lo * t_lo)) * length(up_lo) / (periods - 1) * 1e9

* fall time over whole periods bounded by rising mid-crossings
let span = (t0 ge first_rise) & (t1 le first_rise + (periods - 1) * period)
let down_hi = (y0 gt hi90) & (y1 le hi90) & span
let down_lo = (y0 gt lo10) & (y1 le lo10) & span
let n_down_hi = mean(down_hi) * length(down_hi)
let n_down_lo = mean(down_lo) * length(down_lo)
let fall_ns = (mean(down_lo * t_lo) - mean(down_hi * t_hi)) * length(down_lo) / (periods - 1) * 1e9

* supply current and input swing over the window
let i0 = -i(vamp)[0, n - 2]
let i1 = -i(vamp)[1, n - 2 + 1]
let charge = mean(0.5 * (i0 + i1) * (t1 - t0) * window) * length(window)
let idd_ua = charge / 4u * 1e6
let power_uw = idd_ua * vsupply
let b0 = v(bp)[0, n - 2]
let bp_inside = (t0 ge 4u) & (t0 le 8u)
let bp_mv = (vecmax(b0 * bp_inside - 10 * (1 - bp_inside)) - vecmin(b0 * bp_inside + 10 * (1 - bp_inside))) / 2 * 1e3

* report edge times only for full-swing, clean edge sets
let full = (out_high_v gt 0.9 * vsupply) & (out_low_v lt 0.1 * vsupply)
let clean = full & (n_up_lo eq (periods - 1)) & (n_up_hi eq (periods - 1)) & (n_down_hi eq (periods - 1)) & (n_down_lo eq (periods - 1)) & (first_fall lt after_run) & (first_rise lt after_run)
echo "bp_mv = $&bp_mv"
echo "out_high_v = $&out_high_v"
echo "out_low_v = $&out_low_v"
echo "edges = $&edges"
echo "idd_ua = $&idd_ua"
echo "power_uw = $&power_uw"
if clean
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
else
  echo "amp_floor: out is not a clean full-swing square, rise and fall not measured"
end
.endc
.end
