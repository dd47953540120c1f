* transceiver bus eye (issue 24; a plot only, at tt/27/3.3): node A sends PATTERN (tests/cases/
* trx_eye_40.pat: Idle, 64 bits of PRBS7, Idle) at RATE into RLOAD || CLOAD between bp and bm and 10 pF
* per line to ground, inputs from @TXSTIM@ as prbs.spice. wrdata: 1 uBus, 2 TxEN (the eye is folded
* while TxEN is low), then Rdata and Ridle.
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
rload bp bm @RLOAD@
cload bp bm @CLOAD@
cbp bp 0 10p
cbm bm 0 10p
cl1 rdata 0 20f
cl2 ridle 0 20f
.control
set num_threads=1
option rshunt=1e12 reltol=3e-4
optran 0 0 0 100n 40u 10u
tran 0.1n @TSTOP@ 0 0.5n
let ub = v(bp) - v(bm)
wrdata @WRDATA@ ub v(txen) v(rdata) v(ridle)
* the eye's opening: the smallest |uBus| at the bit centres of the data bits 5..67 (the first left out)
let tb = @TBIT@
let k = 5
let op = 100
while k < 68
  let tc = (k + 0.5) * tb
  meas tran uc find ub at=$&tc
  if abs(uc) < op
    let op = abs(uc)
  end
  let k = k + 1
end
echo RESULT eye_open $&op
.endc
.end
