* comp_b cross-check (issue 17) of the Monte Carlo offset (offset_mc: a 2 mV/ns triangle read by meas,
* each trip read late by the wait for the next sampling edge: per sample up to ~+-3.1 mV from the clock
* grid plus ~+-0.5 mV from the rise/fall latency difference). The same samples (the same seeds, so the
* same mismatch draw), each sample's trip-point centre from a stepped static input with the clock
* running (the staircases of xcheck_trips.spice, two stages): 4 mV steps of 2 periods, then 1 mV steps
* of 4 periods over the bracket; up trip in (lu - 1 mV, lu], down trip in [ld, ld + 1 mV): the centre
* (lu + ld)/2 is within +-0.5 mV. A staircase that trips on its first step is an error, not a number.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@ROOT@/blocks/bias/bias.spice"
.temp @TEMP@
.param vdd=@VDD@ vcm=@CM@ tclk=3.125n
Vdd vdd 0 {vdd}
Xb vdd 0 ib ib1 ib2 ib3 bias
Vd1 ib1 0 1.0
Vd2 ib2 0 1.0
Vd3 ib3 0 1.0
Vclk clk 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
* the staircase (its points are written by the control block before each transient)
Vdf vdiff 0 pwl(0 -0.08 1n -0.08)
Bp inp 0 v = {vcm} + v(vdiff)/2
Bm inn 0 v = {vcm} - v(vdiff)/2
Xdut inp inn out vdd 0 ib clk comp_b
Cl out 0 50f
* start the operating point near the running bias point (a Monte Carlo sample may otherwise land on a
* non-physical solution of the bias resistor's model, seen in comp_a's and comp_c's benches); checked below
.nodeset v(xb.a)=1.0 v(xb.y)=2.0 v(xb.x)=2.2 v(xb.s)=0 v(xb.s1)=2.7
+ v(xb.xr1.x0.t1)=1.0 v(xb.xr1.x0.t2)=0
* gear (see hysteresis.spice); KLU with a 1e12 ohm shunt (3.6x faster on the extracted netlist)
.option method=gear klu rshunt=1e12
.control
set num_threads=1
* every vector the loops assign is made here, in the const plot
let tk = 3.125e-9
let vh = @VDD@/2
let dl = vector(3)
let dl[0] = 4e-3
let dl[1] = 1e-3
let dl[2] = 0.1e-3
let ncy = vector(3)
let ncy[0] = 2
let ncy[1] = 4
let ncy[2] = 4
* steps the output may lag behind the deciding one (2-period steps: 1; 4-period steps: 0)
let lag = vector(3)
let lag[0] = 2
let lag[1] = 1
let lag[2] = 1
let nw = 4
let a0 = 0
let cen = 0
let su = -12e-3
let sd = 12e-3
let ns = 24
let npw = 300
let pw = vector(300)
let st = 0
let k = 0
let k1 = 0
let k2 = 0
let k3 = 0
let i = 0
let lv = 0
let tn = 0
let ta = 3.75*tk
let tu = 0
let tb = 0
let te = 0
let lu = 0
let ld = 0
let ok = 1
let dn = 0
let s1 = 0
let dx = 0
let gx = 0
foreach s @MCSEEDS@
  setseed $s
  reset
  let su = -12e-3
  let sd = 12e-3
  let ns = 24
  let st = 0
  let ok = 1
  while st < 2
    let dn = dl[st]
* -80 mV from 0 to ta
    let pw[0] = 0
    let pw[1] = -0.08
    let k = 2
    let lv = -0.08
    let i = 0
    while i < ns
      let tn = ta
      if i > 0
        let tn = ta + (nw + i*ncy[st])*tk
      end
      let k1 = k + 1
      let k2 = k + 2
      let k3 = k + 3
      let pw[k] = tn
      let pw[k1] = lv
      let lv = su + i*dn
      let pw[k2] = tn + 50e-12
      let pw[k3] = lv
      let k = k + 4
      let i = i + 1
    end
    let tu = ta + (nw + ns*ncy[st])*tk
    let k1 = k + 1
    let k2 = k + 2
    let k3 = k + 3
    let pw[k] = tu
    let pw[k1] = lv
    let lv = 0.08
    let pw[k2] = tu + 50e-12
    let pw[k3] = lv
    let k = k + 4
    let tb = tu + 4*tk
    let i = 0
    while i < ns
      let tn = tb
      if i > 0
        let tn = tb + (nw + i*ncy[st])*tk
      end
      let k1 = k + 1
      let k2 = k + 2
      let k3 = k + 3
      let pw[k] = tn
      let pw[k1] = lv
      let lv = sd - i*dn
      let pw[k2] = tn + 50e-12
      let pw[k3] = lv
      let k = k + 4
      let i = i + 1
    end
    let te = tb + (nw + ns*ncy[st])*tk
* pad with the last level (the source vector has a fixed length)
    let i = 1
    while k < npw
      let k1 = k + 1
      let pw[k] = te + i*1e-9
      let pw[k1] = lv
      let k = k + 2
      let i = i + 1
    end
    alter @vdf[pwl] = pw
    set tstop = $&te
    tran 0.2n $tstop
    let a0 = v(xb.a)[0]
    if abs(a0) > 5
      echo error: sample seed $s: non-physical bias point v(xb.a) = $&a0 V
      let ok = 0
      break
    end
    meas tran lum find v(vdiff) when v(out)=$&vh rise=1 td=$&ta
    meas tran ldm find v(vdiff) when v(out)=$&vh fall=1 td=$&tb
    let lu = lum
    let ld = ldm
    if lu < su + 0.5*dn
      echo error: stage $&st: the up staircase trips on its first step ($&lu V): bracket missed
      let ok = 0
      break
    end
    if ld > sd - 0.5*dn
      echo error: stage $&st: the down staircase trips on its first step ($&ld V): bracket missed
      let ok = 0
      break
    end
    echo stage $&st: staircase steps $&dn V: up trip read at $&lu V, down trip at $&ld V
    if st < 1
* next staircase: from 2 of its steps below the bracket (lu - lag x step, lu] up to its top
      let s1 = st + 1
      let dx = dl[s1]
      let gx = lag[st]*dn
      let su = lu - gx - 2*dx
      let sd = ld + gx + 2*dx
      let ns = floor((gx + 2*dx)/dx + 1.5)
    end
    let st = st + 1
  end

  if ok > 0
    let cen = (lu + ld)/2
    echo RESULT offset $&cen
  end
  destroy all
end
.endc
.end
