* comp_c cross-check (issue 17) of the common-mode range bench: static, not transient. At each CM from
* 2 V down to 0 V and up to VDD in 0.05 V steps (and the rail itself), two DC sweeps of the
* differential input uBus = 2*vdp: up from -300 mV to +300 mV (out must end above 0.9 VDD) and down
* from +300 mV to -300 mV (out must end below 0.1 VDD), 20 mV steps; the CM is resolved when both
* hold.
* cm_low_dc / cm_high_dc: the ends of the resolved span around 2 V.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@ROOT@/blocks/bias/bias.spice"
.temp @TEMP@
.param vdd=@VDD@ sw=@SWING@
vdd vdd 0 {vdd}
xb vdd 0 ib0 ib1 ib2 ib3 bias
xd1 ib1 ib1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xd3 ib3 ib3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
vcm cm 0 2.0
vdp inp cm 0
edm inn cm inp cm -1
xdut inp inn out vdd 0 ib0 comp_c
.control
set num_threads=1
let thi = 0.9*@VDD@
let tlo = 0.1*@VDD@
let hw = @SWING@/2
let mhw = -hw
* every vector the loops assign is made here, before any analysis, in the const plot
let cmlo = 99
let cmhi = -99
let nn = 0
let olow = 0
let ohigh = 0
let k = 0
let cmx = 2.0
let last = 0
while k < 42
  let cmx = 2.0 - 0.05*k
  let last = 0
  if cmx < 0.001
    let cmx = 0
    let last = 1
  end
  alter vcm dc = $&cmx
  dc vdp $&hw $&mhw -0.01
  let nn = length(v(out)) - 1
  let olow = v(out)[nn]
  dc vdp $&mhw $&hw 0.01
  let nn = length(v(out)) - 1
  let ohigh = v(out)[nn]
  if (ohigh > thi) & (olow < tlo)
    let cmlo = cmx
  else
    break
  end
  if last > 0.5
    break
  end
  let k = k + 1
end
if cmlo < 2.01
  let k = 0
  while k < 80
    let cmx = 2.0 + 0.05*k
    let last = 0
    if cmx > @VDD@ - 0.001
      let cmx = @VDD@
      let last = 1
    end
    alter vcm dc = $&cmx
    dc vdp $&hw $&mhw -0.01
    let nn = length(v(out)) - 1
    let olow = v(out)[nn]
    dc vdp $&mhw $&hw 0.01
    let nn = length(v(out)) - 1
    let ohigh = v(out)[nn]
    if (ohigh > thi) & (olow < tlo)
      let cmhi = cmx
    else
      break
    end
    if last > 0.5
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
