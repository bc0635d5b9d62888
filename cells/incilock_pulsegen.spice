* incilock pulsegen
.subckt incilock_pulsegen in pulse vbn vbp vdd vss

* stage 1
* unit sources, 1 uA each, separate instances for the common-centroid row
* gm/ID 10 at 1 uA/um, table gmid_pfet_01v8_L4 (W 4 for 0.25 uA/um)
xpsrc1 pu1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsw1 n1 in pu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsw1 n1 in pd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gm/ID 10 at 1 uA/um, table gmid_nfet_01v8_L4
xnsrc1 pd1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 8.4 fF MIM, so that with the same 11 fF of devices the cell holds a third of the
* stage's node capacitance and the three cells add up to one T0
xcap1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
* The node is clamped by two diodes (gm/ID 18 at 1 uA/um, table gmid_nfet_01v8_L0p5),
* so the swing that sets the delay is 2 VGS, not vdd. VGS rises where the MIM falls
* (ss, cold, low MIM), which holds f0 within 6 % over the corners.
xclampa1 n1 n1 cm1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampb1 cm1 cm1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Detector with a 0.5 uA load trips near the middle of the clamped swing.
* Its load bounds the crowbar current of the slow ramp.
xdetn1 det1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetp1 det1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutn1 out1 det1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutp1 out1 det1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wire loads
cw1 n1 vss 2f
cwd1 det1 vss 1f
cwo1 out1 vss 2f

* stage 2
xpsrc2 pu2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsw2 n2 out1 pu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsw2 n2 out1 pd2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsrc2 pd2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xclampa2 n2 n2 cm2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampb2 cm2 cm2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetn2 det2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetp2 det2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutn2 out2 det2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutp2 out2 det2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wire loads
cw2 n2 vss 2f
cwd2 det2 vss 1f
cwo2 out2 vss 2f

* stage 3
xpsrc3 pu3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsw3 n3 out2 pu3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsw3 n3 out2 pd3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsrc3 pd3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xclampa3 n3 n3 cm3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampb3 cm3 cm3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetn3 det3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetp3 det3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutn3 out3 det3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutp3 out3 det3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wire loads
cw3 n3 vss 2f
cwd3 det3 vss 1f
cwo3 out3 vss 2f

* in AND delayed NOT in
xnanda nand in nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandb nmid out3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandc nand in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandd nand out3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpulsen pulse nand vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpulsep pulse nand vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wire loads
cwn nand vss 1f
cwp pulse vss 2f
.ends incilock_pulsegen
