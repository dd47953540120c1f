* comp_b hysteresis and trip points at CM 2 V, clock running: the trips a slow bus edge sees.
* A ramp is read late by s x (wait for the next sampling edge, <= 1 clock period, + 1 period when the first
* sample past the trip does not decide yet + latency clock -> out, ~2..4 ns) in the ramp direction. The
* first version read the trips off a 0.5 mV/ns triangle: up to ~5 mV late per trip, i.e. the hysteresis
* up to ~10 mV high (seen against the staircase cross-check, issue 17). Now two transients:
*   1. coarse: the 0.5 mV/ns triangle (10 ns at -80 mV sets the state; jump to 0, ramp to +80 mV; 10 ns
*      at +80 mV; jump to 0, ramp to -80 mV): locates each trip within ~0.5..5.5 mV past it
*      (hysteresis_coarse, offset_coarse: printed for reference, not a figure);
*   2. fine: per trip, 10 ns at -80 mV (+80 mV) sets the state, then a jump to 7 mV before the coarse
*      trip (on the side of the state) and a ramp at 0.02 mV/ns to 0.5 mV past it (the jump settles
*      long before the ramp reaches the trip). Read late by at most 0.02 mV/ns x (2 x 3.125 ns +
*      ~4 ns) = 0.2 mV per trip: the hysteresis is over-read by <= 0.4 mV, the offset (the centre) by
*      less than +-0.2 mV.
* A trip outside the fine window leaves its 'meas' without a value: the run is then an error, never a
* number from the coarse ramp.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@ROOT@/blocks/bias/bias.spice"
.temp @TEMP@
.param vdd=@VDD@ vcm=@CM@ tclk=3.125n
Vdd vdd 0 {vdd}
Xb vdd 0 ib ib1 ib2 ib3 bias
Vd1 ib1 0 1.0
Vd2 ib2 0 1.0
Vd3 ib3 0 1.0
Vclk clk 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
* coarse triangle (replaced by the fine ramps before the second transient)
Vdf vdiff 0 pwl(0 -0.08 10n -0.08 10.2n 0 170.2n 0.08 180n 0.08 180.2n 0 340.2n -0.08)
Bp inp 0 v = {vcm} + v(vdiff)/2
Bm inn 0 v = {vcm} - v(vdiff)/2
Xdut inp inn out vdd 0 ib clk comp_b
Cl out 0 50f
* Gear integration: with the default trapezoidal rule the latch's regeneration and the abrupt
* stimulus steps ended in 'timestep too small' in 27 of 900 full-grid Monte Carlo chunks (and one
* delay run); with gear none, 2-3x faster, offsets within 0.03 mV of the runs that did converge.
* KLU with a 1e12 ohm shunt on every node: the extracted netlist (~1300 R) runs 3.6x faster than with
* Sparse 1.3, identical results (6 digits, tt sch and pex); KLU alone stops on 'timestep too small' at
* the first clock edge of the extracted netlist (a node held only through resistors and gate caps).
.option method=gear klu rshunt=1e12
.control
* one thread per ngspice (the kit models would otherwise start 2 OpenMP threads; CI runs -j 2 on 2 cores)
set num_threads=1
* loop and result vectors made here, in the const plot (visible after every analysis)
let cu = 0
let cd = 0
let su = 0
tran 0.2n 340.2n
let tl = time[length(time)-1]
if tl < 340e-9
  echo RETRY coarse transient stopped at $&tl s, re-run with 20 ps steps
  tran 0.02n 340.2n
end
meas tran vupc find v(vdiff) when v(out)={@VDD@/2} rise=1 td=10n
meas tran vdnc find v(vdiff) when v(out)={@VDD@/2} fall=1 td=180n
let cu = vupc
let cd = vdnc
let hc = cu - cd
let oc = (cu + cd)/2
echo RESULT hysteresis_coarse $&hc
echo RESULT offset_coarse $&oc
* fine ramps: up from cu - 7 mV to cu + 0.5 mV, down from cd + 7 mV to cd - 0.5 mV, 0.02 mV/ns
let su = 0.02e-3/1e-9
let tq1 = 10e-9
let tq2 = tq1 + 0.2e-9
let tq3 = tq2 + 7.5e-3/su
let tq4 = tq3 + 10e-9
let tq5 = tq4 + 0.2e-9
let tq6 = tq5 + 10e-9
let tq7 = tq6 + 0.2e-9
let tq8 = tq7 + 7.5e-3/su
let ua = cu - 7e-3
let ub = cu + 0.5e-3
let da = cd + 7e-3
let db = cd - 0.5e-3
alter @vdf[pwl] = [ 0 -0.08 $&tq1 -0.08 $&tq2 $&ua $&tq3 $&ub $&tq4 $&ub $&tq5 0.08 $&tq6 0.08 $&tq7 $&da $&tq8 $&db ]
set tstop = $&tq8
set tdn = $&tq6
tran 0.2n $tstop
* early stop (sf_rh/-40/2.97, the full grid of session 7: 'timestep too small' at 648 ns): again with 20 ps
let tl = time[length(time)-1]
let tsv = $tstop
if tl < tsv - 0.1e-9
  echo RETRY fine transient stopped at $&tl s, re-run with 20 ps steps
  tran 0.02n $tstop
end
meas tran vup find v(vdiff) when v(out)={@VDD@/2} rise=1 td=10n
meas tran vdn find v(vdiff) when v(out)={@VDD@/2} fall=1 td=$tdn
let hyst = vup - vdn
let vos = (vup + vdn)/2
echo RESULT trip_up $&vup
echo RESULT trip_dn $&vdn
echo RESULT hysteresis $&hyst
echo RESULT offset $&vos
.endc
.end
