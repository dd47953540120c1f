* comp_c hysteresis and trip points at CM @CM@ V.
* Figure: slow triangular ramp of uBus = v(inp)-v(inn) = 2*vdp, -2*VP -> +2*VP -> -2*VP, at 0.1 mV/ns
* (about 1000x slower than the comparator's ~5-10 ns delay); hysteresis = up trip - down trip,
* offset = their centre. VP (block.tcl) is 50 mV at CM 2 V (uBus +-100 mV, 2 us per slope; the
* trip points there are +-18..30 mV over the grid) and 100 mV away from it (uBus +-200 mV, 4 us per
* slope: at CM 3 V above a 2.97 V supply, sf/-40 C, the trips reach +-102 mV, hysteresis 204 mV).
* CI budget: the CM 2 V ramp has the same rate as the earlier +-200 mV / 4 us ramp, and the max step
* is 5 ns: against that ramp with a 2 ns step the trip points move < 0.2 mV (extracted netlist, tt,
* CM 2 V: up 24.52 vs 24.43 mV, down -24.25 vs -24.42 mV; static DC trips unchanged, +-18.30 mV).
* Also printed (no figure): the static (DC-sweep) hysteresis, i.e. the limit of an infinitely slow
* ramp; the ramp value is larger by the finite regeneration time near the trip point.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@ROOT@/blocks/bias/bias.spice"
.temp @TEMP@
.param vdd=@VDD@
vdd vdd 0 {vdd}
xb vdd 0 ib0 ib1 ib2 ib3 bias
* the other three bias outputs feed diode loads, as they would feed other comparators
xd1 ib1 ib1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xd3 ib3 ib3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
vcm cm 0 @CM@
.param vp=@VP@ tsl={2*@VP@/5e4}
vdp inp cm pwl(0 {-vp} 0.2u {-vp} {0.2u+tsl} {vp} {0.2u+2*tsl} {-vp})
edm inn cm inp cm -1
xdut inp inn out vdd 0 ib0 comp_c
cl out 0 50f
.control
option noinit
* static trip points: uBus = 2*vdp (DC sweeps start from the operating point at their first value)
let vpd = 0.8*@VP@
let vmd = -vpd
dc vdp $&vmd $&vpd 0.0001
meas dc sup when v(out)={@VDD@/2} rise=1
let hsup = 2*sup
echo RESULT vtrip_up_dc $&hsup
dc vdp $&vpd $&vmd -0.0001
meas dc sdn when v(out)={@VDD@/2} fall=1
let hsdn = 2*sdn
echo RESULT vtrip_dn_dc $&hsdn
let tsl = 2*@VP@/5e4
let tend = 0.2u + 2*tsl
tran 5n $&tend
wrdata @WRDATA@ v(inp)-v(inn) v(out)
let vd = v(inp) - v(inn)
meas tran tup  when v(out)={@VDD@/2} rise=1
meas tran tdn  when v(out)={@VDD@/2} fall=1 from={0.2u+2*@VP@/5e4}
meas tran vup  find vd at=tup
meas tran vdn  find vd at=tdn
let hys = vup - vdn
let vos = (vup + vdn)/2
echo RESULT vtrip_up $&vup
echo RESULT vtrip_dn $&vdn
echo RESULT hysteresis $&hys
echo RESULT offset $&vos
.endc
.end
