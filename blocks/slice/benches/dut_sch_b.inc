* slice with comparator topology B (clocked latch), schematic level. The bench's sample clock
* drives node clk (see hand-sizing of blocks/comp_b).
xdut bp bm rdata ridle vdd 0 clk slice_b
* 320 MHz sample clock (Tclk 3.125 ns, blocks/comp_b/hand-sizing.md), an ideal bench stimulus
Vclk clk 0 pulse(0 {vdd} 0.3n 50p 50p 1.5125n 3.125n)
* initial guess for the level-shifted lines (one Monte Carlo draw converged to a non-physical
* operating point, -1.1 kV on the resistor's internal node, without it)
.nodeset v(xdut.bps)=2.2 v(xdut.bms)=2.2
