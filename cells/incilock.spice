* incilock
.include incilock_rectifier.spice
.include incilock_backscatter.spice
.include incilock_bandpass.spice
.include incilock_amp.spice
.include incilock_core.spice

.subckt incilock rf_p rf_n vdc vdd vss ibias bs_en clk_out
xrectifier rf_p rf_n vdc vss incilock_rectifier
xbackscatter rf_p rf_n bs_drive vss incilock_backscatter
xbandpass vdc bp vss incilock_bandpass
xamp bp sq vdd vss incilock_amp
xcore sq ibias bs_en clk_out bs_drive vdd vss incilock_core
.ends incilock
