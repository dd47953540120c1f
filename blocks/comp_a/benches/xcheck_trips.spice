* comp_a cross-check (issue 17) of the hysteresis bench (DC sweeps): a slow triangle of the
* differential input, -40 -> +40 -> -40 mV at 0.004 mV/ns; the waveforms go to the flow's own trip
* finder (decode xtrips / xtrip: the input at which out crosses VDD/2 rising, then falling).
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
vdh dh 0 pwl(0 -0.02 0.2u -0.02 20.2u 0.02 40.2u -0.02)
ep inp cm dh 0 1
en inn cm dh 0 -1
xdut inp inn out vdd vss ib0 comp_a
cl out 0 50f
.nodeset v(xbias.a)=1.0 v(xbias.y)=2.0 v(xbias.x)=2.2 v(xbias.s)=0 v(xbias.s1)=2.7
+ v(xbias.xr1.x0.t1)=1.0 v(xbias.xr1.x0.t2)=0
.control
set num_threads=1
tran 5n 40.2u
let vid = v(inp) - v(inn)
wrdata @WRDATA@ vid v(out)
echo RESULT written 1
.endc
.end
