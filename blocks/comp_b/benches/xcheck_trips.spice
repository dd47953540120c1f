* comp_b cross-check (issue 17) of the hysteresis bench (coarse + 0.02 mV/ns ramps read by meas):
* stepped static input with the clock running. Each step holds the differential input for whole
* clock periods (steps change in the middle of the reset phase, 0.78 ns before a sampling edge), so
* the comparator decides on a held input, not on a moving one. Three transients, each: 11.7 ns at
* -80 mV (state low), an up staircase, 12.5 ns at +80 mV (state high), a down staircase; the first
* step of each staircase is held 4 periods longer (the jump from +-80 mV settles).
*   1. 4 mV steps of 2 periods, from -12 to +80 mV (up) and +12 to -80 mV (down); the output may
*      cross in the step after the deciding one (latency up to ~4.7 ns): the trip lies within 2 steps;
*   2. 1 mV steps of 4 periods over that bracket (the deciding sample is the 1st..3rd of the step,
*      the crossing still inside it): the trip lies within 1 step;
*   3. 0.1 mV steps of 4 periods over that bracket (13 steps: the up staircase 11.7..186.7 ns, the down
*      one from 199.2 ns): its waveform (vid, out) goes to the flow's own trip finder (decode xtrip,
*      the first rising crossing after 11 ns, the first falling one after 195 ns), which reads the
*      input level of the step in which out crosses VDD/2: each trip read late by less than one step
*      (0.1 mV), in its own direction.
* Within ~0.1..0.2 mV of a trip (extracted, ss/125/2.97) the decision can chatter: a sample decides
* high, the next low (the Ih steering edge kicks the preamplifier output back through XMH1/XMH2), the
* next high again. The first crossing of each direction is the trip; the trip finder is therefore
* given the start of each staircase (xtrips, which takes the first fall after the first rise, would
* take the chatter). hyst_x: the difference of the two trips of staircase 3 read here by 'meas' (the
* same first crossings), for the hysteresis comparison.
* A staircase that trips on its first step (the bracket missed the trip) is an error, not a number.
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
let hx = 0
while st < 3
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
  if st < 2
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
  let hx = lu - ld
  echo RESULT hyst_x $&hx
  echo RESULT trip_up_x $&lu
  echo RESULT trip_dn_x $&ld
  let vid = v(inp) - v(inn)
  wrdata @WRDATA@ vid v(out)
end
.endc
.end
