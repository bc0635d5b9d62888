* amp_floor_bs: amplifier output from the switched backscatter ripple at its floor
.param tramp=1u vdc_level=1.5 rdc=100k amp=0.6m fin=4meg
* small packet over large packet, fitted to bp of rect_ripple at ss_cold_high with the switch
* running, whose harmonics from fin/2 to 5 fin/2 it meets within 0.01 of the fin term
.param ratio=0.3
* packet width at the base, from the same fit
.param width=100n
* vdc capacitance beside the band-pass's own input, from the same fit
.param cdc=1.5p
* packet height of the scaling run, near the floor so that the amplifier's input stays linear
.param packet0=0.5u

* supplies and bias
vamp vdd_amp 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vcore vdd_core 0 dc {vdd} pwl(0 0 {tramp} {vdd})
ibias 0 ibias dc 1u pwl(0 0 {tramp} 1u)

* rectifier charge packets into vdc
* Every IM2 cycle gets the small packet and every other cycle the rest of the large one, so vdc
* alternates its cycle heights and steps at fin/2 through its time constant. The packets peak at
* 125 ns plus whole cycles, and the small cycles span 250 to 500 ns of every 500 ns. Each pulse
* keeps a 0.1 ns top, because ngspice reads a zero pulse width as the whole run.
vlevel vdc_src 0 dc {vdc_level}
rdc vdc_src vdc {rdc}
cdc vdc 0 {cdc}
ismall 0 vdc dc 0 pulse(0 {ratio * packet0} {0.5 / fin - width / 2} {width / 2} {width / 2} 0.1n {1 / fin})
ilarge 0 vdc dc 0 pulse(0 {(1 - ratio) * packet0} {0.5 / fin - width / 2} {width / 2} {width / 2} 0.1n {2 / fin})
xbp vdc bp 0 incilock_bandpass
xdut bp out vdd_amp 0 incilock_amp

* pulse generator as load
xbias ibias vbn vbp vdd_core 0 incilock_bias
xpg out pulse vbn vbp vdd_core 0 incilock_pulsegen

.csparam amp={amp}
.csparam fin={fin}
.csparam ratio={ratio}
.csparam width={width}
.csparam packet0={packet0}
.csparam vsupply={vdd}

.control
set num_threads=1
save v(out) v(bp) i(vamp)
let period = 1 / fin
let delay = 0.5 * period - 0.5 * width

* find the packet height that gives amp in the small cycles
* The source is linear up to bp, so one short run scales the packets. Its small cycles are
* taken from 3 us, because scaling from the cycles after 2 us left bp up to 4 % over amp in the
* judged window.
tran 0.1n 4.5u 0 1n
let small_hump = 10
let j = 0
while j lt 3
  let start = 3u + (1 + 2 * j) * period
  let inside = (time ge start) & (time lt start + period)
  let hump = (vecmax(v(bp) * inside - 10 * (1 - inside)) - vecmin(v(bp) * inside + 10 * (1 - inside))) / 2
  if hump lt small_hump
    let small_hump = hump
  end
  let j = j + 1
end
let packet = packet0 * amp / small_hump
let small_packet = packet * ratio
let large_packet = packet * (1 - ratio)
let rise = 0.5 * width
let long_period = 2 * period
alter @ismall[pulse] = [ 0 $&small_packet $&delay $&rise $&rise 0.1n $&period ]
alter @ilarge[pulse] = [ 0 $&large_packet $&delay $&rise $&rise 0.1n $&long_period ]
destroy all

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

* supply current over the window
let i0 = -i(vamp)[0, n - 2]
let i1 = -i(vamp)[1, n - 2 + 1]
let charge = mean(0.5 * (i0 + i1) * (t1 - t0) * window) * length(window)
let idd_ua = charge / 4u * 1e6

* band-pass output cycle by cycle
* The small cycles' half-swing is the floor, and their mean against the large cycles' is the
* fin/2 step that the band-pass passes.
let b0 = v(bp)[0, n - 2]
let b1 = v(bp)[1, n - 2 + 1]
let bp_inside = (t0 ge 4u) & (t1 le 8u)
* start above any swing so that the first cycle sets each minimum
let bp_mv = 1e9
let bp_large_mv = 1e9
let small_mean = 0
let large_mean = 0
let k = 0
while k lt periods
  let start = 4u + k * period
  let inside = (t0 ge start) & (t1 le start + period)
  let hump = (vecmax(b0 * inside - 10 * (1 - inside)) - vecmin(b0 * inside + 10 * (1 - inside))) / 2 * 1e3
  let level = mean(0.5 * (b0 + b1) * (t1 - t0) * inside) * length(inside) / period
  if k % 2 eq 1
    let bp_mv = min(bp_mv, hump)
    let small_mean = small_mean + 2 * level / periods
  else
    let bp_large_mv = min(bp_large_mv, hump)
    let large_mean = large_mean + 2 * level / periods
  end
  let k = k + 1
end
let bp_step_mv = (large_mean - small_mean) * 1e3
let w2 = pi * fin
let c2 = mean(0.5 * (b0 * cos(w2 * t0) + b1 * cos(w2 * t1)) * (t1 - t0) * bp_inside) * length(bp_inside)
let s2 = mean(0.5 * (b0 * sin(w2 * t0) + b1 * sin(w2 * t1)) * (t1 - t0) * bp_inside) * length(bp_inside)
let bp_half_fin_mv = 2 * sqrt(c2^2 + s2^2) / 4u * 1e3

* report edge times only for full-swing, clean edge sets
let full = (out_high_v gt 0.9 * vsupply) & (out_low_v lt 0.1 * vsupply)
let clean = full & (n_up_lo eq (periods - 1)) & (n_up_hi eq (periods - 1)) & (n_down_hi eq (periods - 1)) & (n_down_lo eq (periods - 1)) & (first_fall lt after_run) & (first_rise lt after_run)
echo "bp_mv = $&bp_mv"
echo "bp_large_mv = $&bp_large_mv"
echo "bp_step_mv = $&bp_step_mv"
echo "bp_half_fin_mv = $&bp_half_fin_mv"
echo "out_high_v = $&out_high_v"
echo "out_low_v = $&out_low_v"
echo "edges = $&edges"
echo "idd_ua = $&idd_ua"
if clean
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
else
  echo "amp_floor_bs: out is not a clean full-swing square, rise and fall not measured"
end
.endc
.end
