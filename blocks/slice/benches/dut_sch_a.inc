* slice with comparator topology A, schematic level (slice.spice includes the comparator and
* bias netlists). Nodes bp bm rdata ridle vdd; the bench defines .param vdd.
xdut bp bm rdata ridle vdd 0 slice_a
* initial guess for the level-shifted lines (one Monte Carlo draw converged to a non-physical
* operating point, -1.1 kV on the resistor's internal node, without it)
.nodeset v(xdut.bps)=2.2 v(xdut.bms)=2.2
