* slice data comparator (comparator 0, output c0) in place, nominal devices: its two trip points by DC
* sweeps of uBus at CM 2 V, up from -80 mV (c0 rises at vup) and down from +80 mV (c0 falls at vdn);
* each sweep continues from the previous point, so the decision stage's positive feedback holds its
* state until the trip, as on a slow ramp, without a ramp's delay error (0.2 mV steps).
*   hyst = vup - vdn ; centre = (vup + vdn)/2 (the systematic part of the offset)
* Runs on the grid at both levels (the Monte Carlo benches datacomp and window_mc do not run extracted).
.lib "@LIB@" @CORNER@
.include "@DUT@"
.option method=gear rshunt=1e12 @SOLVER@
.temp @TEMP@
.param vdd=@VDD@
vdd vdd 0 {vdd}
.include "@BLOCKDIR@/benches/dut_@LEVEL@_@TOPO@.inc"
vu u 0 -0.08
ebp bp 0 vol='@CM@ + v(u)/2'
ebm bm 0 vol='@CM@ - v(u)/2'
cl1 rdata 0 20f
cl2 ridle 0 20f
.control
dc vu -0.08 0.08 0.0002
meas dc vup find v(u) when v(@C0@)={@VDD@/2} rise=1
* kept as a control variable (the next sweep opens a new plot)
set vupv = $&vup
let sp = vecmin(v(bp) - v(xdut.bps))
let sm = vecmin(v(bm) - v(xdut.bms))
if sp < 0.1 or sm < 0.1
  echo Error: spurious DC point in a sweep (level shift below 0.1 V; window_mc.spice says why)
end
dc vu 0.08 -0.08 -0.0002
meas dc vdn find v(u) when v(@C0@)={@VDD@/2} fall=1
let sp = vecmin(v(bp) - v(xdut.bps))
let sm = vecmin(v(bm) - v(xdut.bms))
if sp < 0.1 or sm < 0.1
  echo Error: spurious DC point in a sweep (level shift below 0.1 V; window_mc.spice says why)
end
let hyst = $vupv - vdn
let centre = ($vupv + vdn)/2
echo RESULT vup $vupv
echo RESULT vdn $&vdn
echo RESULT hyst $&hyst
echo RESULT centre $&centre
.endc
.end
