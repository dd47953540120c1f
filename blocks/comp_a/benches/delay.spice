* comp_a delay: the flow's FlexRay-like bus source (flow/lib/bus.tcl): alternating data
* (tests/cases/comp_a_alternating_short.pat: 2 settling bits of Data_0, then 1 0 1 0 1), |uBus| = 600 mV at
* CM 2 V into RLOAD || 100 pF, edges EDGE (20-80 %),
* RATE Mbit/s. tpr: v(bp,bm) rising through 0 -> out rising through VDD/2; tpf: same, falling.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@ROOT@/blocks/bias/bias.spice"
.include "@BUS@"
.temp @TEMP@
vdd vdd 0 @VDD@
vss vss 0 0
xbias vdd vss ib0 ib1 ib2 ib3 bias
xd1 ib1 ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xd2 ib2 ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xd3 ib3 ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xdut bp bm out vdd vss ib0 comp_a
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
tran 0.05n @TSTOP@
let vid = v(bp) - v(bm)
meas tran tpr trig vid val=0 rise=2 targ v(out) val={@VDD@/2} rise=2
meas tran tpf trig vid val=0 fall=2 targ v(out) val={@VDD@/2} fall=2
let tpm = abs(tpr - tpf)
echo RESULT tpr $&tpr
echo RESULT tpf $&tpf
echo RESULT tpm $&tpm
.endc
.end
