* comp_c cross-check (issue 17) of the hysteresis bench (static DC sweeps): a slow triangle of
* uBus = v(inp)-v(inn) = 2*vdp, -40 -> +40 -> -40 mV at 0.004 mV/ns (20 us per slope, 5 ns max step:
* 0.02 mV of uBus per step), at CM @CM@ V. No meas: the waveforms go to the flow's own trip finder
* (decode xtrips / xtrip: the input at which out crosses VDD/2 rising, then falling).
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@ROOT@/blocks/bias/bias.spice"
.temp @TEMP@
.param vdd=@VDD@
vdd vdd 0 {vdd}
xb vdd 0 ib0 ib1 ib2 ib3 bias
xd1 ib1 ib1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xd3 ib3 ib3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
vcm cm 0 @CM@
vdp inp cm pwl(0 -0.02 0.2u -0.02 20.2u 0.02 40.2u -0.02)
edm inn cm inp cm -1
xdut inp inn out vdd 0 ib0 comp_c
cl out 0 50f
.control
set num_threads=1
tran 5n 40.2u
let vid = v(inp) - v(inn)
wrdata @WRDATA@ vid v(out)
echo RESULT written 1
.endc
.end
