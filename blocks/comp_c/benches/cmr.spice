* comp_c common-mode range: CM stepped -0.5 .. 4.0 V in 0.1 V steps; at each CM the differential
* input goes +300 mV -> -300 mV -> +300 mV (100 ns each, 3.75 ns edges); the CM passes when out
* is high (>0.9 VDD) at the end of each + phase and low (<0.1 VDD) at the end of the - phase.
* Reports cm_low / cm_high: ends of the passing run of CM steps that contains 2.0 V
* (the scan ends are -0.5 V and 4.0 V: a figure equal to one of them means "at least").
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
vcm cm 0 2.0
vdp inp cm pulse(150m -150m 100n 3.75n 3.75n 96.25n 1)
edm inn cm inp cm -1
xdut inp inn out vdd 0 ib0 comp_c
cl out 0 50f
.control
option noinit
let vdd = @VDD@
let ncm = 46
let pass = vector(ncm)
let cmv = vector(ncm)
let k = 0
while k < ncm
  let cmv[k] = 0.1*k - 0.5
  alter vcm dc = cmv[k]
  tran 0.5n 300n
  let s1 = v(out)[length(v(out))-1]
  meas tran s0 find v(out) at=99n
  meas tran s2 find v(out) at=199n
  let ok = 0
  if (s0 > 0.9*vdd) & (s2 < 0.1*vdd) & (s1 > 0.9*vdd)
    let ok = 1
  end
  let pass[k] = ok
  let cmk = cmv[k]
  echo CM $&cmk pass $&ok
  destroy tran1
  let k = k + 1
end
* passing run containing CM = 2.0 V (index 25)
if pass[25] > 0.5
  let lo = 25
  while (lo > 0)
    if pass[lo-1] < 0.5
      break
    end
    let lo = lo - 1
  end
  let hi = 25
  while (hi < ncm-1)
    if pass[hi+1] < 0.5
      break
    end
    let hi = hi + 1
  end
  let cml = 0.1*lo - 0.5
  let cmh = 0.1*hi - 0.5
  echo RESULT cm_low $&cml
  echo RESULT cm_high $&cmh
else
  echo cmr: the comparator fails at CM 2.0 V
end
.endc
.end
