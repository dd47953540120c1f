* comp_a input common-mode range: at each CM of a stepped list, v(inp,inn) = +300, -300, +300 mV
* (200 ns each, 100x the ~2..10 ns delay); the CM is resolved when out is high, low, high at the end
* of each step. Each run starts from the DC operating point at that CM, so no settling time is added.
* cm_low / cm_high: the lowest / highest CM reached from 2 V without a failure, to 0.05 V: 0.25 V steps
* until the first failure (or the rail), then 0.05 V steps from the last CM that passed; each limit is
* bracketed: the next 0.05 V step fails, or it is the rail (0 V, VDD) itself (issue 18: the old list
* stopped at 0.7 and 3.1 V and reported its ends). cm_low_open / cm_high_open: 1 at the rail.
* out_idle: out / VDD with both inputs at 0 V (low-power idle): must be a defined level.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@ROOT@/blocks/bias/bias.spice"
.temp @TEMP@
.param vdd=@VDD@ sw=@SWING@
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss ib0 ib1 ib2 ib3 bias
xd1 ib1 ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xd2 ib2 ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xd3 ib3 ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
vcm cm 0 2.0
vdh dh 0 pwl(0 {sw/2} 0.2u {sw/2} 0.201u {-sw/2} 0.4u {-sw/2} 0.401u {sw/2} 0.6u {sw/2})
ep inp cm dh 0 1
en inn cm dh 0 -1
xdut inp inn out vdd vss ib0 comp_a
cl out 0 50f
* start the DC operating point near the running bias point: in a few Monte Carlo samples (1 of 30 at
* tt and at ss pex; 2 of 9000 on the full grid with only a and y set; nowhere else) Newton landed on a
* non-physical solution of the xhigh_po resistor's voltage-coefficient model (v(xbias.a) ~ 1.4e5 V,
* bias off). Every bias node is given (values of the running point at tt/27/3.3, incl. the resistor's
* internal nodes). Only a start guess: the solution is the circuit's.
.nodeset v(xbias.a)=1.0 v(xbias.y)=2.0 v(xbias.x)=2.2 v(xbias.s)=0 v(xbias.s1)=2.7
+ v(xbias.xr1.x0.t1)=1.0 v(xbias.xr1.x0.t2)=0
.control
set num_threads=1
let vh = @VDD@/2
let vtop = @VDD@
* one CM tried: 'alter vcm', transient, out high/low/high at the end of each 200 ns step
* (written out per direction and step size: ngspice control blocks have no functions)
let cmlo = 99
let cmx = 2.0
let stp = 0.25
let fine = 0
while 1
  alter vcm dc = $&cmx
  tran 2n 0.6u
  meas tran o1 find v(out) at=0.19u
  meas tran o2 find v(out) at=0.39u
  meas tran o3 find v(out) at=0.59u
  if (o1 > vh) & (o2 < vh) & (o3 > vh)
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
  let cmx = 2.25
  let stp = 0.25
  let fine = 0
  while 1
    alter vcm dc = $&cmx
    tran 2n 0.6u
    meas tran o1 find v(out) at=0.19u
    meas tran o2 find v(out) at=0.39u
    meas tran o3 find v(out) at=0.59u
    if (o1 > vh) & (o2 < vh) & (o3 > vh)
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
  echo RESULT cm_low $&cmlo
  let lo_open = 0
  if cmlo < 0.001
    let lo_open = 1
  end
  echo RESULT cm_low_open $&lo_open
end
if cmhi > -90
  echo RESULT cm_high $&cmhi
  let hi_open = 0
  if cmhi > vtop - 0.001
    let hi_open = 1
  end
  echo RESULT cm_high_open $&hi_open
end
* idle: both lines at 0 V
alter vcm dc = 0
alter @vdh[pwl] = [ 0 0 0.6u 0 ]
tran 2n 0.6u
meas tran oid find v(out) at=0.59u
let oidn = oid / @VDD@
echo RESULT out_idle $&oidn
.endc
.end
