* slice window thresholds under mismatch (Monte Carlo, one sample per seed of
* the flow's list; this deck: @MCSEEDS@):
* faster ramp than benches/window_tran.spice (0.7 mV/ns; the trips read late by the comparator delay,
* ~12 mV at this rate, see window.spice), uBus 0 -> +350 -> 0 -> -350 -> 0 mV at CM 2 V. For the
* clocked comparator B only (no DC decision); A and C use window_mc.spice (DC). Results as in window.spice.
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
vu u 0 pwl(0 0 0.1u 0 0.6u 0.35 1.1u 0 1.6u -0.35 2.1u 0)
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
  tran 0.5n 2.1u
  let td = 0.1u
  let a0 = abs(v(xdut.xbias.a)[0]) + abs(v(xdut.bps)[0]) + abs(v(xdut.bms)[0])
  if a0 > 10
    echo NOTE sample seed $s: non-physical DC point (bias/level-shift nodes), sample re-run from power-up
    setseed $s
    reset
    tran 0.5n 2.1u uic
    let td = 0.3u
  end
  * each trip on its own ramp (td = the ramp's start; the first one after the bias has started):
  * the latch outputs settle from an undefined state in the first clock periods, and a search from
  * t = 0 read that edge at uBus = 0 (idle window 0 mV in 30 of 60 reads, session 5)
  meas tran udata1 find v(u) when v(@C1@)={@VDD@/2} rise=1 td=$&td
  meas tran iwp    find v(u) when v(@C1@)={@VDD@/2} fall=1 td=0.6u
  meas tran udata0 find v(u) when v(@C2@)={@VDD@/2} fall=1 td=1.1u
  meas tran iwn    find v(u) when v(@C2@)={@VDD@/2} rise=1 td=1.6u
  let iwn = -iwn
  echo RESULT udata1 $&udata1
  echo RESULT udata0 $&udata0
  echo RESULT iwp $&iwp
  echo RESULT iwn $&iwn
  destroy all
end
.endc
.end
