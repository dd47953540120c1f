* regulator cross-check of reg_vout_3sigma (block.tcl 'xcheck', -samples): the same seeds as the first
* samples of mc.spice (the flow writes them as @MCSEEDS@), each sample's output by another method: the
* end of a DC sweep of the supply from 0 V (100 steps, every step's Newton started from the step below,
* reltol 1e-3) instead of the state of a power-up transient. Each sample's mismatch is drawn when the
* circuit is loaded (setseed, reset), so the two decks hold the same devices.
.lib "@LIB@" @CORNER@
.include "@DUT_BANDGAP@"
.include "@DUT@"
.temp @TEMP@
vdd vdd 0 dc @VDD@
vss vss 0 0
xbg vdd vss vbg bandgap
xreg vdd vss vbg vout vout regulator
vctl ctl 0 dc @LOAD@
bload vout 0 i = v(ctl)*tanh(v(vout)/0.05)
.control
set num_threads=1
foreach s @MCSEEDS@
  setseed $s
  reset
  option rshunt=1e15
  let step = @VDD@/100
  dc vdd 0 @VDD@ $&step
  let n = length(v(vout))
  let vo = v(vout)[n-1]
  echo RESULT vout_sweep $&vo
  destroy all
end
.endc
.end
