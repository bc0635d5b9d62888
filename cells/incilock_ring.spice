* incilock ring
.subckt incilock_ring inj osc early vbn vbp vdd vss

* stage 1
* unit sources, 1 uA each, drawn in one row as dummy, 1, 2, 3, dummy
* gm/ID 10 at 1 uA/um, table gmid_pfet_01v8_L4 (W 4 for 0.25 uA/um)
xpsrc1 pu1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsw1 n1 out3 pu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsw1 n1 out3 pd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gm/ID 10 at 1 uA/um, table gmid_nfet_01v8_L4
xnsrc1 pd1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 43 fF MIM, sized on the extracted cell for f0 near 3.7 MHz at tt, which centres the lock window
* over the whole spread of f0. The detector and output wiring adds about a fifth of T0, which
* does not follow the MIM corner.
xcap1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45
* The node is clamped by two diodes (gm/ID 18 at 1 uA/um, table gmid_nfet_01v8_L0p5),
* so the swing that sets the delay is 2 VGS, not vdd. VGS rises where the MIM falls
* (ss, cold, low MIM), which holds f0 within 9 % over the three corners.
xclampa1 n1 n1 cm1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampb1 cm1 cm1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Detector with a 0.5 uA load trips near the middle of the clamped swing.
* Its load bounds the crowbar current of the slow ramp.
xdetn1 det1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetp1 det1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutn1 out1 det1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutp1 out1 det1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* stage 2
xpsrc2 pu2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsw2 n2 out1 pu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsw2 n2 out1 pd2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsrc2 pd2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45
xclampa2 n2 n2 cm2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampb2 cm2 cm2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetn2 det2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetp2 det2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutn2 out2 det2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutp2 out2 det2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* stage 3
xpsrc3 pu3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsw3 n3 out2 pu3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsw3 n3 out2 pd3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsrc3 pd3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45
xclampa3 n3 n3 cm3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampb3 cm3 cm3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetn3 det3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetp3 det3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutn3 out3 det3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutp3 out3 det3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* injection into stage 2
* R_S of about 110 kohm keeps the pulse current near 10 uA. A stronger pulse (20 or 56 kohm)
* drags a plateau node through its trip point and adds glitch edges near f0.
xinj n2 inj rs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs rs vss vss sky130_fd_pr__res_high_po w=0.35 l=120

* output buffer
xbufn1 oscb out3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufp1 oscb out3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbufn2 osc oscb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufp2 osc oscb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* switch latch phase, stage 2 inverted
* minimum inverter: it adds about 1.5 fF to out2, which slowed f0 at tt from 3.73 to 3.66 MHz
xearlyn early out2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearlyp early out2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends incilock_ring
