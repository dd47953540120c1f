* comp_a cross-check (issue 17) of the offset Monte Carlo: the same samples (the same seeds, so the
* same mismatch draw), each sample's trip-point centre by DC sweeps instead of the slow ramp.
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
vdh dh 0 -0.03
ep inp cm dh 0 1
en inn cm dh 0 -1
xdut inp inn out vdd vss ib0 comp_a
.nodeset v(xbias.a)=1.0 v(xbias.y)=2.0 v(xbias.x)=2.2 v(xbias.s)=0 v(xbias.s1)=2.7
+ v(xbias.xr1.x0.t1)=1.0 v(xbias.xr1.x0.t2)=0
.control
foreach s @MCSEEDS@
  setseed $s
  reset
  dc vdh -0.03 0.03 0.00005
  let vid = v(inp) - v(inn)
  meas dc vup find vid when v(out)={@VDD@/2} rise=1
  set vupv = $&vup
  dc vdh 0.03 -0.03 -0.00005
  let vid = v(inp) - v(inn)
  meas dc vdn find vid when v(out)={@VDD@/2} fall=1
  let centre = ($vupv + vdn)/2
  echo RESULT offset $&centre
  destroy all
end
.endc
.end
