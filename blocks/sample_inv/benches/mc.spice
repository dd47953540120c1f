* sample_inv Monte Carlo bench: switching threshold of the inverter, fixed seed
.lib "@LIB@" @CORNER@
.include "@DUT@"
.temp @TEMP@
vdd vdd 0 @VDD@
vin in 0 0
xdut in out vdd 0 sample_inv
.control
* one sample per seed of the flow's list (this deck: @MCSEEDS@)
foreach s @MCSEEDS@
  setseed $s
  reset
  dc vin 0 @VDD@ 0.005
  meas dc vm when v(out)=v(in)
  echo RESULT vm $&vm
end
.endc
.end
