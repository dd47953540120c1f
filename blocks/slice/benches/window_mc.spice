* slice window thresholds under mismatch (Monte Carlo, @NMC@ samples, seed @SEED@):
* faster ramp than benches/window.spice (0.7 mV/ns; comparator delay adds a few mV, the same in
* every sample), uBus 0 -> +350 mV -> 0 -> -350 mV -> 0 at CM 2 V. Results as in window.spice.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.option method=gear
.temp @TEMP@
.param vdd=@VDD@
vdd vdd 0 {vdd}
.include "@BLOCKDIR@/benches/dut_@LEVEL@_@TOPO@.inc"
vu u 0 pwl(0 0 0.1u 0 0.6u 0.35 1.1u 0 1.6u -0.35 2.1u 0)
ebp bp 0 vol='2.0 + v(u)/2'
ebm bm 0 vol='2.0 - v(u)/2'
cl1 rdata 0 20f
cl2 ridle 0 20f
.control
setseed @SEED@
let k = 0
while k < @NMC@
  reset
  tran 0.5n 2.1u
  meas tran udata1 find v(u) when v(@C1@)={@VDD@/2} rise=1
  meas tran iwp    find v(u) when v(@C1@)={@VDD@/2} fall=1
  meas tran udata0 find v(u) when v(@C2@)={@VDD@/2} fall=1
  meas tran iwn    find v(u) when v(@C2@)={@VDD@/2} rise=1
  let iwn = -iwn
  echo RESULT udata1 $&udata1
  echo RESULT udata0 $&udata0
  echo RESULT iwp $&iwp
  echo RESULT iwn $&iwn
  destroy all
  let k = k + 1
end
.endc
.end
