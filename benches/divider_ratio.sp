* divider_ratio: clk_out against a 4 MHz osc
.param tramp=1u fosc=4e6 tedge=2n tlead=40n

* supply and switch enable
vsup vdd 0 pwl(0 0 {tramp} {vdd})
ven bs_en 0 pwl(0 0 {tramp} {vdd})

* 4 MHz square through the ring buffer's output resistance
vosc src 0 pulse(0 {vdd} 2u {tedge} {tedge} {0.5/fosc - tedge} {1/fosc})
rosc src osc 5k
* stage 2's inverted output leads osc by one stage delay, about 40 ns
vearly early_src 0 pulse(0 {vdd} {2u - tlead} {tedge} {tedge} {0.5/fosc - tedge} {1/fosc})
rearly early_src early 5k
xdiv osc early bs_en clk_out bs_drive vdd 0 incilock_divider

* next-stage loads
cclk clk_out 0 100f
cbs bs_drive 0 200f

.save v(clk_out) v(bs_drive)
.tran 1n 8u
.csparam vmid={vdd/2}
.csparam fosc={fosc}

.control
set num_threads=1
run
meas tran tfirst when v(clk_out)=vmid rise=1 from=3u > /dev/null
meas tran tsecond when v(clk_out)=vmid rise=2 from=3u > /dev/null
meas tran tlast when v(clk_out)=vmid rise=last from=3u > /dev/null
meas tran gfirst when v(bs_drive)=vmid rise=1 from=3u > /dev/null
meas tran gsecond when v(bs_drive)=vmid rise=2 from=3u > /dev/null
meas tran glast when v(bs_drive)=vmid rise=last from=3u > /dev/null
* Count whole periods from the measured spacing, so that a wrong ratio can't read as 2
let periods = floor((tlast - tfirst) / (tsecond - tfirst) + 0.5)
let divide_ratio = (tlast - tfirst) / periods * fosc
let gate_periods = floor((glast - gfirst) / (gsecond - gfirst) + 0.5)
let switch_ratio = (glast - gfirst) / gate_periods * fosc
echo "divide_ratio = $&divide_ratio"
echo "switch_ratio = $&switch_ratio"
* switch drive's lag behind clk_out, which the latch sets to half an osc period less the lead of early
let lag = gfirst - tfirst
if lag lt 0
  let lag = lag + 2/fosc
end
let switch_lag_ns = lag*1e9
echo "switch_lag_ns = $&switch_lag_ns"
.endc
.end
