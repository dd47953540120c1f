* regulator cross-check of the loop gain and phase margin (block.tcl 'xcheck'): the loop broken at the
* same wire as loop.spice (vsns = vout + vinj) but with the current injected on the other side, into
* vsns (the divider's side), and the loop gain computed by the flow's Tcl (decode xloop,
* flow/lib/xcheck.tcl) from the two raw measurements, never by ngspice vector arithmetic:
*   run 1: vinj = 1 (ac), iinj = 0:  a = v(vsns)
*   run 2: vinj = 0, iinj = 1 (ac):  b = i(vinj)   (from vsns through the source to vout)
*   T = (b - a)/(1 + a - b)
* Written out as real and imaginary parts (columns 1..4 of the wrdata file). 20 points a decade (the
* figure's bench: 40), 10 Hz .. 1 GHz. Operating point as in loop.spice (a power-up, optran).
.lib "@LIB@" @CORNER@
.include "@DUT_BANDGAP@"
.include "@DUT@"
.temp @TEMP@
vdd vdd 0 dc @VDD@
vss vss 0 0
xbg vdd vss vbg bandgap
xreg vdd vss vbg vout vsns regulator
vinj vsns vout dc 0 ac 0
iinj 0 vsns dc 0 ac 0
vctl ctl 0 dc @LOAD@
bload vout 0 i = v(ctl)*tanh(v(vout)/0.05)
cl vout 0 @CL@
.control
set num_threads=1
* the operating point: Newton from the all-zero guess (gmin and source stepping if needed), with
* rshunt; if it does not regulate, a power-up instead (optran, RETRY line)
option reltol=1e-5 vntol=1e-8 rshunt=1e12
op
if abs(v(vout) - 18/11*v(vbg)) > 0.01
  echo RETRY op: Newton landed on vout $&v(vout), vbg $&v(vbg): a power-up (optran) instead
  optran 0 0 0 100n 60u 10u
  op
end
if abs(v(vout) - 18/11*v(vbg)) > 0.01
  echo Error: no regulating operating point (vout $&v(vout), vbg $&v(vbg))
end
alter vinj acmag=1
ac dec 20 10 1g
let a_re = real(v(vsns))
let a_im = imag(v(vsns))
set run1 = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 1g
let a_re = {$run1}.a_re
let a_im = {$run1}.a_im
let b_re = real(i(vinj))
let b_im = imag(i(vinj))
wrdata @WRDATA@ a_re a_im b_re b_im
let npt = length(b_re)
echo RESULT points $&npt
.endc
.end
