* comp_b input common-mode range and low-power idle hold. At each CM tried, one transient from the DC
* operating point at that CM: v(inp,inn) = +300, -300, +300 mV for tph = 20 ns each (the clock runs;
* 20 ns = ~2x the worst delay at CM 2 V, extracted ss/125/2.97); the CM is resolved when out is high,
* low, high at the end of the three steps (> 0.8 VDD, < 0.2 VDD).
* cmr_low / cmr_high: the lowest / highest CM reached from 2 V without a failure, to 0.05 V: 0.5 V steps
* until the first failure (or the rail), then 0.05 V steps from the last CM that passed; each limit is
* bracketed: the next 0.05 V step fails, or it is the rail (0 V, VDD) itself. cm_low_open /
* cm_high_open: 1 at the rail (the range is not limited inside 0..VDD).
* (Issue 18: the former bench ran one CM staircase 0, 0.5, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, VDD and
* reported its steps: cmr_low 1.0 V where 0.8 V was measured, cmr_high = VDD, the top of the list.)
* Low-power idle: CM 2 V, -300 then +300 mV (out high), then BP = BM = 0 V for 30 ns:
* lp_hold_min = lowest v(out) in its last 25 ns (the held decision must stay high, > 0.8 VDD).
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
Vcm cm 0 2.0
Vd vd 0 pwl(0 {sw} {tph} {sw} {tph+0.5n} {-sw} {2*tph} {-sw} {2*tph+0.5n} {sw} {3*tph} {sw})
* vlp = 1, or 0 for the low-power idle (both lines at 0 V)
Vlp lp 0 pwl(0 1 1u 1)
Bp inp 0 v = v(cm) + v(lp)*v(vd)/2
Bm inn 0 v = v(cm) - v(lp)*v(vd)/2
Xdut inp inn out vdd 0 ib clk comp_b
* output load 50 fF, as comp_a's and comp_c's benches (issue 18: was 20 fF)
Cl out 0 50f
.save v(out) v(cm) v(inp) v(inn)
* Integration: the default trapezoidal rule with a 50 ps maximum step (full-grid experience, session 4:
* gear stopped on 'timestep too small' at a clock edge in 2 cmr runs, trapezoidal ran them all).
* KLU with a 1e12 ohm shunt on every node (3x faster on the extracted netlist, identical results).
.option klu rshunt=1e12
.control
* Early stop: at ff_rh/125/3.63 (the full grid of session 7) a CM step's transient stopped on 'timestep
* too small' at a clock edge (gear, 50 ps); each transient that ends early is run again with 10 ps steps
* (RETRY: the flow drops the abort lines of the run being redone; an abort of the re-run stays an error).
set num_threads=1
let vtop = @VDD@
let vhi = 0.8*@VDD@
let vlo = 0.2*@VDD@
* one CM tried: 'alter vcm', transient, out high/low/high at the end of each step
* (written out per direction: ngspice control blocks have no functions)
let t1 = 20e-9 - 0.1e-9
let t2 = 40e-9 - 0.1e-9
let t3 = 60e-9 - 0.1e-9
let cmlo = 99
let cmx = 2.0
let stp = 0.5
let fine = 0
while 1
  alter vcm dc = $&cmx
  tran 0.05n 60n
  let tl = time[length(time)-1]
  if tl < 59.9e-9
    echo RETRY transient stopped at $&tl s (CM $&cmx V), re-run with 10 ps steps
    tran 0.01n 60n
  end
  meas tran o1 find v(out) at=$&t1
  meas tran o2 find v(out) at=$&t2
  meas tran o3 find v(out) at=$&t3
  if (o1 > vhi) & (o2 < vlo) & (o3 > vhi)
    let cmlo = cmx
    if cmx < 0.001
      break
    end
    let cmx = cmx - stp
    if cmx < 0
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
  end
end
let cmhi = -99
if cmlo < 2.01
  let cmhi = 2.0
  let cmx = 2.5
  let stp = 0.5
  let fine = 0
  while 1
    alter vcm dc = $&cmx
    tran 0.05n 60n
    let tl = time[length(time)-1]
    if tl < 59.9e-9
      echo RETRY transient stopped at $&tl s (CM $&cmx V), re-run with 10 ps steps
      tran 0.01n 60n
    end
  let tl = time[length(time)-1]
  if tl < 59.9e-9
    echo RETRY transient stopped at $&tl s (CM $&cmx V), re-run with 10 ps steps
    tran 0.01n 60n
  end
    meas tran o1 find v(out) at=$&t1
    meas tran o2 find v(out) at=$&t2
    meas tran o3 find v(out) at=$&t3
    if (o1 > vhi) & (o2 < vlo) & (o3 > vhi)
      let cmhi = cmx
      if cmx > vtop - 0.001
        break
      end
      let cmx = cmx + stp
      if cmx > vtop
        let cmx = vtop
      end
    else
      if fine > 0.5
        break
      end
      let fine = 1
      let stp = 0.05
      let cmx = cmhi + stp
    end
  end
end
if cmlo < 90
  echo RESULT cmr_low $&cmlo
  let lo_open = 0
  if cmlo < 0.001
    let lo_open = 1
  end
  echo RESULT cm_low_open $&lo_open
else
  echo cmr: CM 2.0 V itself does not pass, no result
end
if cmhi > -90
  echo RESULT cmr_high $&cmhi
  let hi_open = 0
  if cmhi > vtop - 0.001
    let hi_open = 1
  end
  echo RESULT cm_high_open $&hi_open
end
* low-power idle: CM 2 V, -300 mV for 20 ns, +300 mV for 20 ns (out high), then both lines at 0 V
alter vcm dc = 2.0
alter @vd[pwl] = [ 0 -@SWING@ 20n -@SWING@ 20.5n @SWING@ 70n @SWING@ ]
alter @vlp[pwl] = [ 0 1 40n 1 40.5n 0 70n 0 ]
tran 0.05n 70n
let tl = time[length(time)-1]
if tl < 69.9e-9
  echo RETRY transient stopped at $&tl s (low-power idle), re-run with 10 ps steps
  tran 0.01n 70n
end
meas tran o2 find v(out) at=39.9n
meas tran lpmin min v(out) from=45n to=70n
echo RESULT lp_before $&o2
echo RESULT lp_hold_min $&lpmin
wrdata @WRDATA@ v(inp) v(inn) v(out)
.endc
.end
