* comp_c cross-check (issue 17) of the hysteresis bench (static DC sweeps): a slow triangle of
* uBus = v(inp)-v(inn) = 2*vdp at CM @CM@ V, from -40 mV up to +45 mV and back down to -45 mV; slow
* (0.002 mV/ns, 20 us, 5 ns max step: 0.01 mV of uBus per step) where |uBus| is 5..45 mV on each
* slope (the trips are +-17..22 mV over the short grid; the hysteresis limits 20..100 mV put them at
* 10..50 mV), 0.1 mV/ns in between. No meas: the waveforms go to the flow's own trip finder (decode
* xtrips / xtrip: the input at which out crosses VDD/2 rising, then falling).
* A ramp reads each trip late by the latch's slow regeneration near its fold, by a lag that grows as
* rate^(2/3). Extracted ss/125/2.97 (hrhc), up trip, at 0.008 / 0.004 / 0.002 mV/ns: 22.58 / 21.88 /
* 21.43 mV, i.e. 20.69 mV + 1.19 mV * (rate / 0.004 mV/ns)^(2/3): the zero-rate limit is the static
* trip (20.7 mV), and this ramp lags by about 0.75 mV there (0.4..0.5 mV at tt and in the schematic).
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
vdp inp cm pwl(0 -0.02 0.2u -0.02 0.65u 0.0025 20.65u 0.0225 21.15u -0.0025 41.15u -0.0225)
edm inn cm inp cm -1
xdut inp inn out vdd 0 ib0 comp_c
cl out 0 50f
.control
set num_threads=1
tran 5n 41.15u
let vid = v(inp) - v(inn)
wrdata @WRDATA@ vid v(out)
echo RESULT written 1
.endc
.end
