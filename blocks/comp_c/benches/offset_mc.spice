* comp_c input offset over Monte Carlo (mismatch sections *_mm, fixed seed): per sample, a slow
* triangular ramp of uBus = v(inp)-v(inn) = 2*vdp (-100 -> +100 -> -100 mV, 0.625 us per slope,
* 0.32 mV/ns) at CM @CM@ V; offset = centre of the two trip points, printed once per sample (and the
* sample's hysteresis, which this faster ramp over-reads; the ramp over-read cancels in the centre).
* CI budget: same rate as the earlier +-160 mV / 1 us ramp, max step 5 ns instead of 2 ns; on the
* extracted netlist (tt_mm, first 5 samples) the offsets move by 0.03..0.56 mV (< 1 mV) against that
* ramp (1.15 1.56 5.61 2.41 2.33 mV vs 1.12 1.00 5.46 2.21 1.92 mV).
* Independent cross-check (issue 17, benches/xcheck_offset.spice): the same seeds' static trip centres
* by DC sweeps; this ramp's centres are within 0.45 mV of them (first 5 samples, tt and ss/125
* schematic, tt extracted).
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
vdp inp cm pwl(0 -50m 0.2u -50m 0.825u 50m 1.45u -50m)
edm inn cm inp cm -1
xdut inp inn out vdd 0 ib0 comp_c
cl out 0 50f
* Non-physical DC point: in about 1 sample in 5000 Newton lands on a solution of the xhigh_po
* resistor's voltage-coefficient model with the bias resistor node near 1.4e5 V (bias off). The
* sample is then drawn again (same seed, so the same mismatch) and run from power-up (uic), and the
* trip points are searched only after the bias has started (tests/mc.test checks this path).
.control
option noinit
foreach s @MCSEEDS@
  setseed $s
  reset
  tran 5n 1.45u
  let td = 0
  let a0 = v(xb.a)[0]
  if abs(a0) > 5
    echo NOTE sample seed $s: non-physical bias point v(xb.a) = $&a0 V, sample re-run from power-up
    setseed $s
    reset
    tran 5n 1.45u uic
    let td = 0.4u
  end
  let vd = v(inp) - v(inn)
  meas tran tup when v(out)={@VDD@/2} rise=1 td=$&td
  meas tran tdn when v(out)={@VDD@/2} fall=1 from=0.825u
  meas tran vup find vd at=tup
  meas tran vdn find vd at=tdn
  let vos = (vup + vdn)/2
  let hys = vup - vdn
  echo RESULT offset $&vos
  echo RESULT hysteresis_mc $&hys
  destroy all
end
.endc
.end
