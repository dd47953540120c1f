* comp_c hysteresis and trip points at CM @CM@ V: the static trip points, by DC sweeps of
* uBus = v(inp)-v(inn) = 2*vdp, up from -1.6*VP (out rises at vtrip_up) and down from +1.6*VP (out
* falls at vtrip_dn), in 0.2 mV steps of uBus (the trip is read between the two points around the
* jump, within 0.1 mV); each sweep point starts from the previous one, so the
* positive feedback holds the state until its fold. hysteresis = up - down, offset = their centre.
* VP (block.tcl) is 50 mV at CM 2 V (uBus +-80 mV; the trips there are +-17..21 mV over the short
* grid) and 100 mV away from it (uBus +-160 mV: with the CM above a low supply, CM 3 V at 2.97 V, the
* trips grow to about +-100 mV).
* Issue 17: the figure used to be a 0.1 mV/ns ramp read by meas; near the trip the summing-node latch
* passes a fold and regenerates slowly, so that ramp read each trip 4.6 (tt) to 6.4 mV (ss/125) late
* and the hysteresis 9..13 mV (26 %) high. A ramp reads the static trips only in the limit of zero
* rate (its over-read falls as rate^(2/3)); the independent cross-check (benches/xcheck_trips.spice)
* is now a 25x slower ramp read by the flow's own trip finder.
* The transient at the end only draws the datasheet's waveform plot (a 0.1 mV/ns ramp; no result is
* read from it): it runs where WAVE is 1 (block.tcl: the schematic level of the hysteresis bench).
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
* static trip points (a DC sweep starts from the operating point at its first value, where the
* state is defined: |uBus| = 1.6*VP is outside the hysteresis window)
let vpd = 0.8*@VP@
let vmd = -vpd
dc vdp $&vmd $&vpd 0.0001
let vid = v(inp) - v(inn)
meas dc vup find vid when v(out)={@VDD@/2} rise=1
set vupv = $&vup
dc vdp $&vpd $&vmd -0.0001
let vid = v(inp) - v(inn)
meas dc vdn find vid when v(out)={@VDD@/2} fall=1
let hys = $vupv - vdn
let vos = ($vupv + vdn)/2
echo RESULT vtrip_up $vupv
echo RESULT vtrip_dn $&vdn
echo RESULT hysteresis $&hys
echo RESULT offset $&vos
* the plot's waveform only (see the header)
if @WAVE@ > 0
  let tsl = 2*@VP@/5e4
  let tend = 0.2u + 2*tsl
  tran 5n $&tend
  wrdata @WRDATA@ v(inp)-v(inn) v(out)
end
.endc
.end
