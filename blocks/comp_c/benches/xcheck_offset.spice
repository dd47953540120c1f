* comp_c cross-check (issue 17) of the offset Monte Carlo (a ramp read by meas): the same samples (the
* same seeds, so the same mismatch draw), each sample's trip-point centre from static DC sweeps of
* uBus = v(inp)-v(inn) = 2*vdp at CM @CM@ V, up from -60 mV and down from +60 mV in 0.1 mV steps (each trip read within 0.05 mV).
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
vdp inp cm -0.03
edm inn cm inp cm -1
xdut inp inn out vdd 0 ib0 comp_c
.control
set num_threads=1
foreach s @MCSEEDS@
  setseed $s
  reset
  dc vdp -0.03 0.03 0.00005
  let a0 = v(xb.a)[0]
  if abs(a0) > 5
    echo NOTE sample seed $s: non-physical bias point v(xb.a) = $&a0 V (no trip is then found)
  end
  let vid = v(inp) - v(inn)
  meas dc vup find vid when v(out)={@VDD@/2} rise=1
  set vupv = $&vup
  dc vdp 0.03 -0.03 -0.00005
  let vid = v(inp) - v(inn)
  meas dc vdn find vid when v(out)={@VDD@/2} fall=1
  let centre = ($vupv + vdn)/2
  echo RESULT offset $&centre
  destroy all
end
.endc
.end
