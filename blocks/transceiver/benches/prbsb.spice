* transceiver PRBS at a second node (issue 24): node B's receiver slice on the same bus reads node
* A's burst (node B's own transmitter is off the bus here: its slice is the second node's load).
* As prbs.spice (the loopback): node A's transceiver (Tx, regulator, bandgap, receiver slice)
* drives the bus RLOAD || CLOAD between bp and bm, ~10 pF from each line to ground (pads, the other
* nodes' inputs: docs/hand-analysis.md section 11), and its own receiver reads it back. The controller's
* TxD, TxEN (active low) and Idle_LP request come from the pattern (PATTERN: Idle -> Data -> Idle ->
* Idle_LP -> Data -> Idle) at RATE with edges TXEDGE as ideal PWL sources (@TXSTIM@, flow/lib/bus.tcl).
* Node B's Rdata and Ridle are written first, for the flow's decoder (-decode prbs -> trx_bit_errors).
* The run starts in the powered-up Idle (the start: control section). Steps of at most 1 ns at
* ngspice's default reltol: the decoder reads each bit at one instant, mid-bit within the delay
* budget, where Rdata and Ridle have settled (the delays, 8..20 ns, are measured by tran.spice at
* 0.5 ns steps and reltol 3e-4; the 0.5 ns / 3e-4 run decoded the same bits at tt, 1.7x slower).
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
* The start (issue 30; hand-sizing.md section 10): the operating point by Newton from the all-zero
* guess, then gmin stepping, then source stepping (optran 1 1 1: each begins with a new factorization,
* its pivots chosen anew); the power-up transient (every source ramped from 0 over 10 us) only if all
* fail. The power-up alone (optran 0 0 0, until issue 30) is one transient from the unpowered circuit
* whose pivot order KLU keeps through the ramp: on the extracted netlist it blew up at some corners
* (ff_rl/-40/3.63: every node at MV, 'timestep too small') and did not end at another. Any start may
* also land on a false root of the kit's xhigh_po model (its resistance falls to zero at ~100 V across
* a resistor and is negative beyond): nodes at absurd voltages, whose current leaves through the
* shunts (option rshunt) instead of vss. So the start is held to the powered-up Idle: Rdata and Ridle
* high, both lines inside the receiver's common-mode range 1.5..2.5 V (the regulator's 2 V through the
* idle switches, not 0 V as with the bandgap off), and the supply current returning through vss
* (|i(vdd) + i(vss)| < 1 uA; the shunts carry 12..49 nA); any other start is redone from the power-up
* (RETRY line), and a redone start that is no Idle either is an error, never a result.
optran 1 1 1 100n 40u 10u
tran 0.1n @TSTOP@ 0 1n
let rd0 = v(rdata)[0]
let ri0 = v(ridle)[0]
let bp0 = v(bp)[0]
let bm0 = v(bm)[0]
let ish0 = abs(i(vdd)[0] + i(vss)[0])
let bad0 = rd0 lt @VDD@/2 or ri0 lt @VDD@/2 or bp0 lt 1.5 or bp0 gt 2.5 or bm0 lt 1.5 or bm0 gt 2.5 or ish0 gt 1u
if bad0
  echo RETRY start: Rdata $&rd0 Ridle $&ri0 bp $&bp0 bm $&bm0 V and supply current not through vss $&ish0 A is no powered-up Idle: the power-up instead
  optran 0 0 0 100n 40u 10u
  tran 0.1n @TSTOP@ 0 1n
  let rd1 = v(rdata)[0]
  let ri1 = v(ridle)[0]
  let bp1 = v(bp)[0]
  let bm1 = v(bm)[0]
  let ish1 = abs(i(vdd)[0] + i(vss)[0])
  let bad1 = rd1 lt @VDD@/2 or ri1 lt @VDD@/2 or bp1 lt 1.5 or bp1 gt 2.5 or bm1 lt 1.5 or bm1 gt 2.5 or ish1 gt 1u
  if bad1
    echo Error: no powered-up Idle at the start: Rdata $&rd1 Ridle $&ri1 bp $&bp1 bm $&bm1 V and supply current not through vss $&ish1 A
  end
end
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
