* incilock bias
.subckt incilock_bias ibias vbn vbp vdd vss

* NMOS reference
* 1 uA at gm/ID 10 (1 uA/um), table gmid_nfet_01v8_L4, the unit the ring sources copy
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 3.5 kohm into about 0.6 pF of mirror gates filters switching kickback on vbn
xfilter ibias vbn vss sky130_fd_pr__res_high_po w=0.35 l=3.5

* PMOS reference
* mirror leg, same device as the diode for a 1:1 copy
xleg vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gm/ID 10 at 0.25 uA/um, table gmid_pfet_01v8_L4, leaves 0.3 V over xleg at 1.62 V and ss, cold
xpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends incilock_bias
