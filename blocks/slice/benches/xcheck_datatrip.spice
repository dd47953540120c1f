* slice cross-check (issue 17) of the datatrip bench (the data comparator's trips by static DC
* sweeps, nominal devices): a transient ramp of uBus at CM 2 V, read by the flow's own trip finder
* (decode xtrip / xtrips: the ramp's value where c0 crosses VDD/2 rising, then falling). Slow (DRATE
* mV/ns) only where a trip may lie: -40 mV for 0.1 us (c0 low), fast to +5 mV, +5 -> +35 mV slowly
* (c0 rises: vup), fast to -5 mV, -5 -> -35 mV slowly (c0 falls: vdn). A ramp reads each trip late
* by the decision stage's regeneration delay times the rate (the tolerance in block.tcl).
* Columns: 1 uBus, 2 c0.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.option method=gear rshunt=1e12 @SOLVER@
.temp @TEMP@
.param vdd=@VDD@ rr={@DRATE@*1e6}
.param ts={0.03/rr}
vdd vdd 0 {vdd}
.include "@BLOCKDIR@/benches/dut_@LEVEL@_@TOPO@.inc"
vu u 0 pwl(0 -0.04 0.1e-6 -0.04 0.15e-6 0.005 {0.15e-6+ts} 0.035 {0.2e-6+ts} -0.005 {0.2e-6+2*ts} -0.035)
ebp bp 0 vol='@CM@ + v(u)/2'
ebm bm 0 vol='@CM@ - v(u)/2'
cl1 rdata 0 20f
cl2 ridle 0 20f
.control
set num_threads=1
let tend = 0.2e-6 + 2*0.03/(@DRATE@*1e6)
tran 1n $&tend
wrdata @WRDATA@ v(u) v(@C0@)
echo RESULT written 1
.endc
.end
