* incilock core
.include incilock_bias.spice
.include incilock_pulsegen.spice
.include incilock_ring.spice
.include incilock_divider.spice

.subckt incilock_core in ibias bs_en clk_out bs_drive vdd vss
xbias ibias vbn vbp vdd vss incilock_bias
xpulsegen in pulse vbn vbp vdd vss incilock_pulsegen
xring pulse osc early vbn vbp vdd vss incilock_ring
xdivider osc early bs_en clk_out bs_drive vdd vss incilock_divider
.ends incilock_core
