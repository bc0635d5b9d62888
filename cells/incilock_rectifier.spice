* incilock rectifier
.subckt incilock_rectifier rf_p rf_n vdc vss

* resonant capacitor
* 4.48 pF: 1/(w^2 L) = 4.59 pF at 406 MHz, less 0.11 pF of rectifier, switch and
* wire load, so the loaded tank reads 4.59 pF in python3 -m incilock.link
xcr1 rf_p rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr2 rf_p rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr3 rf_p rf_n sky130_fd_pr__cap_mim_m3_1 w=20 l=22

* Every NMOS body is tied to its own source, so each stage needs an isolated
* p-well in deep n-well. A body at vss would add up to 1 V of back bias in stage 4.
* NMOS w=3 l=0.15: about 0.4 kohm at 0.4 V overdrive, near the 0.49 kohm of C_C at 406 MHz
* PMOS w=6 l=0.35: twice the NMOS width for hole mobility, l=0.35 is the shortest lvt PMOS
* C_C 0.8 pF: 15 uA carries 37 fC a carrier cycle, so about 46 mV is lost on it

* stage 1, driven directly by the coil
xn1a rf_p rf_n vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1b rf_n rf_p vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1a rf_p rf_n s1 s1 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp1b rf_n rf_p s1 s1 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* stage 2
xc2a rf_p a2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc2b rf_n b2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xn2a a2 b2 s1 s1 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2b b2 a2 s1 s1 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2a a2 b2 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp2b b2 a2 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* stage 3
xc3a rf_p a3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc3b rf_n b3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xn3a a3 b3 s2 s2 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3b b3 a3 s2 s2 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3a a3 b3 s3 s3 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp3b b3 a3 s3 s3 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* stage 4
xc4a rf_p a4 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc4b rf_n b4 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xn4a a4 b4 s3 s3 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn4b b4 a4 s3 s3 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp4a a4 b4 vdc vdc sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp4b b4 a4 vdc vdc sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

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
