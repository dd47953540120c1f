* slice cross-check (issue 17) of the window_mc Monte Carlo (the window edges by static DC sweeps per
* sample): the same samples (the same seeds, so the same mismatch draw), each sample's four edges on
* the slow ramp of benches/xcheck_window.spice (0 -> 140 mV fast, 140 -> 310 -> 140 mV at RRATE mV/ns,
* then the same at negative uBus), read with meas where c1 / c2 cross VDD/2. Results as window_mc.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.option method=gear rshunt=1e12 @SOLVER@
.temp @TEMP@
.param vdd=@VDD@ rr={@RRATE@*1e6}
.param ts={0.17/rr}
vdd vdd 0 {vdd}
.include "@BLOCKDIR@/benches/dut_@LEVEL@_@TOPO@.inc"
vu u 0 pwl(0 0 0.1e-6 0 0.15e-6 0.14 {0.15e-6+ts} 0.31 {0.15e-6+2*ts} 0.14
+ {0.25e-6+2*ts} -0.14 {0.25e-6+3*ts} -0.31 {0.25e-6+4*ts} -0.14)
ebp bp 0 vol='@CM@ + v(u)/2'
ebm bm 0 vol='@CM@ - v(u)/2'
cl1 rdata 0 20f
cl2 ridle 0 20f
.control
set num_threads=1
let ts = 0.17/(@RRATE@*1e6)
let tend = 0.25e-6 + 4*ts
let tup = 0.15e-6 + ts
let tneg = 0.25e-6 + 2*ts
let tnegb = 0.25e-6 + 3*ts
foreach s @MCSEEDS@
  setseed $s
  reset
  tran 1n $&tend
  * a non-physical DC point (benches/window_mc.spice) makes the sample an error, never a value
  let a0 = abs(v(xdut.xbias.a)[0]) + abs(v(xdut.bps)[0]) + abs(v(xdut.bms)[0])
  if a0 > 10
    echo Error: sample seed $s: non-physical DC point (bias/level-shift nodes)
  end
  meas tran udata1 find v(u) when v(@C1@)={@VDD@/2} rise=1
  meas tran iwp    find v(u) when v(@C1@)={@VDD@/2} fall=1 td=$&tup
  meas tran udata0 find v(u) when v(@C2@)={@VDD@/2} fall=1 td=$&tneg
  meas tran iwn    find v(u) when v(@C2@)={@VDD@/2} rise=1 td=$&tnegb
  let iwnp = -iwn
  echo RESULT udata1 $&udata1
  echo RESULT udata0 $&udata0
  echo RESULT iwp $&iwp
  echo RESULT iwn $&iwnp
  destroy all
end
.endc
.end
