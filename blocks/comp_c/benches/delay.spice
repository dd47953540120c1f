* comp_c delay per edge and supply current. The flow's FlexRay-like bus source (flow/lib/bus.tcl):
* alternating data (benches/alt_short.pat: 2 settling bits of Data_0, then 1 0 1 0 1 0),
* |uBus| = SWING at CM V into RLOAD || 100 pF, edges EDGE (20-80 %), RATE Mbit/s.
* tpr: uBus = v(bp)-v(bm) rising through 0 -> out rising through VDD/2 (second rising data edge); tpf: falling.
* idd: average comparator supply current over the 6 data bits (bits 2..7, from 2 to 8 bit times: three
* whole periods of the alternation) plus its share of the bias block (bias block total / 4, from its
* own supply source; includes the 10 uA this ibias pin draws).
* Issue 17: idd was averaged from 2 bit times to TSTOP, which the flow sets 1 bit + 30 ns past the last
* symbol: the window ran 55 ns (40 Mbit/s) to 130 ns (10 Mbit/s) into the quiet Data_0 tail after
* the alternation (about 143 uA at tt against 183 uA while alternating) and read idd 3..11 uA (up to
* 6 %) low; found by the independent cross-check (the charge integral of the same stimulus, xcheck_wave.spice).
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
option noinit
* max step 0.2 ns (CI budget): against 0.05 ns the delays move < 15 ps and idd < 0.1 uA
* (extracted netlist, tt: tpr 7.768 vs 7.756 ns, tpf 7.346 vs 7.341 ns, idd 196.34 vs 196.28 uA)
tran 0.2n @TSTOP@
let vbus = v(bp) - v(bm)
wrdata @WRDATA@ vbus v(out)
meas tran tpr trig vbus val=0 rise=2 targ v(out) val={@VDD@/2} rise=2
meas tran tpf trig vbus val=0 fall=2 targ v(out) val={@VDD@/2} fall=2
let tpm = abs(tpr - tpf)
meas tran icomp avg i(vddc) from={2*@TBIT@} to={8*@TBIT@}
meas tran ibias avg i(vddb) from={2*@TBIT@} to={8*@TBIT@}
let idd = -icomp - ibias/4
let ibshare = -ibias/4
echo RESULT tpr $&tpr
echo RESULT tpf $&tpf
echo RESULT tpm $&tpm
echo RESULT idd $&idd
echo RESULT idd_bias_share $&ibshare
.endc
.end
