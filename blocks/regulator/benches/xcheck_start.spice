* regulator cross-check of reg_tstart (block.tcl 'xcheck'): the startup bench's stimulus (supply ramp
* 0 -> VDD in RAMP, LOAD, CL, a WINDOW long) run again at reltol 1e-5 (steps of at most 20 ns, as there), the
* start-up time read by the flow's Tcl settling finder (decode xsettle: +-1 % around the output's
* mean over the last HOLD, the crossing interpolated between samples, from t = 0), not by ngspice
* vectors against a DC operating point.
.lib "@LIB@" @CORNER@
.include "@DUT_BANDGAP@"
.include "@DUT@"
.temp @TEMP@
.option reltol=1e-5
vdd vdd 0 pwl(0 0 @RAMP@ @VDD@)
vss vss 0 0
xbg vdd vss vbg bandgap
xreg vdd vss vbg vout vout regulator
vctl ctl 0 dc @LOAD@
bload vout 0 i = v(ctl)*tanh(v(vout)/0.05)
cl vout 0 @CL@
.control
set num_threads=1
tran 5n @WINDOW@ 0 20n
wrdata @WRDATA@ v(vout) v(vbg)
let npt = length(v(vout))
echo RESULT points $&npt
.endc
.end
