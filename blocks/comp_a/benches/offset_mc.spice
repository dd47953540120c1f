* comp_a Monte Carlo offset: fixed seed, one sample of device mismatch per seed of the flow (@CORNER@ is a *_mm section).
* Per sample: triangle of v(inp,inn) at CM 2 V (-60 -> +60 -> -60 mV, 1 us per ramp, 120 mV/us);
* the trip-point centre (up+down)/2 is the input offset.
* Ramp-rate check (8 samples each at tt/27/3.3, ss/125/2.97, ff/-40/3.63, schematic), this 1 us ramp
* against the former 2 us ramp (60 mV/us), both at 2 ns max step: the centre (the offset) moves by
* at most 0.13 mV; each trip point alone moves by up to 2.3 mV, the same for up and down (the
* regeneration delay near the threshold, ~35 ns, times the ramp rate), so it cancels in the centre.
* hyst_mc is therefore informational only (the hysteresis row comes from the 20 mV/us bench).
* A 0.5 us ramp moved the centre by <= 0.23 mV but the trips by ~6 mV; 5 ns steps up to 1.3 mV.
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
vdh dh 0 pwl(0 -0.06 0.2u -0.06 1.2u 0.06 2.2u -0.06)
ep inp cm dh 0 1
en inn cm dh 0 -1
xdut inp inn out vdd vss ib0 comp_a
cl out 0 50f
* start the DC operating point near the running bias point: in a few Monte Carlo samples (1 of 30 at
* tt and at ss pex; 2 of 9000 on the full grid with only a and y set; nowhere else) Newton landed on a
* non-physical solution of the xhigh_po resistor's voltage-coefficient model (v(xbias.a) ~ 1.4e5 V,
* bias off). Every bias node is given (values of the running point at tt/27/3.3, incl. the resistor's
* internal nodes). Only a start guess: the solution is the circuit's.
.nodeset v(xbias.a)=1.0 v(xbias.y)=2.0 v(xbias.x)=2.2 v(xbias.s)=0 v(xbias.s1)=2.7
+ v(xbias.xr1.x0.t1)=1.0 v(xbias.xr1.x0.t2)=0
* Non-physical DC point: in about 1 sample in 5000 Newton lands on a solution of the xhigh_po
* resistor's voltage-coefficient model with the bias resistor node near 1.4e5 V (bias off). The
* sample is then drawn again (same seed, so the same mismatch) and run from power-up (uic), and the
* trip points are searched only after the bias has started (tests/mc.test checks this path).
.control
* one thread per ngspice (the flow already runs -j processes; OpenMP threads only add CPU time)
set num_threads=1
foreach s @MCSEEDS@
  setseed $s
  reset
  tran 2n 2.2u
  let td = 0
  let a0 = v(xbias.a)[0]
  if abs(a0) > 5
    echo NOTE sample seed $s: non-physical bias point v(xbias.a) = $&a0 V, sample re-run from power-up
    setseed $s
    reset
    tran 2n 2.2u uic
    let td = 0.4u
  end
  let vid = v(inp) - v(inn)
  meas tran vup find vid when v(out)={@VDD@/2} rise=1 td=$&td
  meas tran vdn find vid when v(out)={@VDD@/2} fall=1 td=$&td
  let vcen = (vup + vdn)/2
  let hyst = vup - vdn
  echo RESULT offset $&vcen
  echo RESULT hyst_mc $&hyst
  destroy all
end
.endc
.end
