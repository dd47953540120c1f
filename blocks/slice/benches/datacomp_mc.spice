* slice data comparator (comparator 0, output xdut.c0) measured in place, under mismatch:
* Monte Carlo, @NMC@ samples, seed @SEED@. Per sample a slow triangle of uBus at CM 2 V,
* held at -80 mV (c0 settles low), then -80 -> +80 -> -80 mV (0.1 mV/ns: a 5 ns comparator delay
* moves a trip point by 0.5 mV).
*   vup / vdn : uBus at which c0 rises / falls
*   offset = (vup + vdn)/2 (the trip-point centre), hyst = vup - vdn
* This is the check that catches a mis-sized input device or an opened hysteresis path of the
* data comparator inside the slice (issue 7).
.lib "@LIB@" @CORNER@
.include "@DUT@"
.option method=gear
.temp @TEMP@
.param vdd=@VDD@
vdd vdd 0 {vdd}
.include "@BLOCKDIR@/benches/dut_@LEVEL@_@TOPO@.inc"
vu u 0 pwl(0 -0.08 0.2u -0.08 1.8u 0.08 3.4u -0.08)
ebp bp 0 vol='2.0 + v(u)/2'
ebm bm 0 vol='2.0 - v(u)/2'
cl1 rdata 0 20f
cl2 ridle 0 20f
.control
setseed @SEED@
let k = 0
while k < @NMC@
  reset
  tran 1n 3.4u
  meas tran vup find v(u) when v(@C0@)={@VDD@/2} rise=1
  meas tran vdn find v(u) when v(@C0@)={@VDD@/2} fall=1
  let offset = (vup + vdn)/2
  let hyst = vup - vdn
  echo RESULT offset $&offset
  echo RESULT hyst $&hyst
  destroy all
  let k = k + 1
end
.endc
.end
