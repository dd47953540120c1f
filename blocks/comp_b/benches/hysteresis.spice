* comp_b hysteresis and trip points: slow differential triangle around CM
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@ROOT@/blocks/bias/bias.spice"
.temp @TEMP@
.param vdd=@VDD@ vcm=@CM@ tclk=2.5n
Vdd vdd 0 {vdd}
Xb vdd 0 ib ib1 ib2 ib3 bias
Vd1 ib1 0 1.0
Vd2 ib2 0 1.0
Vd3 ib3 0 1.0
Vclk clk 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
* triangle: -45 mV -> +45 mV -> -45 mV, 0.25 mV/ns (sampling + latency error about +1.5 mV on the hysteresis)
Vd vd 0 pwl(0 -0.045 0.02u -0.045 0.38u 0.045 0.40u 0.045 0.76u -0.045)
Bp inp 0 v = {vcm} + v(vd)/2
Bm inn 0 v = {vcm} - v(vd)/2
Xdut inp inn out vdd 0 ib clk comp_b
Cl out 0 20f
.control
tran 0.2n 0.76u
meas tran vup find v(vd) when v(out)={@VDD@/2} rise=1 td=0.02u
meas tran vdn find v(vd) when v(out)={@VDD@/2} fall=1 td=0.38u
let hyst = vup - vdn
let vos = (vup + vdn)/2
echo RESULT trip_up $&vup
echo RESULT trip_dn $&vdn
echo RESULT hysteresis $&hyst
echo RESULT offset $&vos
.endc
.end
