* slice with comparator topology B (clocked latch, 400 MHz sampling clock from the bench)
* (paths relative to this file; the bench defines .param vdd)
.include "../../comp_b/comp_b.spice"
.include "../../bias/bias.spice"
vclk clk 0 pulse(0 {vdd} 0 50p 50p 1.2n 2.5n)
xdut bp bm rdata ridle vdd 0 clk slice_b
