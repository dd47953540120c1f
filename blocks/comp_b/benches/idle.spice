* comp_b low-power idle (BP = BM = 0 V): the output must stay at a rail (it holds the last decision:
* the hysteresis current keeps the preamplifier unbalanced while the input pair is cut off).
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@ROOT@/blocks/bias/bias.spice"
.include "@BUS@"
.temp @TEMP@
.param vdd=@VDD@ tclk=2.5n
Vdd vdd 0 {vdd}
Xb vdd 0 ib ib1 ib2 ib3 bias
Vd1 ib1 0 1.0
Vd2 ib2 0 1.0
Vd3 ib3 0 1.0
Vclk clk 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
Xdut bp bm out vdd 0 ib clk comp_b
Cl out 0 20f
.control
tran 0.1n @TSTOP@
let t4 = 4*@TBIT@
let t9 = 9*@TBIT@
let t13 = 13*@TBIT@
let t18 = 18*@TBIT@
meas tran a1min min v(out) from=$&t4 to=$&t9
meas tran a0max max v(out) from=$&t13 to=$&t18
echo RESULT idle_after1 $&a1min
echo RESULT idle_after0 $&a0max
.endc
.end
