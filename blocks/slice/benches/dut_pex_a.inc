* extracted slice (the winner, topology A, laid out whole as cell "slice"); internal nets
* bps bms keep their labels; c0..c2 are named after the comparator cells' port (block.tcl -levelvars).
xdut bp bm rdata ridle vdd 0 slice
* initial guess for the level-shifted lines (one Monte Carlo draw converged to a non-physical
* operating point, -1.1 kV on the resistor's internal node, without it)
.nodeset v(xdut.bps)=2.2 v(xdut.bms)=2.2
