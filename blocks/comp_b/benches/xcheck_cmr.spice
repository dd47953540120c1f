* comp_b cross-check (issue 17) of the common-mode range bench (cmr.spice: one transient from the DC
* operating point at each CM tried, +300/-300/+300 mV): one continuous transient per direction
* instead, the clock running throughout. The CM walks in 0.05 V levels from 2.0 V down to 0 V (and, in
* a second transient, up to VDD, the rail itself the last level); at each level -300 mV for tph then
* +300 mV for tph (tph = 20 ns, as cmr.spice), the CM step at the start of the -300 mV half (the CM
* and the sign change together, the worst case for the preamplifier). A level passes when out is
* below 0.2 VDD at the end of its first half and above 0.8 VDD at the end of its second.
* cm_low_x / cm_high_x: the last level of the unbroken run of passing levels from 2.0 V.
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
* the CM staircase (its points are written by the control block before each transient)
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
let vtop = @VDD@
let vhi = 0.8*@VDD@
let vlo = 0.2*@VDD@
let tp = 20e-9
let pw = vector(200)
let npw = 200
let nl = 0
let j = 0
let k = 0
let k1 = 0
let k2 = 0
let k3 = 0
let lv = 0
let lvn = 0
let tn = 0
let te = 0
let ta = 0
let tb = 0
let run = 1
let cmlo = 99
let cmhi = -99
let dir = -1
let pass = 0
* dir -1: 2.0 V down to 0 V (41 levels); dir +1: 2.0 V up to VDD (the rail the last level)
while dir < 2
  if dir < 0
    let nl = 41
  else
    let nl = floor((vtop - 2.0)/0.05 + 1e-6) + 1
    if 2.0 + (nl - 1)*0.05 < vtop - 0.001
      let nl = nl + 1
    end
  end
  let pw[0] = 0
  let pw[1] = 2.0
  let k = 2
  let lv = 2.0
  let j = 0
  while j < nl
    let lvn = 2.0 + dir*0.05*j
    if dir > 0
      if lvn > vtop
        let lvn = vtop
      end
    end
    let tn = tp + 2*tp*j
    let k1 = k + 1
    let k2 = k + 2
    let k3 = k + 3
    let pw[k] = tn
    let pw[k1] = lv
    let pw[k2] = tn + 0.5e-9
    let pw[k3] = lvn
    let lv = lvn
    let k = k + 4
    let j = j + 1
  end
  let te = tp + 2*tp*nl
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
  let j = 0
  let run = 1
  while j < nl
    let ta = tp + 2*tp*j + tp - 0.1e-9
    let tb = ta + tp
    meas tran oa find v(out) at=$&ta
    meas tran ob find v(out) at=$&tb
    let pass = 0
    if (oa < vlo) & (ob > vhi)
      let pass = 1
    end
    let lvn = 2.0 + dir*0.05*j
    if lvn > vtop
      let lvn = vtop
    end
    if run > 0
      if pass > 0
        if dir < 0
          let cmlo = lvn
        else
          let cmhi = lvn
        end
      else
        let run = 0
      end
    end
    let j = j + 1
  end
  let dir = dir + 2
end
if cmlo < 90
  echo RESULT cm_low_x $&cmlo
end
if cmhi > -90
  echo RESULT cm_high_x $&cmhi
end
.endc
.end
