* incilock backscatter
.subckt incilock_backscatter rf_p rf_n gate vss

* w=0.77 l=0.15: 3.16 dB at ff, 80 C, 1.62 V with high passives, where the gate swings least and
* the rectifier converts least steeply. 0.84 um gave 3.56 dB there but lost lock at ss, 1.62 V,
* -20 C with high passives, whose slow ring puts the switch's edges furthest from the envelope's
* crest, so the deeper switch left its IM2 cycles unequal again.
xsw rf_p gate rf_n vss sky130_fd_pr__nfet_01v8 w=0.77 l=0.15 ad=0.2233 as=0.2233 pd=2.12 ps=2.12

* wire loads
cw_gate gate vss 2f
.ends incilock_backscatter
