* comp_b cross-check (issue 17) of the common-mode range bench (cmr.spice: one transient from the DC
* operating point at each CM tried, +300/-300/+300 mV): continuous transients instead, in which the CM
* walks from level to level with the clock running and the comparator's state carried over. At each
* level -300 mV for tph then +300 mV for tph (tph = 20 ns, as cmr.spice), the CM step at the start of
* the -300 mV half (the CM and the sign change together, the worst case for the preamplifier); a level
* passes when out is below 0.2 VDD at the end of its first half and above 0.8 VDD at the end of its
* second (the criterion of cmr.spice). Per direction two walks, each starting from the operating point
* at its first level (+300 mV for one tph before it):
*   A: 2.0 V down to 0 V (up to VDD) in 0.5 V levels (the rail the last level): the last passing
*      level PA of the unbroken run from 2.0 V;
*   B: from PA on in 0.05 V levels, 10 of them (0.5 V: also below the first coarse failure, in case the
*      0.5 V CM steps of walk A failed earlier than the 0.05 V ones), or to the rail.
* cm_low_x / cm_high_x: the last passing level of walk B's unbroken run (the rail itself when walk A
* passed to it). A walk B that passes all its levels short of the rail did not bracket the limit: error.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@ROOT@/blocks/bias/bias.spice"
.temp @TEMP@
.param vdd=@VDD@ tclk=3.125n sw=@SWING@ tph=20n
Vdd vdd 0 {vdd}
Xb vdd 0 ib ib1 ib2 ib3 bias
Vd1 ib1 0 1.0
Vd2 ib2 0 1.0
Vd3 ib3 0 1.0
Vclk clk 0 pulse(0 {vdd} 0.3n 50p 50p {tclk/2-50p} {tclk})
* the CM walk (its points are written by the control block before each transient)
Vcm cm 0 pwl(0 2.0 1u 2.0)
* +300 mV for the first tph (state high), then per level -300 mV, +300 mV
Vd vd 0 pulse({sw} {-sw} {tph} 0.5n 0.5n {tph-0.5n} {2*tph})
Bp inp 0 v = v(cm) + v(vd)/2
Bm inn 0 v = v(cm) - v(vd)/2
Xdut inp inn out vdd 0 ib clk comp_b
Cl out 0 50f
.save v(out) v(cm)
* trapezoidal, 50 ps maximum step, KLU with a 1e12 ohm shunt: as cmr.spice
.option klu rshunt=1e12
.control
set num_threads=1
* every vector the loops assign is made here, in the const plot
let vtop = @VDD@
let vhi = 0.8*@VDD@
let vlo = 0.2*@VDD@
let tp = 20e-9
let pw = vector(60)
let npw = 60
let lvl = vector(12)
let sc = 0
let c0 = 2.0
let ds = 0
let nl = 0
let j = 0
let jm = 0
let k = 0
let k1 = 0
let k2 = 0
let k3 = 0
let lv = 0
let tn = 0
let te = 0
let ta = 0
let tb = 0
let run = 0
let pass = 0
let lastp = -99
let pa = -99
let cmlo = 99
let cmhi = -99
let ok = 1
* sc 0: walk A down, 1: walk B down, 2: walk A up, 3: walk B up
while sc < 4
  if sc = 0
    let c0 = 2.0
    let ds = -0.5
    let nl = 5
  end
  if sc = 2
    let c0 = 2.0
    let ds = 0.5
    let nl = ceil((vtop - 2.0)/0.5 - 1e-6) + 1
  end
  if sc = 1
    let c0 = pa
    let ds = -0.05
    let nl = 11
  end
  if sc = 3
    let c0 = pa
    let ds = 0.05
    let nl = 11
  end
* the levels, clamped to the rails
  let j = 0
  while j < nl
    let lv = c0 + ds*j
    if lv < 0
      let lv = 0
    end
    if lv > vtop
      let lv = vtop
    end
    let lvl[j] = lv
    let j = j + 1
  end
  let pw[0] = 0
  let pw[1] = c0
  let k = 2
  let j = 1
  while j < nl
    let tn = tp + 2*tp*j
    let k1 = k + 1
    let k2 = k + 2
    let k3 = k + 3
    let pw[k] = tn
    let jm = j - 1
    let pw[k1] = lvl[jm]
    let pw[k2] = tn + 0.5e-9
    let pw[k3] = lvl[j]
    let k = k + 4
    let j = j + 1
  end
  let te = tp + 2*tp*nl
  let jm = nl - 1
  let lv = lvl[jm]
  let j = 1
  while k < npw
    let k1 = k + 1
    let pw[k] = te + j*1e-9
    let pw[k1] = lv
    let k = k + 2
    let j = j + 1
  end
  alter @vcm[pwl] = pw
  set tstop = $&te
  tran 0.05n $tstop
* the unbroken run of passing levels from the first; a level repeated at the rail counts once
  let j = 0
  let run = 1
  let lastp = -99
  while j < nl
    let ta = tp + 2*tp*j + tp - 0.1e-9
    let tb = ta + tp
    meas tran oa find v(out) at=$&ta
    meas tran ob find v(out) at=$&tb
    let pass = 0
    if (oa < vlo) & (ob > vhi)
      let pass = 1
    end
    if run > 0
      if pass > 0
        let lastp = lvl[j]
      else
        let run = 0
      end
    end
    let j = j + 1
  end
  echo walk $&sc from $&c0 V in steps of $&ds V: last passing level $&lastp V, unbroken to the end: $&run
  if sc = 0
    if lastp < -90
      echo error: CM 2.0 V does not pass
      let ok = 0
      break
    end
    let pa = lastp
    if run > 0
      let cmlo = lastp
      let sc = sc + 1
    end
  end
  if sc = 2
    if lastp < -90
      echo error: CM 2.0 V does not pass
      let ok = 0
      break
    end
    let pa = lastp
    if run > 0
      let cmhi = lastp
      let sc = sc + 1
    end
  end
  if sc = 1
    if lastp < -90
      echo error: walk B down fails at its first level, which walk A passed
      let ok = 0
      break
    end
    if run > 0
      if lastp > 0.001
        echo error: walk B down passes all its levels to $&lastp V: the limit is not bracketed
        let ok = 0
        break
      end
    end
    let cmlo = lastp
  end
  if sc = 3
    if lastp < -90
      echo error: walk B up fails at its first level, which walk A passed
      let ok = 0
      break
    end
    if run > 0
      if lastp < vtop - 0.001
        echo error: walk B up passes all its levels to $&lastp V: the limit is not bracketed
        let ok = 0
        break
      end
    end
    let cmhi = lastp
  end
  let sc = sc + 1
end
if ok > 0
  echo RESULT cm_low_x $&cmlo
  echo RESULT cm_high_x $&cmhi
end
.endc
.end
