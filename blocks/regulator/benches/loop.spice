* regulator loop gain and phase margin (reg_loop_gain, reg_pm_light, reg_pm_heavy): the loop is broken
* at the sense pin, between vout (the pass device's side) and vsns (the divider's top), by Middlebrook's
* double injection, which keeps the DC point (both sources are 0 V / 0 A at DC) and takes the loading
* of each side on the other into account:
*   vinj  in series, vsns = vout + vinj;  iinj into vout (the pass device's side)
*   run 1: vinj = 1 (ac), iinj = 0:  Tv = -v(vout)/v(vsns)
*   run 2: vinj = 0, iinj = 1 (ac):  Ti = i_out/i_in = (1 + i(vinj))/(-i(vinj))
*   T = (Tv Ti - 1)/(Tv + Ti + 2)    (exact for a linear loop broken at one wire)
* LOAD: the DC load current (reg.load); CL: the bus side's capacitance beside the on-chip 20 pF (25 pF:
* Idle, the two lines' 10 pF to ground and the switches; block.tcl says why not the Data 2 pF).
* Results: gain = 20 log10 |T| at 10 Hz (the low-frequency loop gain, dB), ugf (Hz), pm = 180 + the
* phase of T where |T| = 1 (deg).
* The operating point the ac analyses linearise at: Newton from the all-zero guess (ngspice's op: gmin
* and source stepping when needed) at reltol 1e-5 (at the default 1e-3 Newton's stopping rule is loose
* in this high-gain loop: two runs of one point landed 0.2 mV apart in the bandgap's output, which
* moved the 10 kHz supply rejection by 0.25 dB), with rshunt 1e12 (1 pA per volt from every node to
* ground, which moves the 4 Mohm node a by 4 ppm: without it the all-zero start met singular
* matrices in the bandgap). Newton finds the equilibrium whether the loop is stable or not (the
* planted fault without Cc is unstable: a power-up there never settles). It is held against the loop's
* own equation, vout = vbg x 18/11 within 10 mV (the regulator's own error is < 3 mV on nominal
* devices): when Newton lands elsewhere (2 of the full grid's 162 points in a scratch scan: a
* non-physical xhigh_po state), the operating point is taken from a power-up instead (ngspice optran:
* every source ramped from 0 over 10 us, the state at 60 us; RETRY line), and an operating point that
* does not regulate after that is an error.
.lib "@LIB@" @CORNER@
.include "@DUT_BANDGAP@"
.include "@DUT@"
.temp @TEMP@
vdd vdd 0 dc @VDD@
vreg vdd vddr dc 0
vss vss 0 0
xbg vdd vss vbg bandgap
xreg vddr vss vbg vout vsns regulator
vinj vsns vout dc 0 ac 0
iinj 0 vout dc 0 ac 0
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
echo RESULT vout_op $&v(vout)
* run 1: voltage injection
alter vinj acmag=1
ac dec 40 10 1g
let tv = -v(vout)/v(vsns)
set run1 = $curplot
* run 2: current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10 1g
let ti = (1 + i(vinj))/(-i(vinj))
let t = ({$run1}.tv*ti - 1)/({$run1}.tv + ti + 2)
let gdb = db(t)
let phase = 180*cph(t)/pi
meas ac gain find gdb at=10
meas ac ugf when gdb=0
meas ac phu find phase when gdb=0
let pm = phu + 180
echo RESULT gain $&gain
echo RESULT ugf $&ugf
echo RESULT pm $&pm
wrdata @WRDATA@ gdb phase
.endc
.end
