* comp_a supply current: average IDD of the comparator over alternating data from the flow's bus
* source (RATE Mbit/s, EDGE, |uBus| 600 mV, CM 2 V), averaged over the data bits after the settling
* bits, plus its share of the bias block (bias block total / 4; the bias block has its own supply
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
.control
tran 0.05n @TSTOP@
* the pattern is 4 settling bits then 8 data bits: average over the last 8 bits
meas tran icomp avg i(vddc) from={4*@TBIT@} to=@TSTOP@
meas tran ibias avg i(vddb) from={4*@TBIT@} to=@TSTOP@
let idd = -icomp - ibias/4
let ibshare = -ibias/4
echo RESULT idd $&idd
echo RESULT idd_bias_share $&ibshare
.endc
.end
