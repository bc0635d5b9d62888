* ring_free: free-running ring from the supply ramp
.param tramp=1u

* supplies, one per block for their currents
vbias vdd_bias 0 pwl(0 0 {tramp} {vdd})
vpg vdd_pg 0 pwl(0 0 {tramp} {vdd})
vring vdd_ring 0 pwl(0 0 {tramp} {vdd})
vdiv vdd_div 0 pwl(0 0 {tramp} {vdd})
ibias 0 ibias pwl(0 0 {tramp} 1u)

* pulse generator input held low through the amplifier's output resistance
rin in 0 10k

xbias ibias vbn vbp vdd_bias 0 incilock_bias
xpg in pulse vbn vbp vdd_pg 0 incilock_pulsegen
xring pulse osc early vbn vbp vdd_ring 0 incilock_ring
xdiv osc early 0 clk_out bs_drive vdd_div 0 incilock_divider

* next-stage loads
cclk clk_out 0 100f
cbs bs_drive 0 200f

.save v(osc) i(vbias) i(vpg) i(vring) i(vdiv)
.tran 1n 16u
.csparam vmid={vdd/2}

.control
set num_threads=1
run
meas tran tfirst when v(osc)=vmid rise=1 from=8u to=16u > /dev/null
meas tran tsecond when v(osc)=vmid rise=2 from=8u to=16u > /dev/null
meas tran tlast when v(osc)=vmid rise=last from=8u to=16u > /dev/null
let periods = floor((tlast - tfirst) / (tsecond - tfirst) + 0.5)
let f0_mhz = periods / (tlast - tfirst) / 1e6
let t0_ns = 1e3 / (6 * f0_mhz)
meas tran iring avg i(vring) from=8u to=16u > /dev/null
meas tran ipg avg i(vpg) from=8u to=16u > /dev/null
meas tran idiv avg i(vdiv) from=8u to=16u > /dev/null
meas tran ibiasleg avg i(vbias) from=8u to=16u > /dev/null
let ring_ua = -iring * 1e6
let pulsegen_ua = -ipg * 1e6
let divider_ua = -idiv * 1e6
let bias_ua = -ibiasleg * 1e6 + 1
echo "f0_mhz = $&f0_mhz"
echo "t0_ns = $&t0_ns"
echo "ring_ua = $&ring_ua"
echo "pulsegen_ua = $&pulsegen_ua"
echo "divider_ua = $&divider_ua"
echo "bias_ua = $&bias_ua"
.endc
.end
