incilock chain, equal tones
.param p404=75u p408=75u bs_en=0
.include benches/chain.spice
* KLU gives the same waveforms as Sparse here (chain_equal at tt: clk_out edges and power alike) in 9 % less CPU
.option klu
.tran 0.1n 16.2u 0 0.1n

.control
set num_threads=1
save v(clk_out) v(xdut.xcore.pulse) i(vvdd)
run
wrdata clk_out.txt v(clk_out)
wrdata pulse.txt v(xdut.xcore.pulse)
wrdata supply.txt i(vvdd)
.endc
.end
