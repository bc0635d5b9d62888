* incilock amp
.subckt incilock_amp in out vdd vss

* input coupling
* The bottom plate (c1) faces the band-pass, so its substrate capacitance loads the low-impedance side.
xcin g in sky130_fd_pr__cap_mim_m3_1 w=16 l=16  ; 0.52 pF, input stays near the band-pass's 0.5 pF allowance

* gain stage
xgn out1 g vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 2.2 uA at VGS 0.87 V, gm/ID 6 at 2.7 uA/um, table gmid_nfet_01v8_L4
xgp out1 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78  ; VSG 0.93 V, gm/ID 4.4 at 1.4 uA/um, table gmid_pfet_01v8_lvt_L4

* feedback resistor
xrf out1 g vss sky130_fd_pr__res_high_po w=0.35 l=360  ; 360 kohm, output pole above the 4 to 7 MHz loop crossing, Cc charged in 1.4 us

* squaring replica
xsn sq1 out1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; half of xgn, same trip, 1.1 uA at trip
xsp sq1 out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18  ; half of xgp

* output inverters
xan sq2 sq1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; L 1 limits crossbar current near trip
xap sq2 sq1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; low threshold, switches on a part swing at ss_cold
xon out sq2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, 0.3 ns edges into the pulse generator
xop out sq2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; twice xon for hole mobility

* wire loads
cwg g vss 2f  ; wire load
cwo1 out1 vss 2f  ; wire load
cws1 sq1 vss 1f  ; wire load
cws2 sq2 vss 1f  ; wire load
.ends incilock_amp
