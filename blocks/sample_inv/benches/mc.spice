* sample_inv Monte Carlo bench: switching threshold of the inverter, fixed seed
.lib "@LIB@" @CORNER@
.include "@DUT@"
.temp @TEMP@
vdd vdd 0 @VDD@
vin in 0 0
xdut in out vdd 0 sample_inv
.control
setseed @SEED@
let k = 0
while k < @NMC@
  reset
  dc vin 0 @VDD@ 0.005
  meas dc vm when v(out)=v(in)
  echo RESULT vm $&vm
  let k = k + 1
end
.endc
.end
