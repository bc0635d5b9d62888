incilock chain, backscatter switch running
.param p404=75u p408=75u bs_en=1
* hstep is the maximum step of .tran below, for which the reader link is pre-warped
.param hstep=0.1n
.include benches/chain.spice
* KLU gives the clk_out edges (to 0.01 ps) and core power of Sparse in a fifth less CPU (chain_equal at tt)
.option klu
.tran 0.1n 16.2u 0 0.1n

.control
set num_threads=1
save v(clk_out) v(xdut.xcore.pulse) i(vvdd) v(xdut.bs_drive) v(xdut.bp)
run
wrdata clk_out.txt v(clk_out)
wrdata pulse.txt v(xdut.xcore.pulse)
wrdata supply.txt i(vvdd)
wrdata switch.txt v(xdut.bs_drive)
wrdata bp.txt v(xdut.bp)
.endc
.end
