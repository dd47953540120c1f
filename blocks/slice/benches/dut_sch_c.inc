* slice with comparator topology C, schematic level.
xdut bp bm rdata ridle vdd 0 slice_c
* initial guess for the level-shifted lines (one Monte Carlo draw converged to a non-physical
* operating point, -1.1 kV on the resistor's internal node, without it)
.nodeset v(xdut.bps)=2.2 v(xdut.bms)=2.2
