* bandgap cross-check of bg_vout_3sigma (block.tcl 'xcheck', -samples): the same seeds as the first
* samples of mc.spice (the flow writes them as @MCSEEDS@), each sample's output by another method: a
* plain operating point ('op': Newton from the all-zero guess, with ngspice's gmin and source stepping
* when it fails) instead of the end of a supply sweep from 0 V. Each sample's mismatch is drawn
* when the circuit is loaded (setseed, reset), so the two decks hold the same devices.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.temp @TEMP@
vdd vdd 0 @VDD@
vss vss 0 0
xdut vdd vss vbg bandgap
.control
set num_threads=1
foreach s @MCSEEDS@
  setseed $s
  reset
  op
  let vout = v(vbg)
  echo RESULT vbg_op $&vout
  destroy all
end
.endc
.end
