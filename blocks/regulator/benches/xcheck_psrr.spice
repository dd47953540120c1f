* regulator cross-check of the PSRR rows (block.tcl 'xcheck'): from the operating point of a power-up
* (ngspice optran: every source ramped from 0 over 10 us, the state at 60 us; rshunt 1e12 as in
* loop.spice), a sine of AMP at FREQ on the supply (both blocks) for NPER + 1 periods; the flow's Tcl
* (decode xpsrr) takes the supply's and the output's amplitude at FREQ by a one-bin Fourier transform
* over the last NPER whole periods and gives 20 log10(supply / output) (psrr.spice: an ac analysis at a
* Newton operating point). AMP small enough for the output to stay linear, reltol 1e-5 (at 1e-6 the
* power-up stopped on "timestep too small"), 100 steps a period at most.
.lib "@LIB@" @CORNER@
.include "@DUT_BANDGAP@"
.include "@DUT@"
.temp @TEMP@
.option reltol=1e-5
vdd vdd 0 sin(@VDD@ @AMP@ @FREQ@)
vss vss 0 0
xbg vdd vss vbg bandgap
xreg vdd vss vbg vout vout regulator
vctl ctl 0 dc @LOAD@
bload vout 0 i = v(ctl)*tanh(v(vout)/0.05)
cl vout 0 @CL@
.control
set num_threads=1
option rshunt=1e12
optran 0 0 0 100n 60u 10u
let tstop = (@NPER@ + 1)/@FREQ@
let tmax = 1/(100*@FREQ@)
tran $&tmax $&tstop 0 $&tmax
wrdata @WRDATA@ v(vdd) v(vout)
let npt = length(v(vout))
echo RESULT points $&npt
.endc
.end
