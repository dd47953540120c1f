* slice window thresholds under mismatch, static (Monte Carlo, one sample per seed of the flow's
* list; this deck: @MCSEEDS@). Per sample the four DC sweeps of benches/window.spice (why DC and
* its agreement with slow ramps: there); results as there. The clocked comparator B has no DC
* decision: its slice uses window_mc_tran.spice.
* Non-physical DC point: in about 1 sample in 5000 Newton lands on a solution of the xhigh_po
* resistor's voltage-coefficient model (bias resistor node near 1.4e5 V, bias off). A DC sweep
* starts from that point, so the sample is then drawn again (same seed, so the same mismatch) and
* measured by a slow transient ramp from power-up (0.05 mV/ns, within ~2 mV of the DC trips,
* searched after 1 us when the bias has started): source vr, which is 0 V in the DC sweeps.
* The same fallback when a sweep passes through a spurious point: in 1 of 600 full-grid samples
* (ss/125/2.97, seed 424200145) the sweep found, at one step only, a solution with a level shift
* of 15 mV (e = 0.13 V: the shift loop's nodes at a point that breaks KCL at MNa's drain, reached
* after 'singular matrix' at an xhigh_po internal node and gmin stepping); udata0 read -26 mV there.
* Each sweep's smallest shift of both lines is checked (physical: > 0.17 V at CM 2 V).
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
vu u ur 0
vr ur 0 pwl(0 0 1u 0 9u 0.4 17u 0 25u -0.4 33u 0)
ebp bp 0 vol='@CM@ + v(u)/2'
ebm bm 0 vol='@CM@ - v(u)/2'
cl1 rdata 0 20f
cl2 ridle 0 20f
.control
set num_threads=1
* (each dc sweep makes a new plot: the measured values and the flag are kept in variables; a trip a
* sweep does not find (9, the value set before its meas) marks the sample non-physical as well: the
* slow ramp from power-up measures it (a RETRY line: the flow drops the failed meas's error lines
* before it), instead of an 'Error: no such variable' for the whole chunk; seed 424200126 at
* ss_rh/125/2.97 did that in the full run of session 7)
foreach s @MCSEEDS@
  setseed $s
  reset
  set bad = 0
  dc vu 0 0.4 0.0005
  let a0 = abs(v(xdut.xbias.a)[0]) + abs(v(xdut.bps)[0]) + abs(v(xdut.bms)[0])
  if a0 > 10
    set bad = 1
  else
    let udata1 = 9
    meas dc udata1 find v(u) when v(@C1@)={@VDD@/2} rise=1
    if udata1 > 1
      set bad = 2
    end
    set udata1 = "$&udata1"
    let sp = vecmin(v(bp) - v(xdut.bps))
    let sm = vecmin(v(bm) - v(xdut.bms))
    if sp < 0.1 or sm < 0.1
      set bad = 2
    end
    dc vu 0.4 0 -0.0005
    let iwp = 9
    meas dc iwp find v(u) when v(@C1@)={@VDD@/2} fall=1
    if iwp > 1
      set bad = 2
    end
    set iwp = "$&iwp"
    let sp = vecmin(v(bp) - v(xdut.bps))
    let sm = vecmin(v(bm) - v(xdut.bms))
    if sp < 0.1 or sm < 0.1
      set bad = 2
    end
    dc vu 0 -0.4 -0.0005
    let udata0 = 9
    meas dc udata0 find v(u) when v(@C2@)={@VDD@/2} fall=1
    if udata0 > 1
      set bad = 2
    end
    set udata0 = "$&udata0"
    let sp = vecmin(v(bp) - v(xdut.bps))
    let sm = vecmin(v(bm) - v(xdut.bms))
    if sp < 0.1 or sm < 0.1
      set bad = 2
    end
    dc vu -0.4 0 0.0005
    let iwn = 9
    meas dc iwn find v(u) when v(@C2@)={@VDD@/2} rise=1
    if iwn > 1
      set bad = 2
    end
    set iwn = "$&iwn"
    let sp = vecmin(v(bp) - v(xdut.bps))
    let sm = vecmin(v(bm) - v(xdut.bms))
    if sp < 0.1 or sm < 0.1
      set bad = 2
    end
  end
  if $bad > 0
    echo RETRY sample seed $s: non-physical DC point (case $bad: 1 at the start, 2 inside a sweep, level shift below 0.1 V, or a trip not found), sample measured by a slow ramp from power-up
    setseed $s
    reset
    tran 2n 33u uic
    meas tran udata1 find v(u) when v(@C1@)={@VDD@/2} rise=1 td=1u
    meas tran iwp    find v(u) when v(@C1@)={@VDD@/2} fall=1 td=1u
    meas tran udata0 find v(u) when v(@C2@)={@VDD@/2} fall=1 td=1u
    meas tran iwn    find v(u) when v(@C2@)={@VDD@/2} rise=1 td=1u
    set udata1 = "$&udata1"
    set iwp = "$&iwp"
    set udata0 = "$&udata0"
    set iwn = "$&iwn"
  end
  echo RESULT udata1 $udata1
  echo RESULT udata0 $udata0
  echo RESULT iwp $iwp
  let iwnp = -$iwn
  echo RESULT iwn $&iwnp
  destroy all
end
.endc
.end
