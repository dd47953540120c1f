* transceiver PRBS at a second node (issue 24): node B's receiver slice on the same bus reads node
* A's burst (node B's own transmitter is off the bus here: its slice is the second node's load).
* As prbs.spice (the loopback): node A's transceiver (Tx, regulator, bandgap, receiver slice)
* drives the bus RLOAD || CLOAD between bp and bm, ~10 pF from each line to ground (pads, the other
* nodes' inputs: docs/hand-analysis.md section 11), and its own receiver reads it back. The controller's
* TxD, TxEN (active low) and Idle_LP request come from the pattern (PATTERN: Idle -> Data -> Idle ->
* Idle_LP -> Data -> Idle) at RATE with edges TXEDGE as ideal PWL sources (@TXSTIM@, flow/lib/bus.tcl).
* Node B's Rdata and Ridle are written first, for the flow's decoder (-decode prbs -> trx_bit_errors).
* The operating point: every source ramped from 0 over 10 us (ngspice optran), as the Tx's benches do
* (the bandgap's start-up); the run starts in Idle. Steps of at most 1 ns at ngspice's default reltol:
* the decoder reads each bit at one instant, mid-bit within the delay budget, where Rdata and Ridle
* have settled (the delays, 8..20 ns, are measured by tran.spice at 0.5 ns steps and reltol 3e-4; the
* 0.5 ns / 3e-4 run decoded the same bits at tt, 1.7x slower).
.lib "@LIB@" @CORNER@
.include "@DUT_BANDGAP@"
.include "@DUT_REGULATOR@"
.include "@DUT_TX@"
.include "@DUT_SLICE@"
.include "@DUT@"
.include "@TXSTIM@"
.temp @TEMP@
* the linear solver: ngspice's Sparse 1.3 for the schematic, KLU for the extracted netlist (block.tcl
* -levelvars; the slice's extracted PRBS ran 1.6x faster with KLU, edges within 0.1 ns)
.option @SOLVER@
vdd vdd 0 dc @VDD@
vss vss 0 0
xdut vdd vss txd txen lpreq rdata ridle bp bm transceiver
* node B: a receiver slice of the second node on the same lines
xb bp bm rdatab ridleb vdd vss slice
rload bp bm @RLOAD@
cload bp bm @CLOAD@
cbp bp 0 10p
cbm bm 0 10p
* the controller's inputs (~20 fF each)
cl1 rdata 0 20f
cl2 ridle 0 20f
clb1 rdatab 0 20f
clb2 ridleb 0 20f
.control
set num_threads=1
option rshunt=1e12
optran 0 0 0 100n 40u 10u
tran 0.1n @TSTOP@ 0 1n
let ub = v(bp) - v(bm)
let idd = -i(vdd)
wrdata @WRDATA@ v(rdatab) v(ridleb) v(txd) ub v(txen) v(lpreq) idd v(rdata) v(ridle)
* the supply current in Idle_LP over the pattern's Idle_LP bits LP0..LP1 (the first left out: the
* lines' discharge): a result for the run's record (bench tran gives the report idd_lp)
let t0 = @LP0@ * @TBIT@
let t1 = @LP1@ * @TBIT@
meas tran idd_lp avg idd from=$&t0 to=$&t1
echo RESULT idd_lp $&idd_lp
.endc
.end
