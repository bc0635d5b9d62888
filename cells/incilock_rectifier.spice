* incilock rectifier
.subckt incilock_rectifier rf_p rf_n vdc vss

* resonant capacitor
* 4.26 pF of plates by the kit's formula. The loaded rectifier reads 3.13 kohm in parallel with
* 4.592 pF at 406 MHz (python3 -m incilock.link at tt), against the 4.587 pF that resonates 33.5 nH
* there, so devices, switch and wires add about 0.33 pF.
xcr1 rf_p rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr2 rf_p rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr3 rf_p rf_n sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5

* Every NMOS body is tied to its own source, so each stage needs an isolated
* p-well in deep n-well. A body at vss would add up to 1.5 V of back bias in stage 4.
* The MIM corner detunes the tank by about 5.5 %, so the devices are wide: they conduct from a
* small swing and bring the input resistance down to about 3 kohm at tt, which takes a larger
* share of the coil's power and keeps vdc off the steep part of the conversion curve.
* NMOS w=24 l=0.25: l=0.15 leaked back in the envelope nulls and cost a fifth of vdc at ss_cold_high
* PMOS w=48 l=0.35: twice the NMOS width for hole mobility, shortest lvt PMOS
* C_C 3.2 pF: ten times a stage's gate load, so the drive divides little; 1.8 pF cost 9 % of vdc
* at ss_cold_high, and 0.45 pF in stage 4 alone cost 30 %

* stage 1, driven directly by the coil
xn1a rf_p rf_n vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn1b rf_n rf_p vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58
xp1a rf_p rf_n s1 s1 sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
xp1b rf_n rf_p s1 s1 sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58

* stage 2
xc2a rf_p a2 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xc2b rf_n b2 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xn2a a2 b2 s1 s1 sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn2b b2 a2 s1 s1 sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58
xp2a a2 b2 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
xp2b b2 a2 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58

* stage 3
xc3a rf_p a3 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xc3b rf_n b3 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xn3a a3 b3 s2 s2 sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn3b b3 a3 s2 s2 sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58
xp3a a3 b3 s3 s3 sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
xp3b b3 a3 s3 s3 sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58

* stage 4
xc4a rf_p a4 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xc4b rf_n b4 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xn4a a4 b4 s3 s3 sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn4b b4 a4 s3 s3 sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58
xp4a a4 b4 vdc vdc sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
xp4b b4 a4 vdc vdc sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58

* well loads, estimated until the cell is drawn
* Stages 2 to 4 sit in isolated p-wells of one deep n-well (about 45 x 14 um, each p-well about
* 12 x 10 um), each stage's PMOS pair in an n-well of its own at its source (about 18 x 10 um), and
* stage 1's NMOS in the substrate. The deep n-well is tied to s3, the highest p-well, so that its
* 107 fF to the substrate loads s3 and not vdc, whose ripple share it would cut. The values are
* the kit's junction models at tt with 1 V across (0.4 V for the p-wells). The junction diodes
* themselves made rect_ripple more than five times slower.
cw_dnw s3 vss 107f
cw_pw2 s1 s3 53f
cw_pw3 s2 s3 53f
cw_nw1 s1 vss 35f
cw_nw2 s2 vss 35f
cw_nw3 s3 vss 35f
cw_nw4 vdc vss 35f

* wire loads
cw_rfp rf_p vss 15f
cw_rfn rf_n vss 15f
cw_a2 a2 vss 5f
cw_b2 b2 vss 5f
cw_a3 a3 vss 5f
cw_b3 b3 vss 5f
cw_a4 a4 vss 5f
cw_b4 b4 vss 5f
cw_vdc vdc vss 20f
.ends incilock_rectifier
