* comp_a Monte Carlo offset: fixed seed, @NMC@ samples of device mismatch (@CORNER@ is a *_mm section).
* Per sample: slow triangle of v(inp,inn) at CM 2 V (-120 -> +120 -> -120 mV, 2 us per ramp);
* the trip-point centre (up+down)/2 is the input offset.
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
vcm cm 0 2.0
vdh dh 0 pwl(0 -0.06 0.2u -0.06 2.2u 0.06 4.2u -0.06)
ep inp cm dh 0 1
en inn cm dh 0 -1
xdut inp inn out vdd vss ib0 comp_a
cl out 0 50f
.control
setseed @SEED@
let n = 0
while n < @NMC@
  reset
  tran 2n 4.2u
  let vid = v(inp) - v(inn)
  meas tran vup find vid when v(out)={@VDD@/2} rise=1
  meas tran vdn find vid when v(out)={@VDD@/2} fall=1
  let vcen = (vup + vdn)/2
  let hyst = vup - vdn
  echo RESULT offset $&vcen
  echo RESULT hyst_mc $&hyst
  destroy all
  let n = n + 1
end
.endc
.end
