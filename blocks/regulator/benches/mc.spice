* regulator Monte Carlo (reg_vout_3sigma): one sample of device mismatch per seed of the flow (@CORNER@
* is a *_mm section: fet threshold, PNP, xhigh_po and high_po body and head, MIM), in the bandgap and
* the regulator together; the output at LOAD per sample, the state of a power-up (ngspice optran: every
* source ramped from 0 over 10 us, the transient's state at 60 us; reltol 1e-4 and rshunt 1e15 as in
* dc.spice (which says why not 1e12), which says why not the end of a supply sweep: one sample's sweep at tt also stopped on an
* out-of-range xhigh_po excursion). vbg is printed beside vout: vout - vbg x 18/11 is the regulator's
* own share of a sample (amplifier offset, divider ratio), informational.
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
  option reltol=1e-4 vntol=1e-7 rshunt=1e15
  optran 0 0 0 100n 60u 10u
  op
  let vo = v(vout)
  let vb = v(vbg)
  echo RESULT vout $&vo
  echo RESULT vbg $&vb
  destroy all
end
.endc
.end
