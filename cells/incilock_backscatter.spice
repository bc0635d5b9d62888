* incilock backscatter
.subckt incilock_backscatter rf_p rf_n gate vss

* w=0.42 l=0.18: about 0.9 kohm on at 1.8 V, near the 1.1 mS of the matched tank. 3.5 dB at tt with l=0.2
* fell to 2.97 dB at ff_hot, so the channel is 10 % shorter.
xsw rf_p gate rf_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
cw_gate gate vss 2f
.ends incilock_backscatter
