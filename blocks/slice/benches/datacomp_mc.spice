* slice data comparator (comparator 0, output c0) measured in place, under mismatch: Monte Carlo, one
* sample per seed of the flow's list (this deck: @MCSEEDS@). Per sample its two trip points by static
* DC sweeps of uBus at CM 2 V, as benches/datatrip.spice with nominal devices: up from -80 mV (c0
* rises at vup), down from +80 mV (c0 falls at vdn), 0.2 mV steps; each sweep continues from the
* previous point, so the decision stage's positive feedback holds its state until the trip.
*   offset = (vup + vdn)/2 (the trip-point centre), hyst = vup - vdn
* Why DC: a ramp reads each trip late by the comparator's regeneration delay at small overdrive times
* the rate. The former bench (a 0.1 mV/ns ramp, now benches/datacomp_mc_tran.spice for the clocked
* comparator B, which has no DC decision) read each trip 2.8 mV late in place: the centre kept
* (offset within 0.1 mV of the DC sweeps, sample by sample), the hysteresis 5.7 mV too large (e.g. the
* first five samples at tt: 40.2 39.9 35.0 46.0 38.2 mV against 34.6 34.0 29.2 40.4 32.6 mV static;
* found by the independent cross-check, issue 17; the ramp is now that cross-check).
* This is the check that catches a mis-sized input device or an opened hysteresis path of the
* data comparator inside the slice (issue 7). A trip outside +-80 mV (the mis-sized input device of
* the planted fault puts the up trip beyond +80 mV since comp_a's tail was doubled) is swept again
* over +-0.4 V in 1 mV steps, so such a sample gives its offset (a FAIL), not an unmeasured result.
* Non-physical DC point: in about 1 sample in 5000 Newton lands on a solution of the xhigh_po
* resistor's voltage-coefficient model (bias resistor node or level-shift node near 1.4e5 V, bias
* off), or a sweep passes through a spurious point (level shift below 0.1 V; benches/window_mc.spice
* says why). The sample is then drawn again (same seed, so the same mismatch) and measured by a slow
* ramp from power-up (source vr, 0 V in the DC sweeps; 0.05 mV/ns, after 0.5 us when the bias has
* started: each trip within ~1.7 mV of the DC trip, the NOTE line names the sample).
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
vu u ur -0.08
vr ur 0 pwl(0 0 0.4u 0 0.5u -0.08 3.7u 0.08 6.9u -0.08)
ebp bp 0 vol='@CM@ + v(u)/2'
ebm bm 0 vol='@CM@ - v(u)/2'
cl1 rdata 0 20f
cl2 ridle 0 20f
.control
set num_threads=1
* (each dc sweep makes a new plot: the measured values and the flag are kept in variables)
foreach s @MCSEEDS@
  setseed $s
  reset
  set bad = 0
  dc vu -0.08 0.08 0.0002
  let a0 = abs(v(xdut.xbias.a)[0]) + abs(v(xdut.bps)[0]) + abs(v(xdut.bms)[0])
  if a0 > 10
    set bad = 1
  else
    let nn = length(v(@C0@)) - 1
    let c0a = v(@C0@)[0]
    let c0b = v(@C0@)[nn]
    if c0a > @VDD@/2 or c0b < @VDD@/2
      echo NOTE sample seed $s: the up trip lies outside +-80 mV, swept again over +-0.4 V in 1 mV steps
      dc vu -0.4 0.4 0.001
    end
    meas dc vup find v(u) when v(@C0@)={@VDD@/2} rise=1
    set vupv = "$&vup"
    let sp = vecmin(v(bp) - v(xdut.bps))
    let sm = vecmin(v(bm) - v(xdut.bms))
    if sp < 0.1 or sm < 0.1
      set bad = 2
    end
    dc vu 0.08 -0.08 -0.0002
    let nn = length(v(@C0@)) - 1
    let c0a = v(@C0@)[0]
    let c0b = v(@C0@)[nn]
    if c0a < @VDD@/2 or c0b > @VDD@/2
      echo NOTE sample seed $s: the down trip lies outside +-80 mV, swept again over +-0.4 V in 1 mV steps
      dc vu 0.4 -0.4 -0.001
    end
    meas dc vdn find v(u) when v(@C0@)={@VDD@/2} fall=1
    set vdnv = "$&vdn"
    let sp = vecmin(v(bp) - v(xdut.bps))
    let sm = vecmin(v(bm) - v(xdut.bms))
    if sp < 0.1 or sm < 0.1
      set bad = 2
    end
  end
  if $bad > 0
    echo NOTE sample seed $s: non-physical DC point (case $bad: 1 at the start, 2 inside a sweep, level shift below 0.1 V), sample measured by a slow ramp from power-up
    setseed $s
    reset
    alter vu dc = 0
    tran 1n 6.9u uic
    meas tran vup find v(u) when v(@C0@)={@VDD@/2} rise=1 td=0.5u
    meas tran vdn find v(u) when v(@C0@)={@VDD@/2} fall=1 td=3.7u
    set vupv = "$&vup"
    set vdnv = "$&vdn"
    alter vu dc = -0.08
  end
  let offset = ($vupv + $vdnv)/2
  let hyst = $vupv - $vdnv
  echo RESULT offset $&offset
  echo RESULT hyst $&hyst
  destroy all
end
.endc
.end
