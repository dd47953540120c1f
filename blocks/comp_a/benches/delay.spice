* comp_a delay: the flow's FlexRay-like bus source (flow/lib/bus.tcl): alternating data
* (tests/cases/alternating.pat), |uBus| = 600 mV at CM 2 V into RLOAD || 100 pF, edges EDGE (20-80 %),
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
.control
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
