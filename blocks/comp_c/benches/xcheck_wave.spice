* comp_c cross-check (issue 17) of the delay bench (delays, their mismatch and the supply current):
* the same bus stimulus, no meas: the waveforms (bp, bm, out, and the comparator's supply current
* with its share of the bias block) are written for the flow's own edge finder and charge integral
* (flow/lib/xcheck.tcl). Max step 0.1 ns (the delay bench runs 0.2 ns; its header gives the
* step's effect, < 15 ps on a delay and < 0.1 uA on the current).
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@ROOT@/blocks/bias/bias.spice"
.include "@BUS@"
.temp @TEMP@
vddc vddc 0 @VDD@
vddb vddb 0 @VDD@
vss vss 0 0
xbias vddb vss ib0 ib1 ib2 ib3 bias
xd1 ib1 ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xd2 ib2 ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xd3 ib3 ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xdut bp bm out vddc vss ib0 comp_c
cl out 0 50f
.control
set num_threads=1
tran 0.1n @TSTOP@
let isupply = -i(vddc) - i(vddb)/4
wrdata @WRDATA@ v(bp) v(bm) v(out) isupply
echo RESULT written 1
.endc
.end
