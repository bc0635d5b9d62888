* incilock amp
.subckt incilock_amp in out vdd vss

* input coupling
* The bottom plate (c1) faces the band-pass, so its substrate capacitance loads the low-impedance side.
xcin g1 in sky130_fd_pr__cap_mim_m3_1 w=16 l=16  ; 0.52 pF, input stays near the band-pass's 0.5 pF allowance

* stage 1 supply
xrs vdd vs1 vss sky130_fd_pr__res_high_po w=0.35 l=280  ; 280 kohm sets stage 1's current from the drop across it, as much as the 6 uA current row leaves
xcs vs1 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40  ; 3.2 pF, 12 kohm at 4 MHz, so that xg1p keeps most of its gm, and still charges within the start-up budget

* stage 1, low-noise gain
xg1n out1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; gm/ID 20 at 2.8 uA, weak inversion for gm per uA, table gmid_nfet_01v8_lvt_L0p5
xg1p out1 g1 vs1 vs1 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; gm/ID 15, half the nfet's thermal noise per uS in the kit's models
xl1n out1 out1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; diode load of about 45 nA, lowers the DC gain of the bias loop
xrf1 out1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=1200  ; 1.2 Mohm, loop crossing 1.4 to 4.3 MHz at tt, ss_cold and ff_hot with at least 76 degrees of margin

* interstage coupling
xcc2 g2 out1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16  ; 0.52 pF against stage 2's 29 fF of gate capacitance
* A smaller coupling capacitor or a capacitor on out1 narrows the noise band, but either broke lock
* with the switch running at the slow crossings with high passives (design notes).

* stage 2, gain on the full supply
xg2n out2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; 1.15 uA at VGS 0.87 V, same device as xsn so that the replica trips at this bias
xg2p out2 g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18  ; same device as xsp
xrf2 out2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=1600  ; 1.6 Mohm, so that stage 2's input barely loads out1 at 4 MHz

* squaring replica
xsn sq1 out2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; copy of xg2n, smallest device at this length
xsp sq1 out2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18  ; copy of xg2p

* output inverters
xan sq2 sq1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; L 1 limits crossbar current near trip
xap sq2 sq1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; low threshold, switches on a part swing at ss_cold
xon out sq2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, 0.3 ns edges into the pulse generator
xop out sq2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; twice xon for hole mobility

* wire loads
cwg1 g1 vss 2f  ; wire load
cwo1 out1 vss 2f  ; wire load
cwg2 g2 vss 2f  ; wire load
cwo2 out2 vss 2f  ; wire load
cws1 sq1 vss 1f  ; wire load
cws2 sq2 vss 1f  ; wire load
.ends incilock_amp
