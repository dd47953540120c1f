* comp_b hysteresis and trip points: slow differential triangle around CM
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@ROOT@/blocks/bias/bias.spice"
.temp @TEMP@
.param vdd=@VDD@ vcm=@CM@ tclk=3.125n
Vdd vdd 0 {vdd}
Xb vdd 0 ib ib1 ib2 ib3 bias
Vd1 ib1 0 1.0
Vd2 ib2 0 1.0
Vd3 ib3 0 1.0
Vclk clk 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
* ramps at 0.5 mV/ns: 10 ns at -80 mV (defines the state), jump to 0, ramp to +80 mV; 10 ns hold, jump to 0,
* ramp to -80 mV (range for the extracted cell: its trips lie near +50 / -35 mV) (the trips lie at offset +- Vh/2, |offset| < ~15 mV and Vh/2 > 10 mV, never inside +-0 jumps). The sampling clock is a grid of 3.125 ns: each trip is
* seen up to one clock period plus the latency (~2..4 ns) late, i.e. 1..3 mV beyond the true trip point
* in the ramp direction; both trips are late in opposite directions, so the measured hysteresis is the
* true one plus ~2..6 mV (the offset, their centre, is unaffected). This is the hysteresis a slow bus edge sees.
Vd vd 0 pwl(0 -0.08 10n -0.08 10.2n 0 170.2n 0.08 180n 0.08 180.2n 0 340.2n -0.08)
Bp inp 0 v = {vcm} + v(vd)/2
Bm inn 0 v = {vcm} - v(vd)/2
Xdut inp inn out vdd 0 ib clk comp_b
Cl out 0 20f
* Gear integration: with the default trapezoidal rule the latch's regeneration and the abrupt
* stimulus steps ended in 'timestep too small' in 27 of 900 full-grid Monte Carlo chunks (and one
* delay run); with gear none, 2-3x faster, offsets within 0.03 mV of the runs that did converge.
.option method=gear
.control
* one thread per ngspice (the kit models would otherwise start 2 OpenMP threads; CI runs -j 2 on 2 cores)
set num_threads=1
tran 0.2n 340.2n
meas tran vup find v(vd) when v(out)={@VDD@/2} rise=1 td=10n
meas tran vdn find v(vd) when v(out)={@VDD@/2} fall=1 td=180n
let hyst = vup - vdn
let vos = (vup + vdn)/2
echo RESULT trip_up $&vup
echo RESULT trip_dn $&vdn
echo RESULT hysteresis $&hyst
echo RESULT offset $&vos
.endc
.end
