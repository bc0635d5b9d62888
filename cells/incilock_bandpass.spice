* incilock bandpass
.subckt incilock_bandpass in out vss

* low-pass at 15 MHz, about 22.5 kohm and 0.47 pF
* The capacitor loads vdc through the resistor. With the rectifier's estimated well loads 0.71 pF
* left vdc's ripple share at 39.8 % at tt, 0.47 pF gives 43.8 % for 1 % more amplifier noise.
xr1 in mid vss sky130_fd_pr__res_high_po w=1 l=66.6
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=15.35 l=15.35

* high-pass at 2.5 MHz, 1.50 pF and 42.4 kohm
* C2 is three times the amplifier's 0.5 pF input to limit the divider loss
xc2 mid out sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xr2 out vss vss sky130_fd_pr__res_high_po w=1 l=129.3

* wire loads
cw_mid mid vss 5f
cw_out out vss 5f
.ends incilock_bandpass
