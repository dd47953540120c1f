* comp_a input common-mode range: at each CM of a stepped list, v(inp,inn) = +300, -300, +300 mV
* (200 ns each); the CM is resolved when out is high, low, high at the end of each step.
* cm_low / cm_high: the lowest / highest CM of the list reached from 2 V without a failure.
* out_idle: out / VDD with both inputs at 0 V (low-power idle): must be a defined level.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@ROOT@/blocks/bias/bias.spice"
.temp @TEMP@
.param vdd=@VDD@
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss ib0 ib1 ib2 ib3 bias
xd1 ib1 ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xd2 ib2 ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xd3 ib3 ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
vcm cm 0 2.0
vdh dh 0 pwl(0 0.15 1.2u 0.15 1.201u -0.15 1.4u -0.15 1.401u 0.15 1.6u 0.15)
ep inp cm dh 0 1
en inn cm dh 0 -1
xdut inp inn out vdd vss ib0 comp_a
cl out 0 50f
.control
let vh = @VDD@/2
let cmlo = 99
foreach cm 2.0 1.8 1.6 1.5 1.4 1.3 1.2 1.1 1.0 0.9 0.8 0.7
  alter vcm dc = $cm
  tran 1n 1.6u
  meas tran o1 find v(out) at=1.19u
  meas tran o2 find v(out) at=1.39u
  meas tran o3 find v(out) at=1.59u
  if (o1 > vh) & (o2 < vh) & (o3 > vh)
    let cmlo = $cm
  else
    break
  end
end
let cmhi = -99
foreach cm 2.0 2.2 2.4 2.5 2.6 2.7 2.8 2.9 3.0 3.1
  alter vcm dc = $cm
  tran 1n 1.6u
  meas tran o1 find v(out) at=1.19u
  meas tran o2 find v(out) at=1.39u
  meas tran o3 find v(out) at=1.59u
  if (o1 > vh) & (o2 < vh) & (o3 > vh)
    let cmhi = $cm
  else
    break
  end
end
if cmlo < 90
  echo RESULT cm_low $&cmlo
end
if cmhi > -90
  echo RESULT cm_high $&cmhi
end
* idle: both lines at 0 V
alter vcm dc = 0
alter @vdh[pwl] = [ 0 0 1.6u 0 ]
tran 1n 1.6u
meas tran oid find v(out) at=1.59u
let oidn = oid / @VDD@
echo RESULT out_idle $&oidn
.endc
.end
