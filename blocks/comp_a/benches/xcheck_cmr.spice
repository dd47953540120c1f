* comp_a cross-check (issue 17) of the common-mode range bench: static, not transient. At each CM
* from 2 V down to 0 V and up to VDD in 0.05 V steps, two DC sweeps of the differential input:
* up from -300 mV to +300 mV (out must end high) and down from +300 mV to -300 mV (out must end low);
* the CM is resolved when both hold. cm_low_dc / cm_high_dc: the ends of the resolved span around 2 V.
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
vdh dh 0 0
ep inp cm dh 0 1
en inn cm dh 0 -1
xdut inp inn out vdd vss ib0 comp_a
.nodeset v(xbias.a)=1.0 v(xbias.y)=2.0 v(xbias.x)=2.2 v(xbias.s)=0 v(xbias.s1)=2.7
+ v(xbias.xr1.x0.t1)=1.0 v(xbias.xr1.x0.t2)=0
.control
let vh = @VDD@/2
let hw = @SWING@/2
* every vector the loops assign is made here, before any analysis, in the const plot (visible from
* every analysis plot; a vector first made after a 'dc' would live in that dc's plot only)
let cmlo = 99
let cmhi = -99
let nn = 0
let olow = 0
let ohigh = 0
let k = 0
while k < 41
  let cmx = 2.0 - 0.05*k
  if cmx < -0.001
    break
  end
  alter vcm dc = $&cmx
  dc vdh $&hw -$&hw -0.01
  let nn = length(v(out)) - 1
  let olow = v(out)[nn]
  dc vdh -$&hw $&hw 0.01
  let nn = length(v(out)) - 1
  let ohigh = v(out)[nn]
  if (ohigh > vh) & (olow < vh)
    let cmlo = cmx
  else
    break
  end
  let k = k + 1
end
if cmlo < 2.01
  let k = 0
  while k < 80
    let cmx = 2.0 + 0.05*k
    if cmx > @VDD@ + 0.001
      break
    end
    alter vcm dc = $&cmx
    dc vdh $&hw -$&hw -0.01
    let nn = length(v(out)) - 1
  let olow = v(out)[nn]
    dc vdh -$&hw $&hw 0.01
    let nn = length(v(out)) - 1
  let ohigh = v(out)[nn]
    if (ohigh > vh) & (olow < vh)
      let cmhi = cmx
    else
      break
    end
    let k = k + 1
  end
end
if cmlo < 90
  echo RESULT cm_low_dc $&cmlo
end
if cmhi > -90
  echo RESULT cm_high_dc $&cmhi
end
.endc
.end
