* incilock backscatter depth
.include reader_link.spice

.csparam vdd={vdd}

* Measure both terminals, because part of the rectifier's current returns through vss.
xlink coil_p coil_n reader_link hstep=20p
xswitch coil_p coil_n gate 0 incilock_backscatter
vammeter_p coil_p rf_p 0
vammeter_n coil_n rf_n 0
xrect rf_p rf_n vdc 0 incilock_rectifier
rload vdc 0 100k
xbandpass vdc bp 0 incilock_bandpass

* amplifier as load
vvdd vdd 0 pwl(0 0 1u {vdd})
xamp bp sq vdd 0 incilock_amp

* largest external load that the port table allows
cext vdc 0 1p

* gate drive
vdrive drive 0 dc 0
rdrive drive gate 2k

.save v(rf_p) v(rf_n) i(vammeter_p) i(vammeter_n)


.control
set num_threads=1

* gate held low
* Average over 16 IM2 cycles from 4 us; against 32 cycles from 8 us depth_db moved by 0.001 dB at tt,
* 0.01 dB at ff_hot (3.100 against 3.110) and 0.07 dB at ss_cold (5.779 against 5.711).
tran 0.1n 8u 4u 20p
linearize v(rf_p) v(rf_n) i(vammeter_p) i(vammeter_n)
let p_off = mean(v(rf_p)*i(vammeter_p) + v(rf_n)*i(vammeter_n))
let p_off_uw = 1e6*p_off
set power_off = "$&p_off_uw"

* gate held high
alter vdrive dc = $&vdd
tran 0.1n 8u 4u 20p
linearize v(rf_p) v(rf_n) i(vammeter_p) i(vammeter_n)
let p_on = mean(v(rf_p)*i(vammeter_p) + v(rf_n)*i(vammeter_n))
let p_on_uw = 1e6*p_on
let p_off_uw = $power_off
let depth_db = 10*log10(p_off_uw/p_on_uw)

echo "p_off_uw = $&p_off_uw"
echo "p_on_uw = $&p_on_uw"
echo "depth_db = $&depth_db"
.endc
.end
