* incilock rectifier ripple and recharge
.include reader_link.spice

.csparam vdd={vdd}

xlink rf_p rf_n reader_link
xrect rf_p rf_n vdc 0 incilock_rectifier
xswitch rf_p rf_n gate 0 incilock_backscatter
rload vdc 0 100k
xbandpass vdc bp 0 incilock_bandpass

* amplifier as load
vvdd vdd 0 pwl(0 0 1u {vdd})
xamp bp sq vdd 0 incilock_amp

* largest external load that the port table allows
cext vdc 0 1p

* switch drive, high from one envelope null to the next on alternate IM2 cycles
vdrive drive 0 pulse(0 0 124n 2n 2n 248n 500n)
rdrive drive gate 2k

* capacitance probe, open during the transients
iprobe 0 vdc dc 0 ac 1

.save v(vdc) v(bp)


.control
set num_threads=1
* switch held off
* Measure 16 cycles from 3 us, because vdc settles with 0.2 us; against 16 cycles from 6 us the
* figures moved by at most 0.5 % at tt, ss_cold and ff_hot (bp_min_mv_bs 8.499 against 8.537 mV at ss_cold).
tran 0.1n 7u 3u 20p
linearize v(vdc) v(bp)
let period = 250n
let cycles = 16
let points = length(time)
let per = floor((points - 1)/cycles)
let n = per*cycles
let w = 2*pi/period
let t = time[0,n-1]
let x = v(vdc)[0,n-1]
let y = v(bp)[0,n-1]
let vdc_v = mean(x)
let load_uw = 1e6*mean(x*x)/100k
let ripple_mv = 1e3*2*sqrt(mean(x*cos(w*t))^2 + mean(x*sin(w*t))^2)
let bp_mv = 1e3*2*sqrt(mean(y*cos(w*t))^2 + mean(y*sin(w*t))^2)
let pp = 0
let rise = 1e9
let i = 0
while i < cycles
  let lo = i*per
  let hi = lo + per - 1
  let swing = vecmax(x[lo,hi]) - vecmin(x[lo,hi])
  let pp = pp + swing/cycles
  if swing < rise
    let rise = swing
  end
  let i = i + 1
end
let ripple_pp_pct = 100*pp/vdc_v
let rise_min_mv = 1e3*rise
echo "vdc_v = $&vdc_v"
echo "load_uw = $&load_uw"
echo "ripple_mv = $&ripple_mv"
echo "ripple_pp_pct = $&ripple_pp_pct"
echo "bp_mv = $&bp_mv"
echo "rise_min_mv = $&rise_min_mv"

* vdc capacitance at 4 MHz, biased at the measured average
alter iprobe dc = $&vdc_v/100k
op
ac lin 1 4meg 4meg
let cvdc = imag(1/v(vdc))/(2*pi*4e6)
let tau_us = 1e6*100k*cvdc
echo "tau_us = $&tau_us"
alter iprobe dc = 0

* switch driven on alternate cycles
alter @vdrive[pulse] = [ 0 $&vdd 124n 2n 2n 248n 500n ]
tran 0.1n 7u 3u 20p
linearize v(vdc) v(bp)
let period = 250n
let cycles = 16
let w = 2*pi/period
let points = length(time)
let per = floor((points - 1)/cycles)
let n = per*cycles
let t = time[0,n-1]
let x = v(vdc)[0,n-1]
let y = v(bp)[0,n-1]
let vdc_v_bs = mean(x)
let ripple_mv_bs = 1e3*2*sqrt(mean(x*cos(w*t))^2 + mean(x*sin(w*t))^2)
let bp_mv_bs = 1e3*2*sqrt(mean(y*cos(w*t))^2 + mean(y*sin(w*t))^2)
let pp = 0
let i = 0
while i < cycles
  let lo = i*per
  let hi = lo + per - 1
  let pp = pp + (vecmax(x[lo,hi]) - vecmin(x[lo,hi]))/cycles
  let i = i + 1
end
let ripple_pp_pct_bs = 100*pp/vdc_v_bs

* switched cycles run from one drive edge to the next
let shift = floor(125n/period*per)
let rise = 1e9
let hump = 1e9
let i = 0
while i < cycles/2 - 1
  let lo = shift + 2*i*per
  let hi = lo + per - 1
  let swing = vecmax(x[lo,hi]) - vecmin(x[lo,hi])
  if swing < rise
    let rise = swing
  end
  let swing = (vecmax(y[lo,hi]) - vecmin(y[lo,hi]))/2
  if swing < hump
    let hump = swing
  end
  let i = i + 1
end
let rise_min_mv_bs = 1e3*rise
let bp_min_mv_bs = 1e3*hump
echo "vdc_v_bs = $&vdc_v_bs"
echo "ripple_mv_bs = $&ripple_mv_bs"
echo "ripple_pp_pct_bs = $&ripple_pp_pct_bs"
echo "bp_mv_bs = $&bp_mv_bs"
echo "bp_min_mv_bs = $&bp_min_mv_bs"
echo "rise_min_mv_bs = $&rise_min_mv_bs"
.endc
.end
