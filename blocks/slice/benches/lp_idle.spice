* slice low-power idle: start in Data_0 (BP = 1.7 V, BM = 2.3 V: Rdata = 0, Ridle = 0), then both
* lines fall to 0 V (20 ns) and stay there 1.2 us. Paper 001 Table 3: Idle_LP -> Rdata = 1, Ridle = 1.
*   lp_idle = 1 when both outputs are above VDD/2 at the end, else 0
*   (rdata_end, ridle_end: the output levels, V)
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
vbp bp 0 pwl(0 1.7 0.6u 1.7 0.62u 0)
vbm bm 0 pwl(0 2.3 0.6u 2.3 0.62u 0)
cl1 rdata 0 20f
cl2 ridle 0 20f
.control
tran 0.2n 1.8u
meas tran rd0 find v(rdata) at=0.55u
meas tran ri0 find v(ridle) at=0.55u
meas tran rdata_end find v(rdata) at=1.8u
meas tran ridle_end find v(ridle) at=1.8u
let lp = (rdata_end gt @VDD@/2) and (ridle_end gt @VDD@/2) and (rd0 lt @VDD@/2) and (ri0 lt @VDD@/2)
echo RESULT lp_idle $&lp
echo RESULT rdata_end $&rdata_end
echo RESULT ridle_end $&ridle_end
.endc
.end
