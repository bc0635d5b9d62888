* pulse_width: pulse generator width against the stage delay
.param tramp=1u fin=4e6 tedge=3n rsource=10k

* supplies and bias
vsup vdd 0 pwl(0 0 {tramp} {vdd})
ibias 0 ibias pwl(0 0 {tramp} 1u)
xbias ibias vbn vbp vdd 0 incilock_bias

* 4 MHz square through the amplifier's output resistance
vsq sq 0 pulse(0 {vdd} {2u} {tedge} {tedge} {0.5/fin - tedge} {1/fin})
rsq sq in {rsource}

* pulse generator loaded by the ring it injects
xpg in pulse vbn vbp vdd 0 incilock_pulsegen
xload pulse oscload earlyload vbn vbp vdd 0 incilock_ring
cload oscload 0 2f

* free-running ring of the same corner for T0
xref 0 osc early vbn vbp vdd 0 incilock_ring
cref osc 0 2f

.save v(pulse) v(osc)
.tran 0.5n 12u
.csparam vmid={vdd/2}

.control
set num_threads=1
run
meas tran tfirst when v(osc)=vmid rise=1 from=8u to=12u > /dev/null
meas tran tsecond when v(osc)=vmid rise=2 from=8u to=12u > /dev/null
meas tran tlast when v(osc)=vmid rise=last from=8u to=12u > /dev/null
let periods = floor((tlast - tfirst) / (tsecond - tfirst) + 0.5)
let t0_ns = (tlast - tfirst) / periods / 6 * 1e9
meas tran pr1 when v(pulse)=vmid rise=1 from=8u > /dev/null
meas tran pf1 when v(pulse)=vmid fall=1 from=pr1 > /dev/null
meas tran pr8 when v(pulse)=vmid rise=8 from=8u > /dev/null
meas tran pf8 when v(pulse)=vmid fall=1 from=pr8 > /dev/null
meas tran phigh max v(pulse) from=8u to=12u > /dev/null
let pulse_high_v = phigh
let width_ns = ((pf1 - pr1) + (pf8 - pr8)) / 2 * 1e9
let width_ratio = width_ns / t0_ns
echo "width_ns = $&width_ns"
echo "pulse_high_v = $&pulse_high_v"
echo "t0_ns = $&t0_ns"
echo "width_ratio = $&width_ratio"
.endc
.end
