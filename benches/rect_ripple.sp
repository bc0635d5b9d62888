* incilock rectifier ripple and recharge
.include reader_link.spice

.csparam vdd={vdd}

* The link is pre-warped for the transients' 0.1 ns step. Against 20 ps every figure came out
* within 2.6 % and lower, in a fifth of the CPU.
xlink rf_p rf_n reader_link hstep=0.1n
xrect rf_p rf_n vdc 0 incilock_rectifier
xswitch rf_p rf_n gate 0 incilock_backscatter
rload vdc 0 100k
xbandpass vdc bp 0 incilock_bandpass

* amplifier, with the pulse generator as its load
vvdd vdd 0 pwl(0 0 1u {vdd})
iibias vdd ibias pwl(0 0 1u 1u)
xamp bp sq vdd 0 incilock_amp
xbias ibias vbn vbp vdd 0 incilock_bias
xpulsegen sq pulse vbn vbp vdd 0 incilock_pulsegen

* largest external load that the port table allows
cext vdc 0 1p

* switch drive, changing state 25 ns after every envelope crest
* chain_backscatter at the rated power put the switch's edges 0 to 55 ns after the crest at tt,
* ss_cold, ff_hot, ss_cold_high_hv and ff_hot_lv, so the drive sits in the middle of that span.
vdrive drive 0 pulse(0 0 25n 2n 2n 248n 500n)
rdrive drive gate 2k

* capacitance probe, open during the transients
iprobe 0 vdc dc 0 ac 1

.save v(vdc) v(bp) v(sq)


.control
set num_threads=1
* switch held off
* Measure 16 cycles from 3 us, because vdc settles with 0.2 us; against 16 cycles from 6 us the
* figures moved by at most 0.5 % at tt, ss_cold and ff_hot.
tran 0.1n 7u 3u 0.1n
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

* switch running
alter @vdrive[pulse] = [ 0 $&vdd 25n 2n 2n 248n 500n ]
tran 0.1n 7u 3u 0.1n
linearize v(vdc) v(bp) v(sq)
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

* smallest IM2 cycle, from one envelope null to the next, with the switch running
* Every cycle holds one switch edge near its crest, so no cycle is switched as a whole.
let shift = floor(125n/period*per)
let rise = 1e9
let hump = 1e9
let i = 0
while i < cycles - 1
  let lo = shift + i*per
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

* amplifier output edges over the same 16 cycles, one expected in each
let z = v(sq)[0,n-1]
let above = z gt vdd/2
let rising = above[1,n-1] gt above[0,n-2]
let edges_bs = mean(rising)*length(rising)
echo "vdc_v_bs = $&vdc_v_bs"
echo "ripple_mv_bs = $&ripple_mv_bs"
echo "ripple_pp_pct_bs = $&ripple_pp_pct_bs"
echo "bp_mv_bs = $&bp_mv_bs"
echo "bp_min_mv_bs = $&bp_min_mv_bs"
echo "rise_min_mv_bs = $&rise_min_mv_bs"
echo "edges_bs = $&edges_bs"
.endc
.end
