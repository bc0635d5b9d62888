* incilock chain bench
.include ../cells/incilock.spice
.include reader_link.spice

* reader and tag
xreader rf_p rf_n reader_link p404={p404} p408={p408} hstep={hstep}
xdut rf_p rf_n vdc vdd 0 ibias bs_en clk_out incilock

* supply, bias and mode
vvdd vdd 0 pwl(0 0 1u {vdd})
iibias vdd ibias pwl(0 0 1u 1u)
vbs_en bs_en 0 pwl(0 0 1u {bs_en*vdd})

* loads
* cext is the largest external capacitance that the port table allows on vdc
rload vdc 0 100k
cext vdc 0 1p
cclk clk_out 0 100f
