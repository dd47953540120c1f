* slice window thresholds, static: DC sweeps of uBus = BP - BM at CM 2 V (ideal sources).
*   udata1 : uBus where comparator 1 (upper window edge) trips, uBus swept up 0 -> +400 mV
*   iwp    : uBus where comparator 1 releases, swept back +400 -> 0 mV
*   udata0 : uBus where comparator 2 (lower window edge) trips, swept down 0 -> -400 mV
*   iwn    : |uBus| where comparator 2 releases, swept back -400 -> 0 mV
* Read at the comparator outputs (xdut.c1, xdut.c2): Ridle follows them only after the glitch filter.
* Why DC: the rows are static thresholds (the delay rows hold the dynamics). A DC sweep follows the
* comparator's hysteresis branch from point to point, so it gives both trip points. A transient ramp
* reads each trip late by the comparator's regeneration delay at small overdrive (~35 ns) times the
* ramp rate. Measured on the schematic slice (topology A), udata1 / iwp:
*   ff/-40/3.63: DC 272.3 / 242.3 mV, ramp 0.05 mV/ns 273.6 / 240.7, ramp 0.4 mV/ns 278.6 / 235.7
*   ss/125/2.97: DC 226.3 / 180.8 mV, ramp 0.05 mV/ns 228.2 / 178.7, ramp 0.4 mV/ns 234.6 / 172.1
* i.e. the ramp converges on the DC point as it slows (0.5 mV steps here). The clocked comparator B
* has no DC decision: its slice uses benches/window_tran.spice (slow transient ramp).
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
vu u 0 0
ebp bp 0 vol='@CM@ + v(u)/2'
ebm bm 0 vol='@CM@ - v(u)/2'
cl1 rdata 0 20f
cl2 ridle 0 20f
.control
set num_threads=1
dc vu 0 0.4 0.0005
meas dc udata1 find v(u) when v(@C1@)={@VDD@/2} rise=1
echo RESULT udata1 $&udata1
let sp = vecmin(v(bp) - v(xdut.bps))
let sm = vecmin(v(bm) - v(xdut.bms))
if sp < 0.1 or sm < 0.1
  echo Error: spurious DC point in a sweep (level shift below 0.1 V; window_mc.spice says why)
end
dc vu 0.4 0 -0.0005
meas dc iwp find v(u) when v(@C1@)={@VDD@/2} fall=1
echo RESULT iwp $&iwp
let sp = vecmin(v(bp) - v(xdut.bps))
let sm = vecmin(v(bm) - v(xdut.bms))
if sp < 0.1 or sm < 0.1
  echo Error: spurious DC point in a sweep (level shift below 0.1 V; window_mc.spice says why)
end
dc vu 0 -0.4 -0.0005
meas dc udata0 find v(u) when v(@C2@)={@VDD@/2} fall=1
echo RESULT udata0 $&udata0
let sp = vecmin(v(bp) - v(xdut.bps))
let sm = vecmin(v(bm) - v(xdut.bms))
if sp < 0.1 or sm < 0.1
  echo Error: spurious DC point in a sweep (level shift below 0.1 V; window_mc.spice says why)
end
dc vu -0.4 0 0.0005
meas dc iwn find v(u) when v(@C2@)={@VDD@/2} rise=1
let iwn = -iwn
echo RESULT iwn $&iwn
let sp = vecmin(v(bp) - v(xdut.bps))
let sm = vecmin(v(bm) - v(xdut.bms))
if sp < 0.1 or sm < 0.1
  echo Error: spurious DC point in a sweep (level shift below 0.1 V; window_mc.spice says why)
end
.endc
.end
