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
* The start (issues 30, 41; hand-sizing.md section 10): the operating point by source stepping, a DC
* power-up (optran 0 0 1: every source raised from 0 in steps, each step's solution the next one's
* guess: a path from the unpowered circuit that stays at physical voltages), and the power-up
* transient (every source ramped from 0 over 10 us, 40 us in all) only when the stepping fails. Not
* Newton from the all-zero guess nor gmin stepping first: on the extracted netlist their iterates
* reach the kit's xhigh_po model beyond ~107 V across a piece, where its resistance falls to zero and
* below, and gmin stepping then ends on such a false root (the level shift's output at 169 kV, both
* lines at -0.83 V; or bp at 4.37 V with mA through the node shunts): at ff_rl/-40 C/3.63 V 8 of 12
* starts with 45 ohm, on 5 of 6 extractions (issue 41). The start is held to the powered-up Idle: Rdata and Ridle
* high and both lines inside the receiver's common-mode range 1.5..2.5 V at the start, and the
* supply current returning through vss: |i(vdd) + i(vss)| averaged over 50..90 ns, before the first
* stimulus edge, < 1 uA (a false root's current leaves through the node shunts, option rshunt; a good
* start leaves ~30 nA there. Not at the start itself: the power-up transient's last 100 ns step
* leaves up to 21 uA of capacitor current there, < 0.4 uA 0.2 ns later; nor the largest value: the
* integration's own ripple reaches +-1 uA around the mean). Any other start is redone by gmin
* stepping (RETRY line; its false roots fail the same test), and a redone start that is no Idle
* either is an error, never a result. ngspice's iteration limit per source step stays at its
* default (itl2 = 50): with 200 a step's Newton iterations reached a false root (bp -0.86 V, 38 mA
* through the shunts) at 2 of 32 measured starts, with 50 at none of 60.
optran 0 0 1 100n 40u 10u
tran 0.1n @TSTOP@ 0 0.5n
let rd0 = v(rdata)[0]
let ri0 = v(ridle)[0]
let bp0 = v(bp)[0]
let bm0 = v(bm)[0]
let ishw0 = i(vdd) + i(vss)
meas tran ishm0 avg ishw0 from=50n to=90n
let ish0 = abs(ishm0)
let tend0 = vecmax(time)
let bad0 = rd0 lt @VDD@/2 or ri0 lt @VDD@/2 or bp0 lt 1.5 or bp0 gt 2.5 or bm0 lt 1.5 or bm0 gt 2.5 or ish0 gt 1u or tend0 lt 90n
if bad0
  echo RETRY start: Rdata $&rd0 Ridle $&ri0 bp $&bp0 bm $&bm0 V and supply current not through vss $&ish0 A (50..90 ns) is no powered-up Idle: gmin stepping instead
  optran 0 1 0 100n 40u 10u
  tran 0.1n @TSTOP@ 0 0.5n
  let rd1 = v(rdata)[0]
  let ri1 = v(ridle)[0]
  let bp1 = v(bp)[0]
  let bm1 = v(bm)[0]
  let ishw1 = i(vdd) + i(vss)
  meas tran ishm1 avg ishw1 from=50n to=90n
  let ish1 = abs(ishm1)
  let tend1 = vecmax(time)
  let bad1 = rd1 lt @VDD@/2 or ri1 lt @VDD@/2 or bp1 lt 1.5 or bp1 gt 2.5 or bm1 lt 1.5 or bm1 gt 2.5 or ish1 gt 1u or tend1 lt 90n
  if bad1
    echo Error: no powered-up Idle at the start: Rdata $&rd1 Ridle $&ri1 bp $&bp1 bm $&bm1 V and supply current not through vss $&ish1 A (50..90 ns)
  end
end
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
