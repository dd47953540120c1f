* comp_a supply current: average IDD of the comparator over alternating data from the flow's bus
* source (RATE Mbit/s, EDGE, |uBus| 600 mV, CM 2 V; tests/cases/comp_a_alternating_short.pat), averaged over
* bits 3..6 (0 1 0 1: two full periods after the first data edge), plus its share of the bias block (bias block total / 4; the bias block has its own supply
* source so the share is measured: it includes the 10 uA this comparator's ibias pin draws).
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
xdut bp bm out vddc vss ib0 comp_a
cl out 0 50f
* start the DC operating point near the running bias point: in a few Monte Carlo samples (1 of 30 at
* tt and at ss pex; 2 of 9000 on the full grid with only a and y set; nowhere else) Newton landed on a
* non-physical solution of the xhigh_po resistor's voltage-coefficient model (v(xbias.a) ~ 1.4e5 V,
* bias off). Every bias node is given (values of the running point at tt/27/3.3, incl. the resistor's
* internal nodes). Only a start guess: the solution is the circuit's.
.nodeset v(xbias.a)=1.0 v(xbias.y)=2.0 v(xbias.x)=2.2 v(xbias.s)=0 v(xbias.s1)=2.7
+ v(xbias.xr1.x0.t1)=1.0 v(xbias.xr1.x0.t2)=0
.control
* one thread per ngspice (the flow already runs -j processes; OpenMP threads only add CPU time)
set num_threads=1
* 0.1 ns max step: the supply current pulses of a switching event last ~1 ns (10 points each)
tran 0.1n @TSTOP@
* bits 3..6 end at 7 bit times (the flow runs past the last symbol: do not average up to TSTOP)
meas tran icomp avg i(vddc) from={3*@TBIT@} to={7*@TBIT@}
meas tran ibias avg i(vddb) from={3*@TBIT@} to={7*@TBIT@}
let idd = -icomp - ibias/4
let ibshare = -ibias/4
echo RESULT idd $&idd
echo RESULT idd_bias_share $&ibshare
.endc
.end
