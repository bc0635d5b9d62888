* bias_mirror: PMOS reference leg against ibias
.param tramp=1u

* supplies and reference
vsup vdd 0 pwl(0 0 {tramp} {vdd})
ibias 0 ibias pwl(0 0 {tramp} 1u)
xbias ibias vbn vbp vdd 0 incilock_bias

* one ring stage's sources as load, held at mid-rail through ammeters
xpsrc pu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsrc pd vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpu pu mid 0
vpd mid pd 0
vmid mid 0 {vdd/2}

.save i(vsup) i(vpu) i(vpd) v(vbn) v(vbp)
.tran 10n 4u

.control
set num_threads=1
run
meas tran isup avg i(vsup) from=3u to=4u > /dev/null
meas tran ipu avg i(vpu) from=3u to=4u > /dev/null
meas tran ipd avg i(vpd) from=3u to=4u > /dev/null
meas tran vbn_v avg v(vbn) from=3u to=4u
meas tran vbp_v avg v(vbp) from=3u to=4u
* the leg current is what vdd gives less the PMOS copy
let leg_ua = (-isup - ipu) * 1e6
let psource_ua = ipu * 1e6
let nsource_ua = ipd * 1e6
echo "leg_ua = $&leg_ua"
echo "psource_ua = $&psource_ua"
echo "nsource_ua = $&nsource_ua"
.endc
.end
