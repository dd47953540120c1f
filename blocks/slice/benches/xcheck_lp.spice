* slice cross-check (issue 17) of the lp bench (low-power idle by a transient: Data_0, then both
* lines to 0 V, outputs read 1.2 us later): the same two bus states as static DC operating points,
* the outputs read as levels. Data_0 (BP = 1.7 V, BM = 2.3 V): Rdata and Ridle low; low-power Idle
* (BP = BM = 0 V): Rdata and Ridle high.
*   lp_idle_dc = 1 when all four levels are on their side of VDD/2, else 0
*   rdata_dc, ridle_dc: the output levels in low-power Idle, V
.lib "@LIB@" @CORNER@
.include "@DUT@"
.option method=gear rshunt=1e12 @SOLVER@
.temp @TEMP@
.param vdd=@VDD@
vdd vdd 0 {vdd}
.include "@BLOCKDIR@/benches/dut_@LEVEL@_@TOPO@.inc"
vbp bp 0 1.7
vbm bm 0 2.3
cl1 rdata 0 20f
cl2 ridle 0 20f
.control
set num_threads=1
op
let rd0 = v(rdata)
let ri0 = v(ridle)
set rd0v = $&rd0
set ri0v = $&ri0
alter vbp dc = 0
alter vbm dc = 0
op
let rdata_dc = v(rdata)
let ridle_dc = v(ridle)
let lp = (rdata_dc gt @VDD@/2) and (ridle_dc gt @VDD@/2) and ($rd0v lt @VDD@/2) and ($ri0v lt @VDD@/2)
echo RESULT lp_idle_dc $&lp
echo RESULT rdata_dc $&rdata_dc
echo RESULT ridle_dc $&ridle_dc
echo RESULT rdata_data0_dc $rd0v
echo RESULT ridle_data0_dc $ri0v
.endc
.end
