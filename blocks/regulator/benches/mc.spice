* regulator Monte Carlo (reg_vout_3sigma): one sample of device mismatch per seed of the flow (@CORNER@
* is a *_mm section: fet threshold, PNP, xhigh_po and high_po body and head, MIM), in the bandgap and
* the regulator together; the output at LOAD per sample, the state of a power-up (ngspice optran: every
* source ramped from 0 over 10 us, the transient's state at 60 us; reltol 1e-5 and rshunt 1e15 as in
* dc.spice (which says why not 1e12 and why not reltol 1e-4), which says why not the end of a supply
* sweep: one sample's sweep at tt also stopped on an out-of-range xhigh_po excursion). vbg is printed
* beside vout: vout - vbg x 18/11 is the regulator's own share of a sample (amplifier offset, divider
* ratio), informational.
* reltol: optran hands back the transient's last time point as the operating point (no DC Newton
* solution after it), known to that point's Newton stop, reltol x 2 V. At 1e-4 (0.2 mV) a sample's
* extracted state lay 3.6..3.8 uV above or below the converged one, the side changing with the
* netlist's element order (5 extractions, samples 0..4, tt), and in one CI run the vout_mc
* cross-check found the two methods 0.19 mV apart on one sample, within that bound (issue 40); at 1e-5 each sample's state is the same within 0.03 uV on two
* extractions and within 0.06 uV of reltol 1e-6 (samples 0..4, tt, scratch), at about twice the time.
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
  option reltol=1e-5 vntol=1e-8 rshunt=1e15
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
