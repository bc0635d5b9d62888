* incilock backscatter
.subckt incilock_backscatter rf_p rf_n gate vss

* w=0.7 l=0.15: 3.5 dB at ff_hot, the shallowest of the locked corners. 0.84 um
* also gave 3.6 dB at ff, 80 C, 1.62 V, but 12 dB at ss, 1.98 V, -20 C, high passives, where the
* switched IM2 cycles fell so far under the others that the amplifier missed them.
xsw rf_p gate rf_n vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* wire loads
cw_gate gate vss 2f
.ends incilock_backscatter
