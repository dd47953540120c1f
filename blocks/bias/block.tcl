# bias -- threshold-referenced self-biased current source for the comparators (10 uA per output).
# No row of the spec table belongs to the bias block alone: its current is counted in idd_comp
# (comp_a/b/c current benches add bias total / 4). The start-up bench is run over the grid so that a
# failure to start (no current, or the locked high-current state) shows as a missing/odd result.
# the delivered pin order (.subckt bias): the LVS stage holds the netlist, and every netlist that
# defines or includes bias, to it; the datasheet prints it
pins vdd vss ib0 ib1 ib2 ib3
bench startup -file benches/startup.spice
# the supply current for the current-density check of the supply pins (flow/lib/em.tcl)
supply -bench startup -result idd_bias
