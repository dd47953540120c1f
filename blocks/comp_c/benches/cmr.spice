* comp_c common-mode range. At a CM the differential input goes +300 mV -> -300 mV -> +300 mV
* (100 ns each, 3.75 ns edges); the CM passes when out is high (>0.9 VDD) at the end of each + phase
* and low (<0.1 VDD) at the end of the - phase. Each run starts from the DC operating point at its
* CM. Max step 1 ns (edges 3.75 ns, decision checked 100 ns after each edge).
* cm_low / cm_high: the lowest / highest CM reached from the 2 V reference without a failure, to
* 0.05 V, inside the rails: 0.25 V steps until the first failure or the rail (0 V below, VDD above:
* the last step is cut to the rail), then 0.05 V steps from the last CM that passed. Each figure is
* bracketed: the next 0.05 V step (or the rail) fails, or it is the rail itself; cm_low_open /
* cm_high_open = 1 at the rail (the comparator resolves there, the range was not searched beyond).
* Issue 17: this bench used to scan -0.25 .. 3.5 V and report the ends of its own scan (-0.25 V and
* 3.5 V at tt and ss/125/2.97, i.e. 0.53 V above the supply), found by the independent cross-check
* (benches/xcheck_cmr.spice, static DC sweeps); the range is now bracketed inside the rails as for
* comp_a.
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
set num_threads=1
* every vector the loops assign is made here, before any analysis, in the const plot (visible from
* every analysis plot; a vector first made after a 'tran' would live in that tran's plot only)
let vtop = @VDD@
let thi = 0.9*@VDD@
let tlo = 0.1*@VDD@
let cmlo = 99
let cmhi = -99
let cmx = 2.0
let stp = 0.25
let fine = 0
let okc = 0
* one CM tried: 'alter vcm', transient, out high/low/high at the end of each 100 ns phase
* (written out per direction: ngspice control blocks have no functions)
while 1
  alter vcm dc = $&cmx
  tran 1n 300n
  meas tran s0 find v(out) at=99n
  meas tran s2 find v(out) at=199n
  let s1 = v(out)[length(v(out))-1]
  let okc = 0
  if (s0 > thi) & (s2 < tlo) & (s1 > thi)
    let okc = 1
  end
  echo CM $&cmx pass $&okc
  if okc > 0.5
    let cmlo = cmx
    if cmx < 0.001
      break
    end
    let cmx = cmx - stp
    if cmx < 0.001
      let cmx = 0
    end
  else
    if fine > 0.5
      break
    end
    if cmlo > 90
      break
    end
    let fine = 1
    let stp = 0.05
    let cmx = cmlo - stp
    if cmx < 0.001
      let cmx = 0
    end
  end
end
if cmlo < 2.01
  let cmhi = 2.0
  let cmx = 2.25
  let stp = 0.25
  let fine = 0
  while 1
    alter vcm dc = $&cmx
    tran 1n 300n
    meas tran s0 find v(out) at=99n
    meas tran s2 find v(out) at=199n
    let s1 = v(out)[length(v(out))-1]
    let okc = 0
    if (s0 > thi) & (s2 < tlo) & (s1 > thi)
      let okc = 1
    end
    echo CM $&cmx pass $&okc
    if okc > 0.5
      let cmhi = cmx
      if cmx > vtop - 0.001
        break
      end
      let cmx = cmx + stp
      if cmx > vtop - 0.001
        let cmx = vtop
      end
    else
      if fine > 0.5
        break
      end
      let fine = 1
      let stp = 0.05
      let cmx = cmhi + stp
      if cmx > vtop - 0.001
        let cmx = vtop
      end
    end
  end
end
if cmlo < 90
  echo RESULT cm_low $&cmlo
  let lo_open = 0
  if cmlo < 0.001
    let lo_open = 1
  end
  echo RESULT cm_low_open $&lo_open
else
  echo cmr: the comparator fails at CM 2.0 V
end
if cmhi > -90
  echo RESULT cm_high $&cmhi
  let hi_open = 0
  if cmhi > vtop - 0.001
    let hi_open = 1
  end
  echo RESULT cm_high_open $&hi_open
end
.endc
.end
