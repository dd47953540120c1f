* comp_b common-mode range and low-power idle hold. One transient, 0.5 ns edges:
*   0..10 ns: CM 2.0 V, +300 mV (start-up, out high);
*   then 9 levels of 20 ns, CM = 0, 0.5, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, VDD (the ends of the range and the
*   points around the row limits 1.5 / 2.5 V); in each level -300 mV for 10 ns, then +300 mV for 10 ns
*   (the CM step coincides with the sign change, the worst case for the preamplifier);
*   a level passes when out is low at the end of its first half and high at the end of its second;
*   cmr_low / cmr_high are the lowest / highest CM of the unbroken run of passing levels containing 2.0 V;
*   190..210 ns: CM 2.0 V, -300 then +300 mV (out ends high), then 210..240 ns BP = BM = 0 V (low-power idle):
*   lp_hold_min = lowest v(out) in 215..240 ns (the held decision must stay high, i.e. > 0.8 VDD).
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@ROOT@/blocks/bias/bias.spice"
.temp @TEMP@
.param vdd=@VDD@ tclk=3.125n sw=@SWING@
Vdd vdd 0 {vdd}
Xb vdd 0 ib ib1 ib2 ib3 bias
Vd1 ib1 0 1.0
Vd2 ib2 0 1.0
Vd3 ib3 0 1.0
Vclk clk 0 pulse(0 {vdd} 0.3n 50p 50p {tclk/2-50p} {tclk})
Vcm cm 0 pwl(0 2.0 10n 2.0 10.5n 0 30n 0 30.5n 0.5 50n 0.5 50.5n 1.0 70n 1.0 70.5n 1.2 90n 1.2 90.5n 1.5
+ 110n 1.5 110.5n 2.0 130n 2.0 130.5n 2.5 150n 2.5 150.5n 3.0 170n 3.0 170.5n {vdd} 190n {vdd} 190.5n 2.0
+ 210n 2.0 210.5n 0)
Vd vd 0 pulse({sw} {-sw} 10n 0.5n 0.5n 9.5n 20n)
* vlp = 1 until 210 ns, then 0: both lines go to 0 V (low-power idle)
Vlp lp 0 pwl(0 1 210n 1 210.5n 0)
Bp inp 0 v = v(cm) + v(lp)*v(vd)/2
Bm inn 0 v = v(cm) - v(lp)*v(vd)/2
Xdut inp inn out vdd 0 ib clk comp_b
Cl out 0 20f
.save v(out) v(cm) v(inp) v(inn)
* Integration: the default trapezoidal rule with a 50 ps maximum step. Measured on the full grid
* (session 4): gear with 0.2 ns ground on at a near-zero step at fs/27/3.63 (delay, > 10 min) and
* stopped on 'timestep too small' at tt/125/2.97 (cmr); gear with 50 ps stopped on it in 4 delay
* and 2 cmr runs (at a clock edge); trapezoidal with 50 ps ran all of those 9 decks, and its delays
* agree with gear's within 10 ps where both ran. (The Monte Carlo offset bench keeps gear and
* re-runs an early-stopped sample with 20 ps steps.)
.control
* one thread per ngspice (the kit models would otherwise start 2 OpenMP threads; CI runs -j 2 on 2 cores)
set num_threads=1
tran 0.05n 240n
compose cml values 0 0.5 1.0 1.2 1.5 2.0 2.5 3.0 @VDD@
let ok = vector(9)*0
let k = 0
while k < 9
  let ta = 10e-9 + k*20e-9 + 9.5e-9
  let tb = ta + 10e-9
  meas tran o1 find v(out) at=$&ta
  meas tran o2 find v(out) at=$&tb
  if o1 < 0.2*@VDD@ & o2 > 0.8*@VDD@
    let ok[k] = 1
  end
  let k = k + 1
end
print ok
* level 5 is CM 2.0 V
let lo = 5
let run = 1
while run > 0 & lo > 0
  if ok[lo - 1] > 0
    let lo = lo - 1
  else
    let run = 0
  end
end
let hi = 5
let run = 1
while run > 0 & hi < 8
  if ok[hi + 1] > 0
    let hi = hi + 1
  else
    let run = 0
  end
end
meas tran lpmin min v(out) from=215n to=240n
echo RESULT lp_hold_min $&lpmin
if ok[5] > 0
  let cmlo = cml[lo]
  let cmhi = cml[hi]
  echo RESULT cmr_low $&cmlo
  echo RESULT cmr_high $&cmhi
else
  echo cmr: CM 2.0 V itself does not pass, no result
end
wrdata @WRDATA@ v(inp) v(inn) v(out)
.endc
.end
