* comp_c hysteresis and trip points at CM @CM@ V.
* Figure: slow triangular ramp of uBus = v(inp)-v(inn) = 2*vdp, -200 -> +200 -> -200 mV, 4 us per slope
* (0.1 mV/ns); hysteresis = up trip - down trip, offset = their centre.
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
vdp inp cm pwl(0 -100m 0.5u -100m 4.5u 100m 8.5u -100m)
edm inn cm inp cm -1
xdut inp inn out vdd 0 ib0 comp_c
cl out 0 50f
.control
option noinit
* static trip points: uBus = 2*vdp (DC sweeps start from the operating point at their first value)
dc vdp -0.06 0.06 0.0001
meas dc sup when v(out)={@VDD@/2} rise=1
let hsup = 2*sup
echo RESULT vtrip_up_dc $&hsup
dc vdp 0.06 -0.06 -0.0001
meas dc sdn when v(out)={@VDD@/2} fall=1
let hsdn = 2*sdn
echo RESULT vtrip_dn_dc $&hsdn
tran 2n 8.5u
wrdata @WRDATA@ v(inp)-v(inn) v(out)
let vd = v(inp) - v(inn)
meas tran tup  when v(out)={@VDD@/2} rise=1
meas tran tdn  when v(out)={@VDD@/2} fall=1 from=4.5u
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
