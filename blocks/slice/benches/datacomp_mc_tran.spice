* slice data comparator (comparator 0, output xdut.c0) measured in place, under mismatch, by a ramp:
* for the clocked comparator B (no DC decision); A and C use benches/datacomp_mc.spice (static DC
* sweeps per sample). The ramp reads each trip late by the comparator's delay times the rate: the
* offset (the centre) keeps, the hysteresis reads too large (comparator A in place: 2.8 mV per trip,
* hysteresis +5.7 mV at 0.1 mV/ns; found by the independent cross-check, issue 17).
* Monte Carlo, one sample per seed of the flow's list (this deck: @MCSEEDS@). Per sample a slow triangle of uBus at CM 2 V,
* held at -80 mV (c0 settles low), then -80 -> +80 -> -80 mV (0.1 mV/ns).
*   vup / vdn : uBus at which c0 rises / falls
*   offset = (vup + vdn)/2 (the trip-point centre), hyst = vup - vdn
* This is the check that catches a mis-sized input device or an opened hysteresis path of the
* data comparator inside the slice (issue 7).
.lib "@LIB@" @CORNER@
.include "@DUT@"
* rshunt: 1e12 ohm from every node to ground (2 pA at 2 V), a simulator aid: without it the operating
* point starts with 'singular matrix' at an internal node of the level shift's series xhigh_po
* resistors (recovered by gmin stepping, same results within 20 nV; seen in 1 of 3 datacomp chunks)
.option method=gear rshunt=1e12 @SOLVER@
.temp @TEMP@
.param vdd=@VDD@
vdd vdd 0 {vdd}
.include "@BLOCKDIR@/benches/dut_@LEVEL@_@TOPO@.inc"
vu u 0 pwl(0 -0.08 0.2u -0.08 1.8u 0.08 3.4u -0.08)
ebp bp 0 vol='@CM@ + v(u)/2'
ebm bm 0 vol='@CM@ - v(u)/2'
cl1 rdata 0 20f
cl2 ridle 0 20f
* Non-physical DC point: in about 1 sample in 5000 Newton lands on a solution of the xhigh_po
* resistor's voltage-coefficient model with the bias resistor node (or the level-shift node) near 1.4e5 V (bias off). The
* sample is then drawn again (same seed, so the same mismatch) and run from power-up (uic), and the
* trip points are searched only after the bias has started (tests/mc.test checks this path).
.control
foreach s @MCSEEDS@
  setseed $s
  reset
  tran 1n 3.4u
  * Early stop: with the clocked comparators (slice B) one sample of 30 stopped on 'timestep too
  * small' (at a logic node of the core, session 5): the same sample is run again with 0.2 ns
  * steps; RETRY tells the flow that the abort lines above belong to the run being redone
  let tl = time[length(time)-1]
  if tl < 3.399u
    echo RETRY sample seed $s: transient stopped at $&tl s, re-run with 0.2 ns steps
    setseed $s
    reset
    tran 0.2n 3.4u
  end
  let td = 0.2u
  let a0 = abs(v(xdut.xbias.a)[0]) + abs(v(xdut.bps)[0]) + abs(v(xdut.bms)[0])
  if a0 > 10
    echo NOTE sample seed $s: non-physical DC point (bias/level-shift nodes), sample re-run from power-up
    setseed $s
    reset
    tran 1n 3.4u uic
    let td = 0.4u
  end
  * each trip on its own ramp (td = the ramp's start; the first one after the bias has started): the
  * clocked comparator's output settles from an undefined latch state in the first clock periods,
  * and a search from t = 0 read that edge at -80 mV (slice B: offset -17.5 mV, hysteresis 115 mV)
  meas tran vup find v(u) when v(@C0@)={@VDD@/2} rise=1 td=$&td
  meas tran vdn find v(u) when v(@C0@)={@VDD@/2} fall=1 td=1.8u
  let offset = (vup + vdn)/2
  let hyst = vup - vdn
  echo RESULT offset $&offset
  echo RESULT hyst $&hyst
  destroy all
end
.endc
.end
