* comp_c common-mode range. At a CM the differential input goes +300 mV -> -300 mV -> +300 mV
* (100 ns each, 3.75 ns edges); the CM passes when out is high (>0.9 VDD) at the end of each + phase
* and low (<0.1 VDD) at the end of the - phase.
* Search (CI budget, instead of a 0.1 V scan of 46 points): coarse scan -0.25 .. 3.5 V in 0.25 V
* steps (16 points; it includes both ends of the bus range, 0 V and 3.0 V, and runs past every
* VDD of the grid); the passing run of coarse points that contains 2.0 V is then refined at each
* end that fails inside the scan by 3 bisections between its last passing and first failing point
* (resolution 31 mV, the reported value is always a CM that was simulated and passed).
* Reports cm_low / cm_high. A figure equal to a scan end (-0.25 V, 3.5 V) means "at least".
* Max step 1 ns (edges 3.75 ns, decision checked 100 ns after each edge).
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@ROOT@/blocks/bias/bias.spice"
.temp @TEMP@
.param vdd=@VDD@ sw=@SWING@
vdd vdd 0 {vdd}
xb vdd 0 ib0 ib1 ib2 ib3 bias
* the other three bias outputs feed diode loads, as they would feed other comparators
xd1 ib1 ib1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xd3 ib3 ib3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
vcm cm 0 2.0
vdp inp cm pulse({sw/2} {-sw/2} 100n 3.75n 3.75n 96.25n 1)
edm inn cm inp cm -1
xdut inp inn out vdd 0 ib0 comp_c
cl out 0 50f
.control
option noinit
let vdd = @VDD@
let ncm = 16
let pass = vector(ncm)
let cmv = vector(ncm)
let k = 0
while k < ncm
  let cmv[k] = 0.25*k - 0.25
  alter vcm dc = cmv[k]
  tran 1n 300n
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
  destroy all
  let k = k + 1
end
* passing run containing CM = 2.0 V (index 9)
if pass[9] > 0.5
  let lo = 9
  while (lo > 0)
    if pass[lo-1] < 0.5
      break
    end
    let lo = lo - 1
  end
  let hi = 9
  while (hi < ncm-1)
    if pass[hi+1] < 0.5
      break
    end
    let hi = hi + 1
  end
  let cml = cmv[lo]
  let cmh = cmv[hi]
* bisect the low end between cmv[lo-1] (fails) and cml (passes)
  if lo > 0
    let bad = cmv[lo-1]
    let j = 0
    while j < 3
      let cmt = (bad + cml)/2
      alter vcm dc = cmt
      tran 1n 300n
      let s1 = v(out)[length(v(out))-1]
      meas tran s0 find v(out) at=99n
      meas tran s2 find v(out) at=199n
      if (s0 > 0.9*vdd) & (s2 < 0.1*vdd) & (s1 > 0.9*vdd)
        let cml = cmt
        echo CM $&cmt pass 1
      else
        let bad = cmt
        echo CM $&cmt pass 0
      end
      destroy all
      let j = j + 1
    end
  end
* bisect the high end between cmh (passes) and cmv[hi+1] (fails)
  if hi < ncm-1
    let bad = cmv[hi+1]
    let j = 0
    while j < 3
      let cmt = (bad + cmh)/2
      alter vcm dc = cmt
      tran 1n 300n
      let s1 = v(out)[length(v(out))-1]
      meas tran s0 find v(out) at=99n
      meas tran s2 find v(out) at=199n
      if (s0 > 0.9*vdd) & (s2 < 0.1*vdd) & (s1 > 0.9*vdd)
        let cmh = cmt
        echo CM $&cmt pass 1
      else
        let bad = cmt
        echo CM $&cmt pass 0
      end
      destroy all
      let j = j + 1
    end
  end
  echo RESULT cm_low $&cml
  echo RESULT cm_high $&cmh
else
  echo cmr: the comparator fails at CM 2.0 V
end
.endc
.end
