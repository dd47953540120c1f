* comp_b common-mode range. One transient: the CM steps up in 0.1 V levels from 0.4 V (level k: CM = 0.4 + 0.1 k,
* 1 ns step), and in each 30 ns level the differential input is +300 / -300 / +300 mV (10 ns each, 0.5 ns edges).
* A level passes when out is high / low / high at the end of the three segments. cmr_low / cmr_high are the
* lowest / highest CM of the unbroken run of passing levels that contains 2.0 V.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@ROOT@/blocks/bias/bias.spice"
.temp @TEMP@
.param vdd=@VDD@ tclk=2.5n tl=30n
Vdd vdd 0 {vdd}
Xb vdd 0 ib ib1 ib2 ib3 bias
Vd1 ib1 0 1.0
Vd2 ib2 0 1.0
Vd3 ib3 0 1.0
Vclk clk 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
Bcm cm 0 v = 0.3 + 0.1*(floor(time/tl) + min(1, (time - tl*floor(time/tl))/1n))
Vd vd 0 pulse(0.3 -0.3 10n 0.5n 0.5n 9.5n 30n)
Bp inp 0 v = v(cm) + v(vd)/2
Bm inn 0 v = v(cm) - v(vd)/2
Xdut inp inn out vdd 0 ib clk comp_b
Cl out 0 20f
.save v(out) v(cm)
.control
tran 0.2n 990n
* level k = 0..32 (CM 0.4 .. 3.6 V); level 16 is CM 2.0 V
let ok = vector(33)*0
let k = 0
while k < 33
  let ta = k*30e-9 + 9.5e-9
  let tb = k*30e-9 + 19.5e-9
  let tc = k*30e-9 + 29.5e-9
  meas tran o1 find v(out) at=$&ta
  meas tran o2 find v(out) at=$&tb
  meas tran o3 find v(out) at=$&tc
  if o1 > 0.8*@VDD@ & o2 < 0.2*@VDD@ & o3 > 0.8*@VDD@
    let ok[k] = 1
  end
  let k = k + 1
end
print ok
let lo = 16
let run = 1
while run > 0 & lo > 0
  if ok[lo - 1] > 0
    let lo = lo - 1
  else
    let run = 0
  end
end
let hi = 16
let run = 1
while run > 0 & hi < 32
  if ok[hi + 1] > 0
    let hi = hi + 1
  else
    let run = 0
  end
end
if ok[16] > 0
  let cmlo = 0.4 + 0.1*lo
  let cmhi = 0.4 + 0.1*hi
  echo RESULT cmr_low $&cmlo
  echo RESULT cmr_high $&cmhi
  if lo = 0 | hi = 32
    echo cmr: note, the run reaches the end of the scan (0.4 .. 3.6 V)
  end
else
  echo cmr: CM 2.0 V itself does not pass, no result
end
.endc
.end
