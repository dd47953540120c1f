* comp_a hysteresis: the static trip points by DC sweeps of the differential input at CM 2 V, up from
* -20 mV (out rises at vtrip_up) and down from +20 mV (out falls at vtrip_dn), 0.05 mV steps; each
* sweep continues from the previous point, so the positive feedback holds the state until the trip.
* (A slow ramp read each trip 1.5 mV late at 0.02 mV/ns: near the trip the decision stage regenerates
* slowly; found by the independent cross-check, issue 17. The ramp is now that cross-check.)
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@ROOT@/blocks/bias/bias.spice"
.temp @TEMP@
.param vdd=@VDD@
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss ib0 ib1 ib2 ib3 bias
xd1 ib1 ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xd2 ib2 ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xd3 ib3 ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
vcm cm 0 @CM@
vdh dh 0 -0.02
ep inp cm dh 0 1
en inn cm dh 0 -1
xdut inp inn out vdd vss ib0 comp_a
.nodeset v(xbias.a)=1.0 v(xbias.y)=2.0 v(xbias.x)=2.2 v(xbias.s)=0 v(xbias.s1)=2.7
+ v(xbias.xr1.x0.t1)=1.0 v(xbias.xr1.x0.t2)=0
.control
dc vdh -0.02 0.02 0.00005
let vid = v(inp) - v(inn)
meas dc vup find vid when v(out)={@VDD@/2} rise=1
set vupv = $&vup
dc vdh 0.02 -0.02 -0.00005
let vid = v(inp) - v(inn)
meas dc vdn find vid when v(out)={@VDD@/2} fall=1
let hyst = $vupv - vdn
let vcen = ($vupv + vdn)/2
echo RESULT vtrip_up $vupv
echo RESULT vtrip_dn $&vdn
echo RESULT hyst $&hyst
echo RESULT vtrip_center $&vcen
.endc
.end
