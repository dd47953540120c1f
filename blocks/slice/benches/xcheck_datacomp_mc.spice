* slice cross-check (issue 17) of the datacomp Monte Carlo (the data comparator's trips by static DC
* sweeps per sample): the same samples (the same seeds, so the same mismatch draw), each sample's
* trips on a transient triangle of uBus at CM 2 V instead: held at -50 mV (c0 settles low), then
* -50 -> +50 -> -50 mV at 0.1 mV/ns, read with meas where c0 crosses VDD/2 rising, then falling.
* A ramp reads each trip late by the decision stage's regeneration delay times the rate (the centre
* keeps, the hysteresis reads larger: the tolerance in block.tcl). offset = (vup + vdn)/2,
* hyst = vup - vdn, per sample.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.option method=gear rshunt=1e12 @SOLVER@
.temp @TEMP@
.param vdd=@VDD@
vdd vdd 0 {vdd}
.include "@BLOCKDIR@/benches/dut_@LEVEL@_@TOPO@.inc"
vu u 0 pwl(0 -0.05 0.2u -0.05 1.2u 0.05 2.2u -0.05)
ebp bp 0 vol='@CM@ + v(u)/2'
ebm bm 0 vol='@CM@ - v(u)/2'
cl1 rdata 0 20f
cl2 ridle 0 20f
.control
set num_threads=1
foreach s @MCSEEDS@
  setseed $s
  reset
  tran 1n 2.2u
  * a non-physical DC point (benches/datacomp_mc.spice) makes the sample an error, never a value
  let a0 = abs(v(xdut.xbias.a)[0]) + abs(v(xdut.bps)[0]) + abs(v(xdut.bms)[0])
  if a0 > 10
    echo Error: sample seed $s: non-physical DC point (bias/level-shift nodes)
  end
  meas tran vup find v(u) when v(@C0@)={@VDD@/2} rise=1 td=0.2u
  meas tran vdn find v(u) when v(@C0@)={@VDD@/2} fall=1 td=1.2u
  let offset = (vup + vdn)/2
  let hyst = vup - vdn
  echo RESULT offset $&offset
  echo RESULT hyst $&hyst
  destroy all
end
.endc
.end
