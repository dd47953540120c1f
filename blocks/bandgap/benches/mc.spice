* bandgap Monte Carlo (bg_vout_3sigma): one sample of device mismatch per seed of the flow (@CORNER@
* is a *_mm section: fet threshold, PNP saturation current and gain, xhigh_po body and head, MIM);
* the DC operating point per sample, as the end of a supply sweep from 0 V (dc.spice says why). vos = v(va) - v(vb): the amplifier's input offset as the loop
* holds it (informational; the hand sizing compares it with the pair and load mismatch).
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
  let step = @VDD@/100
  dc vdd 0 @VDD@ $&step
  let n = length(v(vbg))
  let vout = v(vbg)[n-1]
  let vos = v(xdut.va)[n-1] - v(xdut.vb)[n-1]
  echo RESULT vbg $&vout
  echo RESULT vos $&vos
  destroy all
end
.endc
.end
