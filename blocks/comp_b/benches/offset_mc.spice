* comp_b Monte Carlo offset (fixed seed, *_mm section): per sample a differential triangle at CM 2 V,
* offset = centre of the two trip points, hysteresis = their difference.
* A ramp sampled by the clock, 2 mV/ns (CI cost): the latency error is equal and opposite on the two trips
* and cancels in the centre; the clock quantisation (5 mV per trip) adds about 1 mV rms to the centre
* (conservative). Only the windows where trips can lie are ramped: 5 ns at -60 mV (defines the state), a
* jump to -10 mV and a ramp to +90 mV (up trip = offset + Vh/2 >= -10 mV needs offset > -20 mV: 4 sigma),
* then a jump to +10 mV and a ramp to -90 mV.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@ROOT@/blocks/bias/bias.spice"
.temp @TEMP@
.param vdd=@VDD@ vcm=@CM@ tclk=3.125n
* t0: start of the stimulus (0; 400 ns when a sample is re-run from power-up, see below)
.param t0=0
Vdd vdd 0 {vdd}
Xb vdd 0 ib ib1 ib2 ib3 bias
Vd1 ib1 0 1.0
Vd2 ib2 0 1.0
Vd3 ib3 0 1.0
Vclk clk 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
Vd vd 0 pwl(0 -0.09 {t0+5n} -0.09 {t0+5.2n} -0.01 {t0+55.2n} 0.09 {t0+57.5n} 0.09 {t0+57.7n} 0.01 {t0+107.7n} -0.09)
Bp inp 0 v = {vcm} + v(vd)/2
Bm inn 0 v = {vcm} - v(vd)/2
Xdut inp inn out vdd 0 ib clk comp_b
Cl out 0 50f
* Gear integration: with the default trapezoidal rule the latch's regeneration and the abrupt
* stimulus steps ended in 'timestep too small' in 27 of 900 full-grid Monte Carlo chunks (and one
* delay run); with gear none, 2-3x faster, offsets within 0.03 mV of the runs that did converge.
* KLU with a 1e12 ohm shunt on every node: the extracted netlist (~1300 R) runs ~3.5x faster than with
* Sparse 1.3, identical results (6 digits); KLU alone stops on 'timestep too small' at the first clock
* edge of the extracted netlist.
.option method=gear klu rshunt=1e12
.control
* one thread per ngspice (the kit models would otherwise start 2 OpenMP threads; CI runs -j 2 on 2 cores)
set num_threads=1
* Non-physical DC point: in rare samples Newton may land on a solution of the xhigh_po resistor's
* voltage-coefficient model with the bias resistor node near 1.4e5 V (bias off; seen in comp_a's and
* comp_c's benches, about 1 sample in 5000). The sample is then drawn again (same seed, so the same
* mismatch) and run from power-up (uic) with the stimulus delayed by t0 = 400 ns, long enough for
* the bias to start (tests/mc.test checks this path on comp_a).
foreach s @MCSEEDS@
  setseed $s
  reset
  tran 0.2n 107.7n
* Early stop: in about 2 % of full-grid chunks (gear) the latch's regeneration stops the transient on
* 'timestep too small'. The same sample (same seed) is run again with 20 ps steps. RETRY tells the
* flow that the abort lines above belong to a run that is being redone; an abort of the re-run
* itself stays an error.
  let tl = time[length(time)-1]
  if tl < 107.6n
    echo RETRY sample seed $s: transient stopped at $&tl s, re-run with 20 ps steps
    setseed $s
    reset
    tran 0.02n 107.7n
  end
  let t0 = 0
  let a0 = v(xb.a)[0]
  if abs(a0) > 5
    echo NOTE sample seed $s: non-physical bias point v(xb.a) = $&a0 V, sample re-run from power-up
    alterparam t0=400n
    setseed $s
    reset
    tran 0.2n 507.7n uic
    let t0 = 400n
    alterparam t0=0
  end
  let td1 = t0 + 5.2n
  let td2 = t0 + 57.5n
  meas tran vup find v(vd) when v(out)={@VDD@/2} rise=1 td=$&td1
  meas tran vdn find v(vd) when v(out)={@VDD@/2} fall=1 td=$&td2
  let vos = (vup + vdn)/2
  let hyst = vup - vdn
  echo RESULT offset $&vos
  echo RESULT hyst_mc $&hyst
  destroy all
end
.endc
.end
