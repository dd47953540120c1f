* slice cross-check (issue 17) of the window bench (static DC sweeps): the same four window edges
* on a slow transient ramp of uBus = BP - BM at CM 2 V, read by the flow's own trip finder
* (decode xtrip: the ramp's value where c1 / c2 cross VDD/2). Only the part of uBus where an edge
* may lie (the rows' 150..300 mV, with 10 mV to spare) is ramped slowly, at RRATE:
*   0 -> 140 mV fast, 140 -> 310 mV (c1 trips: udata1), 310 -> 140 mV (c1 releases: iwp),
*   -140 mV fast, -140 -> -310 mV (c2 trips: udata0), -310 -> -140 mV (c2 releases: iwn)
* A ramp reads each trip late by the comparator's regeneration delay times the ramp rate (the
* tolerance in block.tcl). Columns: 1 uBus, 2 -uBus, 3 c1, 4 c2.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.option method=gear rshunt=1e12 @SOLVER@
.temp @TEMP@
.param vdd=@VDD@ rr={@RRATE@*1e6}
* segment time of 170 mV at rr V/s
.param ts={0.17/rr}
vdd vdd 0 {vdd}
.include "@BLOCKDIR@/benches/dut_@LEVEL@_@TOPO@.inc"
vu u 0 pwl(0 0 0.1u 0 0.15u 0.14 {0.15e-6+ts} 0.31 {0.15e-6+2*ts} 0.14
+ {0.25e-6+2*ts} -0.14 {0.25e-6+3*ts} -0.31 {0.25e-6+4*ts} -0.14)
ebp bp 0 vol='@CM@ + v(u)/2'
ebm bm 0 vol='@CM@ - v(u)/2'
cl1 rdata 0 20f
cl2 ridle 0 20f
.control
set num_threads=1
let tend = 0.25e-6 + 4*0.17/(@RRATE@*1e6)
tran 1n $&tend
let nu = -v(u)
wrdata @WRDATA@ v(u) nu v(@C1@) v(@C2@)
echo RESULT written 1
.endc
.end
